# Core layout

The core holds the three power stages of `blocks/core.sp` (main, peak-1 and peak-2), each 24 npn13G2 units in two sides of 12, a 16-unit replica, one 50 ohm rppd ballast a unit, two cross-coupled 3.8 um cap_cmim neutralization capacitors and a 36 um cap_cmim supply decoupling capacitor. `layout/core.tcl` draws it in batch Magic from the kit's cells, and `make core-layout` writes `build/core/core.gds`. The GDS is never committed.

![The drawn core, from left to right peak-1's decoupling capacitor, peak-1, main's capacitor, main, peak-2's capacitor and peak-2](core_layout.png)

The picture is made by `scripts/plot_layout.py build/core/core.gds doc/core_layout.png 1800`.

## Floor plan

Each stage is two rows of 20 unit sites at a pitch of 7.4 um, facing each other across a collector channel. The ballast resistors sit on the outer side of each row, and the base feed tracks run beyond them. A ground bus runs along each long edge of the core, and the decoupling capacitors stand between the stages, so that both long edges are ground over the whole length. A 10 um gap in the middle of each stage holds the two neutralization capacitors.

```
   bus   ==========================================================  gnd, Metal1 to TopMetal1 (vcc strap in TopMetal2 over row A's bus)
   feed  inp / line / inn tracks (Metal3), crossed by the Metal5 ground straps
   rppd  r r r r r r r r r r        r r r r r r r r r r
   gnd   Metal2-Metal5 pad under every emitter
   row A R R R R N P N P N P  CNP   N P N P N P R R R R     (flipped units, C strips down)
   band  U: outp, TopMetal2 | TopMetal1, over row A's emitters
   chan  collector stacks, and the crossings of the units whose band is across the channel
   band  L: outn, TopMetal1 | TopMetal2, over row B's emitters
   row B R R R R P N P N P N  CNN   P N P N P N R R R R     (C strips up)
   gnd   Metal2-Metal5 pad under every emitter
   rppd  r r r r r r r r r r        r r r r r r r r r r
   feed  inp / line / inn tracks (Metal3)
   rep   TopMetal2 track joining the replica plates at the row ends
   bus   ==========================================================  gnd
```

Row A holds row B's sites with the sides swapped, so the 12 P units, the 12 N units and the 16 replica units (R) share one centroid in x and in y. The replica units sit in the four outer sites at each row end, which keeps the collector bands to the 12 inner sites and the gap (about 97 um).

The peak stages are mirror images of each other about the main stage, so peak-1 and peak-2 see the same wiring.

| feature | layer | place |
|---|---|---|
| emitter ground | Metal2 band through each row; a 4.6 um Metal2 to Metal5 pad under every emitter, 63 cuts of each of Via2 to Via4; a 4.6 um Metal5 strap from each pad over the feed tracks to the bus | every unit, replica or stage, alike |
| ground bus | Metal1 to Metal5 and TopMetal1, 3.9 um, 128 cuts of each of Via1 to Via4 and 40 TopVia1 cuts every 7.4 um; the gnd port is the whole of both buses | both long edges, whole length |
| collector stacks | Metal1 pad 2.6 um wide off the C strip, 15 cuts of each of Via1 to Via4, Metal5 to two TopVia1 cuts under the unit's band | channel side of every unit |
| collector bands | 2 um, TopMetal1 in one half of the stage and TopMetal2 in the other, the two halves overlapping over about 9 um at the middle and joined by two TopVia2 cuts; port at the middle | outp over row A's emitters, outn over row B's |
| crossings | Metal5, 1.37 to 1.46 um, from the stack of a unit whose band is across the channel to a TopVia1 under that band, 2.9 um to one side | even sites: row B's P to the left, row A's N to the right |
| replica collectors | the same stacks into a TopMetal2 plate over each row end; the two plates joined by a 2 um TopMetal2 track over row B's bus | row ends |
| bases | Metal1 strap from the B strip to the ballast's inner head | beside each unit |
| base feeds | Metal2 stub from the ballast's outer head to its track; inp and inn joined in Metal5 between the second and third replica sites, line in Metal4 at the stage ends | both outer sides |
| neutralization | CNP (outp over inn) in the upper band, CNN (outn over inp) in the lower band; each top plate is part of its band's TopMetal1 half | centre gap |
| substrate ties | pSD strip with contacts under each bus | both long edges |
| decoupling | one 36 um cap_cmim beside each stage, its bottom plate on both buses, the top plates joined by a TopMetal2 strap over row A's bus | between the stages |

The two collectors never face each other on the same thick metal. In the left half of a stage outp is TopMetal2 and outn TopMetal1, and in the right half it is the other way round, so each collector has one half of each metal. Two parallel 2 um TopMetal2 tracks 2 um apart couple by 58 aF/um in the kit's extraction rules, against 16 aF/um between TopMetal2 and TopMetal1 at the same spacing (a Magic extraction of straight test tracks 100 um long). The bands lie over the emitter bands rather than over the stacks, so that a unit whose band is across the channel does not sit under the other collector.

Every unit of a row, replica or stage, gets the same ground pad and strap. The replica units sit at the row ends, and their path to ground equals the stage units' by construction rather than by interleaving. A fully interleaved row (P R N R ...) would have stretched both collector bands, and every crossing with them, over the whole 158 um of the stage.

The neutralization crossings are mirror images of each other about the channel. Each bottom plate runs out in Metal5 to the feed track of the opposite side, on its own side of the channel (CNP up to row A's inn track, CNN down to row B's inp track).

## Power paths

The capacitance-only extraction merges every net into one node, so the resistance of the power wiring is simulated nowhere. It is kept small by construction and reckoned here from the script's geometry.

Sheet and via resistances are the typical values of the kit's Magic extraction rules, the same as its process specification: Metal1 110, Metal2 to Metal5 88, TopMetal1 18 and TopMetal2 11 mohm/sq, 9 ohm a cut of Via1 to Via4, 2.2 ohm for TopVia1 and 1.1 ohm for TopVia2. The process specification gives the metals' temperature coefficients from 300 K: 3400 ppm/K for Metal1, 3500 for Metal2 to Metal5, 3700 for TopMetal1 and 3800 for TopMetal2, so at 85 C they read 1.20, 1.20, 1.22 and 1.22 times their typical values. It gives none for the vias, and we take 3500 ppm/K for them.

The current-density limits come from the process specification, "Maximum Current Densities" (the layout rules document has no current-density section): 1 mA/um for Metal1, 2 mA/um for Metal2 to Metal5, 15 mA/um for TopMetal1, 16 mA/um for TopMetal2, 0.4 mA a cut of Via1 to Via4, 1.4 mA for TopVia1 and 10 mA for TopVia2. They hold for 11 years at 105 C, so they cover 85 C.

The currents at full drive are bounded from a run. `signoff sim signoff/zebda.toml power_sweep --corner tt` (on the tree of commit 7b245cc, extracted core of the earlier layout) reads 100.7 mA of collector DC current for all three stages together at its strongest drive step. We take a conservative bound of 30 mA DC a side (60 mA for a stage, 60% of the three stages' current) and 94 mA a side at the crest, the peak of a half sine of that mean. A unit then carries 2.5 mA DC and 7.9 mA at the crest. The replicas carry at most 8.0 mA (peak-1, the same run, from the voltage across its 68 ohm sense bank), and we take 10 mA.

### Emitter, replica units against stage units

At the main stage's 4 mA every unit, replica or stage, carries 167 uA. Each has the same ground pad and strap, so the drops are equal by construction. The only difference is at the four row-end replica units, whose emitter band reaches the Metal2 spine at the stage end, a second path to the bus.

| path | geometry | squares or cuts | resistance at 85 C | current | drop | budget | margin |
|---|---|---|---|---|---|---|---|
| unit, emitter to bus | Via2, Via3 and Via4 of 63 cuts each in series, Metal5 strap 4.6 um wide and 8 um long | 3 x 63 cuts, 1.74 sq | 0.70 ohm | 167 uA | 0.117 mV, every unit | | |
| row-end unit, with the spine beside it | band 1.9 um of 1.555 um, spine 10.6 um of 1.0 um, in parallel with its own strap | 1.2 + 10.6 sq | 0.45 ohm | 167 uA | 0.042 mV lower than a stage unit | | |
| replica average against stage | 4 of the 16 replica units at the row ends | | | | 0.010 mV | 0.25 mV | 25 times |

The gnd port is the whole of both buses, so we take every point of a bus as the reference. If the next level touched the bus at one point only, the bus (2.3 mohm per um of length, its six layers in parallel) would add its own drop between the replica groups and the stage units, which could reach a few tenths of a millivolt at a stage's quiescent 6.7 mA over 100 um, as large as the budget.

### Collectors

Each side has 12 units, three in each of four kinds: on its own band (direct) or crossing the channel, and under the band's TopMetal1 or TopMetal2 half.

| path | geometry | squares or cuts | resistance at 27 C |
|---|---|---|---|
| stack | Via1 to Via4, 15 cuts each | 4 x 15 cuts | 2.40 ohm |
| TopVia1 | two cuts | 2 cuts | 1.10 ohm |
| TopVia2, TopMetal2 half only | one cut | 1 cut | 1.10 ohm |
| Metal5 to the TopVia1, direct | 1.46 um wide, 1 um long | 0.7 sq | 0.06 ohm |
| Metal5 crossing | 1.37 um wide for 2.9 um, 1.46 um wide for 6.4 um | 6.5 sq | 0.57 ohm |
| unit, four kinds | direct/crossing, TopMetal1/TopMetal2 half | | 3.56, 4.07, 4.66, 5.17 ohm |
| band half | 2 um wide, 47 um from the middle | 23.5 sq | 0.42 ohm (TopMetal1), 0.26 ohm (TopMetal2) |
| middle joint | two TopVia2 cuts | 2 cuts | 0.55 ohm |

The band halves each carry half of a side's current, spread evenly along them, so their mean drop is a third of their end-to-end drop. The TopMetal1 half reaches the port through the middle joint.

| path, one side | resistance at 85 C | current DC / crest | drop DC / crest | budget | margin |
|---|---|---|---|---|---|
| spread along the bands | 0.069 ohm | 30 / 94 mA | 2.1 / 6.5 mV | | |
| middle joint, half the side through it | 0.166 ohm | 30 / 94 mA | 5.0 / 15.6 mV | | |
| spread series resistance, bands and joint | 0.235 ohm | | | 0.5 ohm | 2.1 times |
| the 12 unit stacks in parallel | 0.429 ohm | | | | |
| all series resistance of a side | 0.66 ohm | | 20 / 62 mV | | |

The spread resistance is within its budget. The unit stacks are not spread: every unit sees its own, like an emitter resistance in its collector, and together they add 0.43 ohm at 85 C. With them a side has 0.66 ohm against its 46 ohm load, about 1.4% of the swing. Bringing the stacks under 0.5 ohm as well would take more cuts, and larger stacks, at every unit, which the collector capacitance cannot afford (see "Primary tuning").

### Core ground

| path | resistance at 85 C | current | drop | budget | margin |
|---|---|---|---|---|---|
| one unit, emitter to bus | 0.70 ohm | 2.5 mA DC, 7.9 mA crest | 1.75 mV, 5.5 mV | | |
| a stage, its 24 units in parallel to the bus | 0.029 ohm | 60 mA DC | 1.75 mV | 0.2 ohm | 6.9 times |

Taken as the stage's common ground, from its emitters together to the edge, the path is 0.029 ohm, well within 0.2 ohm. Taken for one emitter alone, its own path is 0.70 ohm, because three via levels of 63 cuts lie in series between the emitter's Metal2 and the Metal5 strap. That reading of the budget is not met. At 2.5 mA and 85 C it is about 6% of the unit's own emitter resistance (kT/q over 2.5 mA, about 12 ohm), and it is the same for every unit.

### Current density

| item | width or cuts | limit | current, DC (bound) | use |
|---|---|---|---|---|
| unit Metal1 pad | 2.6 um | 2.6 mA | 2.5 mA | 96% |
| unit Via1 to Via4 | 15 cuts | 6.0 mA | 2.5 mA | 42% |
| unit Metal5, direct / crossing | 1.46 / 1.37 um | 2.9 / 2.7 mA | 2.5 mA | 86 / 91% |
| unit TopVia1 | 2 cuts | 2.8 mA | 2.5 mA | 89% |
| unit TopVia2 | 1 cut | 10 mA | 2.5 mA | 25% |
| band half, TopMetal1 / TopMetal2 | 2 um | 30 / 32 mA | 15 mA | 50 / 47% |
| band at the port, TopMetal2 | 2 um | 32 mA | 30 mA | 94% |
| middle joint | 2 TopVia2 cuts | 20 mA | 15 mA | 75% |
| ground pad vias | 63 cuts a level | 25 mA | 2.5 mA | 10% |
| ground strap, Metal5 | 4.6 um | 9.2 mA | 2.5 mA | 27% |
| ground bus, each | 3.9 um of six layers | 94 mA | 101 mA for the whole core, shared by two buses | 54% |
| replica plates and track | 2 um TopMetal2 | 32 mA | 10 mA | 31% |

At the run's own currents (100.7 mA for three stages, 1.4 mA a unit) the Metal1 pad, the Metal5 and the TopVia1 of a unit sit near half their limits. The limits are for DC current. The crest is about three times the DC current and lasts for a fraction of each carrier period.

## Schematic and layout

The drawn core holds exactly the devices of `blocks/core.sp`: 120 units, 120 ballast resistors, 6 neutralization capacitors and the 3 decoupling capacitors. signoff's LVS refuses a schematic that holds a cparasitic ("the schematic holds ideal elements, which can't be drawn"), as a test cell of one unit, one rppd and one cparasitic showed, so wire loads live in `blocks/stage_wires.sp` (subcircuit `stage_wires inp inn outp outn line rep gnd`) and never in the core.

Every amplifier bench of `signoff/zebda.toml` simulates the extracted core: the configuration gives the core its layout key, and sign-off puts the extraction in place of `blocks/core.sp`. The stage bench takes the main stage of the same extraction. `blocks/stage_wires.sp` holds the extracted port-net capacitances of one stage of this layout (28.4 and 27.8 fF from the collectors to ground and 8.6 fF between them, 32.6 fF from each base feed to ground, 14.2 fF to the line and 5.6 fF between the feeds, 36.0 fF on the line and 50.4 fF on the replica, with the small crossings). It hangs beside the direct `stage` instances of the block benches bias, peak_trim, rectifier, rf_lineup and trim_mismatch. The first estimate, 15 fF a collector and 10 fF a base feed, was far short on the bases (`doc/design_notes.md`, "Base wiring far above its estimate"). The core_ratio bench is a DC sweep and takes none.

## Results

The figures below are from `signoff run signoff/core.toml` on the layout of this commit (after `make core-layout`), which ended in SIGNOFF PASS in about 75 s, and, for the net capacitances, from `signoff extract signoff/core.toml core` followed by `scripts/net_caps.py build/extracted/core.spice`.

| check | result |
|---|---|
| DRC (kit KLayout deck) | 0 errors |
| LVS | match |
| pex | passes, 1240.4 fF of wiring capacitance in all |
| area | 626.5 um x 37.4 um, 23,405 um² |
| replica_ratio, extracted | 0.44 to 0.65% over the four corners, worst at ff_cold (limit 1%) |

The replica ratio is unchanged from the earlier layout, because the extraction holds no resistance (see "Power paths").

The planted fault `tests/faults/uncrossed_neutralization.patch` draws peak-1's CNP uncrossed, its bottom plate on p1_inp instead of p1_inn, and LVS catches it (faults check of the same run). The layout hunk of `tests/faults/over_neutralization.patch` still applies, and a scratch copy of this tree with it applied gives a GDS with 0 DRC errors (`signoff run signoff/core.toml --only drc`).

Extracted wiring capacitance of the main stage's nets. The peak stages give the same figures.

| net | to ground (fF) | to other nets (fF) | largest coupling (fF) | earlier layout, to ground / to other nets (fF) |
|---|---|---|---|---|
| main_outp | 28.4 | 10.5 | 8.6 to main_outn, 0.82 to main_inn | 11.4 / 5.8 |
| main_outn | 27.8 | 10.0 | 8.6 to main_outp, 0.71 to main_inp | 11.4 / 5.9 |
| main_inp | 32.6 | 28.6 | 14.2 to line_main, 5.6 to main_inn | 21.5 / 25.9 |
| main_inn | 32.3 | 28.4 | 13.9 to line_main | 21.4 / 25.4 |
| line_main | 36.0 | 38.2 | 14.2 to main_inp | 27.6 / 34.4 |
| rep_main | 50.4 | 3.3 | 0.70 to main_inp | 25.4 / 4.2 |
| vcc | 86.8 | 0.7 | | 45.9 / 0.5 |

Each collector now extracts at about 38 fF, or 28.1 + 2 x 8.6 = 45 fF in the differential mode, against 20.2 fF for the thin-metal tracks before. A test of parts of the script showed where it comes from (scratch Magic extractions of variants, not committed). The two bands and the neutralization capacitors alone give 6.6 fF to ground and 1.1 fF between the collectors. The stacks, their Metal5, TopVia1, TopMetal1 pads and TopVia2s add the rest, about 1.8 fF a unit, since every level of a stack adds the fringe of its edges. The six crossing units of a side cost most of the coupling between the collectors. Shrinking the stacks to six cuts a level took off only about 2.5 fF a collector.

The base feeds gained about 11 fF each to ground, from the Metal5 ground straps that cross their tracks, and the line about 8 fF. The collectors' coupling to the opposite base (0.7 to 0.8 fF) is about as before. outp carries 0.65 fF more to ground than outn and 0.3 fF more to the replica, because the replica plates and the middle joints are not exact mirror images.

### Primary tuning

The combiner resonates each primary with the stage's own output capacitance and a tuning capacitor of its own across the winding. The stage's share is read from the extracted core of this commit: an AC run of the extracted netlist at 26 GHz (a scratch ngspice deck, not committed), with each stage on its stage balun and splitter, its line set for 4.0 mA (main) or 0.12 mA (peak) by an operating-point search, its collectors fed through 1 uH, and a differential current into each collector pair. The imaginary part of the admittance gives the capacitance. The same deck on the earlier layout's extraction read 37.0 fF (main) and 38.8 fF (peak) at tt, against the 36.5 and 38.8 fF taken before.

| corner | main (fF) | peak (fF) | earlier layout, main / peak (fF) |
|---|---|---|---|
| tt, 1.2 V | 49.4 | 51.6 | 36.5 / 38.8 |
| ff_cold, 1.08 V | 47.6 | 49.0 | 34.7 / 36.2 |
| ss_hot, 1.08 V | not read | not read | 40.2 / 42.0 |

At ss_hot ngspice 45 stopped with a segmentation fault in the AC analysis, after the operating-point search had set both currents, so that corner was not read.

The bands add 12.4 fF to the main stage and 12.8 fF to a peak stage at tt. The combiner now takes cdevm = 49.4 fF and cdeva = cdevb = 51.6 fF, so each primary still resonates at 26 GHz. At 0.62 nH, main and peak-1 primaries needed 60.4 fF in all, which left only 11.0 fF (main) and 8.8 fF (peak-1) for their own tuning capacitors. Every primary is therefore 0.5 nH, which needs 74.9 fF and keeps 25.5 fF (main) and 23.3 fF (peak-1 and peak-2) of its own tuning, at least 20 fF each. The smaller primaries lose a little more while a stage is off or at back-off (doc/design_notes.md, "Primaries at 0.5 nH for the top-metal collectors").
