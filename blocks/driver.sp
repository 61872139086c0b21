* Differential neutralized class AB driver with its own base bias line
.subckt driver inp inn outp outn bline ib vcc gnd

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

* base ballast, 50 ohm a unit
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

* cross-coupled neutralization, 10 x 1.8 fF of Cbc plus wiring
XCNP outp inn cap_cmim w=3.5u l=3.5u
XCNN outn inp cap_cmim w=3.5u l=3.5u

* reference input, an NMOS diode holds ib between 0.38 and 0.46 V over the corners
XMI ib ib gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 20 uA times 5 into the PMOS diode
XMN pd ib gnd gnd sg13_lv_nmos w=4u l=0.5u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPD pd pd vcc vcc sg13_lv_pmos w=10u l=0.3u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 100 uA times 10 into the reference bank, 0.25 mA a unit
XMPO bline pd vcc vcc sg13_lv_pmos w=10u l=0.3u ng=1 m=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* reference bank, four diode-connected units with the stage ballast
* Four units keep the line near 26 ohm at DC, so rectified base current moves the bias little.
XQB1 bline br1 gnd gnd npn13G2 Nx=1
XQB2 bline br2 gnd gnd npn13G2 Nx=1
XQB3 bline br3 gnd gnd npn13G2 Nx=1
XQB4 bline br4 gnd gnd npn13G2 Nx=1
XRB1 bline br1 gnd rppd w=4u l=0.5u b=0
XRB2 bline br2 gnd rppd w=4u l=0.5u b=0
XRB3 bline br3 gnd rppd w=4u l=0.5u b=0
XRB4 bline br4 gnd rppd w=4u l=0.5u b=0

* line and supply decoupling
XCB bline gnd cap_cmim w=30u l=30u
XCD vcc gnd cap_cmim w=36u l=36u

* wire loads
XWOP outp gnd cparasitic c=10f
XWON outn gnd cparasitic c=10f
XWIP inp gnd cparasitic c=8f
XWIN inn gnd cparasitic c=8f
XWB bline gnd cparasitic c=10f
XWI ib gnd cparasitic c=5f
XWP pd gnd cparasitic c=5f
.ends driver
