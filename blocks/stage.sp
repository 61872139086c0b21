* Differential neutralized CE power stage with its bias replica
.subckt stage inp inn outp outn line rep vcc gnd

* side p units
* Nx = 1 units, one instance each, so that every unit draws its own mismatch
XQP1 outp bp1 gnd gnd npn13G2 Nx=1
XQP2 outp bp2 gnd gnd npn13G2 Nx=1
XQP3 outp bp3 gnd gnd npn13G2 Nx=1
XQP4 outp bp4 gnd gnd npn13G2 Nx=1
XQP5 outp bp5 gnd gnd npn13G2 Nx=1
XQP6 outp bp6 gnd gnd npn13G2 Nx=1
XQP7 outp bp7 gnd gnd npn13G2 Nx=1
XQP8 outp bp8 gnd gnd npn13G2 Nx=1
XQP9 outp bp9 gnd gnd npn13G2 Nx=1
XQP10 outp bp10 gnd gnd npn13G2 Nx=1
XQP11 outp bp11 gnd gnd npn13G2 Nx=1
XQP12 outp bp12 gnd gnd npn13G2 Nx=1

* side n units
XQN1 outn bn1 gnd gnd npn13G2 Nx=1
XQN2 outn bn2 gnd gnd npn13G2 Nx=1
XQN3 outn bn3 gnd gnd npn13G2 Nx=1
XQN4 outn bn4 gnd gnd npn13G2 Nx=1
XQN5 outn bn5 gnd gnd npn13G2 Nx=1
XQN6 outn bn6 gnd gnd npn13G2 Nx=1
XQN7 outn bn7 gnd gnd npn13G2 Nx=1
XQN8 outn bn8 gnd gnd npn13G2 Nx=1
XQN9 outn bn9 gnd gnd npn13G2 Nx=1
XQN10 outn bn10 gnd gnd npn13G2 Nx=1
XQN11 outn bn11 gnd gnd npn13G2 Nx=1
XQN12 outn bn12 gnd gnd npn13G2 Nx=1

* base ballast, 50 ohm a unit, about 4 ohm a side at DC
XRP1 inp bp1 gnd rppd w=4u l=0.5u b=0
XRP2 inp bp2 gnd rppd w=4u l=0.5u b=0
XRP3 inp bp3 gnd rppd w=4u l=0.5u b=0
XRP4 inp bp4 gnd rppd w=4u l=0.5u b=0
XRP5 inp bp5 gnd rppd w=4u l=0.5u b=0
XRP6 inp bp6 gnd rppd w=4u l=0.5u b=0
XRP7 inp bp7 gnd rppd w=4u l=0.5u b=0
XRP8 inp bp8 gnd rppd w=4u l=0.5u b=0
XRP9 inp bp9 gnd rppd w=4u l=0.5u b=0
XRP10 inp bp10 gnd rppd w=4u l=0.5u b=0
XRP11 inp bp11 gnd rppd w=4u l=0.5u b=0
XRP12 inp bp12 gnd rppd w=4u l=0.5u b=0
XRN1 inn bn1 gnd rppd w=4u l=0.5u b=0
XRN2 inn bn2 gnd rppd w=4u l=0.5u b=0
XRN3 inn bn3 gnd rppd w=4u l=0.5u b=0
XRN4 inn bn4 gnd rppd w=4u l=0.5u b=0
XRN5 inn bn5 gnd rppd w=4u l=0.5u b=0
XRN6 inn bn6 gnd rppd w=4u l=0.5u b=0
XRN7 inn bn7 gnd rppd w=4u l=0.5u b=0
XRN8 inn bn8 gnd rppd w=4u l=0.5u b=0
XRN9 inn bn9 gnd rppd w=4u l=0.5u b=0
XRN10 inn bn10 gnd rppd w=4u l=0.5u b=0
XRN11 inn bn11 gnd rppd w=4u l=0.5u b=0
XRN12 inn bn12 gnd rppd w=4u l=0.5u b=0

* cross-coupled neutralization, 12 x 1.8 fF of Cbc plus wiring
XCNP outp inn cap_cmim w=3.8u l=3.8u
XCNN outn inp cap_cmim w=3.8u l=3.8u

* replica, 16 units at the stage current density
* Each replica unit has the stage's 50 ohm ballast, so the bank resistance is scaled by K/R = 24/16 and the base drops match.
XQR1 rep br1 gnd gnd npn13G2 Nx=1
XQR2 rep br2 gnd gnd npn13G2 Nx=1
XQR3 rep br3 gnd gnd npn13G2 Nx=1
XQR4 rep br4 gnd gnd npn13G2 Nx=1
XQR5 rep br5 gnd gnd npn13G2 Nx=1
XQR6 rep br6 gnd gnd npn13G2 Nx=1
XQR7 rep br7 gnd gnd npn13G2 Nx=1
XQR8 rep br8 gnd gnd npn13G2 Nx=1
XQR9 rep br9 gnd gnd npn13G2 Nx=1
XQR10 rep br10 gnd gnd npn13G2 Nx=1
XQR11 rep br11 gnd gnd npn13G2 Nx=1
XQR12 rep br12 gnd gnd npn13G2 Nx=1
XQR13 rep br13 gnd gnd npn13G2 Nx=1
XQR14 rep br14 gnd gnd npn13G2 Nx=1
XQR15 rep br15 gnd gnd npn13G2 Nx=1
XQR16 rep br16 gnd gnd npn13G2 Nx=1
XRR1 line br1 gnd rppd w=4u l=0.5u b=0
XRR2 line br2 gnd rppd w=4u l=0.5u b=0
XRR3 line br3 gnd rppd w=4u l=0.5u b=0
XRR4 line br4 gnd rppd w=4u l=0.5u b=0
XRR5 line br5 gnd rppd w=4u l=0.5u b=0
XRR6 line br6 gnd rppd w=4u l=0.5u b=0
XRR7 line br7 gnd rppd w=4u l=0.5u b=0
XRR8 line br8 gnd rppd w=4u l=0.5u b=0
XRR9 line br9 gnd rppd w=4u l=0.5u b=0
XRR10 line br10 gnd rppd w=4u l=0.5u b=0
XRR11 line br11 gnd rppd w=4u l=0.5u b=0
XRR12 line br12 gnd rppd w=4u l=0.5u b=0
XRR13 line br13 gnd rppd w=4u l=0.5u b=0
XRR14 line br14 gnd rppd w=4u l=0.5u b=0
XRR15 line br15 gnd rppd w=4u l=0.5u b=0
XRR16 line br16 gnd rppd w=4u l=0.5u b=0

* supply decoupling at the stage
XCD vcc gnd cap_cmim w=36u l=36u

* The estimated wire loads are in stage_wires.sp, so that the drawn core holds only devices.
.ends stage
