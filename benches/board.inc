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
* (one third of full drive for peak-1, one half for peak-2, which gets 3.5 dB less drive). ss_cold
* turns on latest against the saturating drive. Peak-1 moves in steps of about 0.014 a code, and
* no level holds both ss_hot and ss_cold in its row: 34 uA keeps ss_hot at 0.313 and leaves
* ss_cold at 0.375 (the CI run of commit a448b54), 33 uA takes ss_hot to 0.291 (`signoff sim` of
* power_sweep with --at ical_p1=33u on commit f2d51df, extracted core).
.param ical_p1=91u
.param ical_p2=98u

* full drive, where both peaks are fully on, as a source's open-circuit amplitude
.param full_drive=0.165
.param carrier=26e9

* Held-on levels of the stability bench. Held at DC, a peak's line lifted to its
* full-drive envelope level would carry tens of milliamps, far above its average current under
* RF, so these levels put each peak stage near the main stage's quiescent density instead.
.param ical_full=140u
.param ical_back6=100u
