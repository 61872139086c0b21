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

* Reference levels at the pins. iref_main is the 2.667 mA replica target over the comparator's
* ratio of 128, less the 0.1 uA that a 10 Mohm source adds at a pin near 1.1 V.
.param iref_main=20.73u
.param ith_peak=20.73u

* Calibration levels: the held rectifier current that matches each peak's turn-on envelope
* (one third of full drive for peak-1, one half for peak-2, which gets 3.5 dB less drive). Held,
* the diodes carry the level itself, so the held lift over the released one is the level less
* the diodes' idle current (23 to 44 uA over the corners) times the 200 ohm lift resistor. Set
* from power sweeps at the four corners once the stage balun was fitted again (extracted core):
* at 71 and 75 uA peak-1 turned on at 0.298 at tt and peak-2 at 0.437, at 74 and 85 uA peak-2
* at 0.577 at ss_hot. tt's peak-1 code steps from 34 to 33 between 74.6 and 75 uA, and at 75 uA
* ss_hot's search lost an operating point (see the design notes), hence 75.3 uA.
.param ical_p1=75.3u
.param ical_p2=82u

* full drive, where both peaks are fully on, as a source's open-circuit amplitude
.param full_drive=0.165
.param carrier=26e9

* Held-on levels of the stability bench. Held at DC, a peak's line lifted to its
* full-drive envelope level would carry tens of milliamps, far above its average current under
* RF, so these levels put each peak stage near the main stage's quiescent density instead. They
* lift each line by about 42 and 26 mV over its calibration point, as 140 and 100 uA did on the
* earlier 400 ohm lift resistor.
.param ical_full=280u
.param ical_back6=200u
