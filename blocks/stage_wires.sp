* Estimated wire loads of one power stage, hung beside every schematic stage instance
.subckt stage_wires inp inn outp outn line rep gnd
* collectors, from the floor plan of the interleaved array (doc/core_layout.md)
XWOP outp gnd cparasitic c=15f
XWON outn gnd cparasitic c=15f
* bases, line and replica
XWIP inp gnd cparasitic c=10f
XWIN inn gnd cparasitic c=10f
XWL line gnd cparasitic c=10f
XWR rep gnd cparasitic c=10f
.ends stage_wires
