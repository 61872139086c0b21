* Board-side parts shared by the testbenches

* bond wire and pad, one per supply or ground pin
.subckt bondwire pad chip
Lwire pad mid 0.5n
Rwire mid chip 0.1
Cpad pad 0 60f
.ends bondwire

* reference current pushed into a pin (iref, ical)
.subckt refpush pin i=20u
Iref 0 pin {i}
Rsrc pin 0 10meg
Csrc pin 0 1p
.ends refpush

* reference current pulled out of a pin (iref_main, ith_p1, ith_p2)
.subckt refpull pin i=20u
Iref pin 0 {i}
Rsrc pin 0 10meg
Csrc pin 0 1p
.ends refpull

* 50 ohm RF port with its own DC block
.subckt rfport node src
Rs src a 50
Cblk a node 10p
.ends rfport
