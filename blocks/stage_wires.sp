* Wire loads of one drawn power stage, for block benches that use the schematic stage
* Port-net capacitances of the main stage in the core's extraction (signoff extract of
* signoff/core.toml on the layout of the commit that brought the top-metal collector bands),
* rounded to 0.1 fF. The peak stages extract the same.
.subckt stage_wires inp inn outp outn line rep gnd

* collectors
XWOP outp gnd cparasitic c=28.4f
XWON outn gnd cparasitic c=27.8f
XWOO outp outn cparasitic c=8.6f
XWOR1 outp rep cparasitic c=0.6f
XWOR2 outn rep cparasitic c=0.3f

* base feeds, with the feed-to-collector crossings beside the neutralization
XWIP inp gnd cparasitic c=32.6f
XWIN inn gnd cparasitic c=32.3f
XWII inp inn cparasitic c=5.6f
XWIL1 inp line cparasitic c=14.2f
XWIL2 inn line cparasitic c=13.9f
XWIR1 inp rep cparasitic c=0.7f
XWIR2 inn rep cparasitic c=0.7f
XWX1 inp outn cparasitic c=0.7f
XWX2 inn outp cparasitic c=0.8f
XWX3 inp outp cparasitic c=0.1f
XWX4 inn outn cparasitic c=0.1f

* line and replica
XWL line gnd cparasitic c=36.0f
XWR rep gnd cparasitic c=50.4f
.ends stage_wires
