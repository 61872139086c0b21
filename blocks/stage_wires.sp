* Wire loads of one drawn power stage, for block benches that use the schematic stage
* Port-net capacitances of the main stage in the core's extraction (signoff extract of
* signoff/core.toml at commit 403cb0b), rounded to 0.1 fF. The peak stages extract the same.
.subckt stage_wires inp inn outp outn line rep gnd

* collectors
XWOP outp gnd cparasitic c=11.4f
XWON outn gnd cparasitic c=11.4f
XWOO outp outn cparasitic c=4.1f
XWOR1 outp rep cparasitic c=0.6f
XWOR2 outn rep cparasitic c=0.6f

* base feeds, with the feed-to-collector crossings beside the neutralization
XWIP inp gnd cparasitic c=21.5f
XWIN inn gnd cparasitic c=21.4f
XWII inp inn cparasitic c=4.1f
XWIL1 inp line cparasitic c=12.4f
XWIL2 inn line cparasitic c=11.9f
XWIR1 inp rep cparasitic c=1.1f
XWIR2 inn rep cparasitic c=1.1f
XWX1 inp outn cparasitic c=0.8f
XWX2 inn outp cparasitic c=0.8f

* line and replica
XWL line gnd cparasitic c=27.6f
XWR rep gnd cparasitic c=25.4f
.ends stage_wires
