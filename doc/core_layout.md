# Core layout

The core holds the three power stages of `blocks/core.sp` (main, peak-1 and peak-2), each 24 npn13G2 units in two sides of 12, a 16-unit replica, one 50 ohm rppd ballast a unit, two cross-coupled 3.8 um cap_cmim neutralization capacitors and a 36 um cap_cmim supply decoupling capacitor. `layout/core.tcl` draws it in batch Magic from the kit's cells, and `make core-layout` writes `build/core/core.gds`. The GDS is never committed.

![The drawn core, peak-1, main and peak-2 from left to right, with the decoupling capacitors below](core_layout.png)

The picture is made by `scripts/plot_layout.py build/core/core.gds doc/core_layout.png 1800`.

## Floor plan

Each stage is two rows of 20 unit sites at a pitch of 7.4 um, facing each other across a collector channel. The ballast resistors sit on the outer side of each row, and the base feed tracks run beyond them. A 10 um gap in the middle of each stage holds the two neutralization capacitors.

```
   tie   ================================================================  gnd (Metal1 over pSD)
   feed  inp / line / inn tracks (Metal3), row A's mirror of row B's
   rppd  r r r r r r r r r r        r r r r r r r r r r
   row A R R R R N P N P N P  CNP   N P N P N P R R R R     (flipped units, C strips down)
   chan  rep      outp track ----+-------------------       rep
                  outn track ----+-------------------
   row B R R R R P N P N P N  CNN   P N P N P N R R R R     (C strips up)
   rppd  r r r r r r r r r r        r r r r r r r r r r
   feed  inp / line / inn tracks (Metal3)
   tie   ================================================================
                 36 um decoupling capacitor under each stage, vcc strap in TopMetal1
```

Row A holds row B's sites with the sides swapped, so the 12 P units, the 12 N units and the 16 replica units (R) share one centroid in x and in y. The replica units sit in the four outer sites at each row end. This keeps the two collector tracks to the 12 inner sites and the gap (about 94 um each), and keeps the replica track out of the channel between them. A fully interleaved row (P R N R ...) would have stretched both collector tracks over the whole 158 um stage. The first drawn version had the replica track between the two collectors over the whole stage, which gave 21.1 fF on each collector, 5.7 fF of it to the replica. The replica pieces at the two ends are now joined by a Metal4 ring over the emitter bands of both rows.

The peak stages are mirror images of each other about the main stage, so peak-1 and peak-2 see the same wiring.

| feature | layer | place |
|---|---|---|
| emitters | Metal2 band through each row, spines at both stage ends | rows |
| collectors | Metal1 pad, Via1, Metal2 stub, Via2 onto the outp or outn track | channel, tracks 2.4 um apart |
| replica collectors | Metal3 track at each row end, Metal4 ring | channel ends |
| bases | Metal1 strap from the B strip to the ballast's inner head | beside each unit |
| base feeds | Metal2 stub from the ballast's outer head to its track; inp and inn joined in Metal5 where the replica groups begin, line in Metal4 at the stage ends | both outer channels |
| neutralization | CNP (outp over inn) above the channel centre, CNN (outn over inp) below it | centre gap |
| substrate ties | pSD strip with contacts under Metal1, along both long edges | whole core |
| decoupling | one 36 um cap_cmim under each stage, top plates joined in TopMetal1 | below the array |

The neutralization crossings are mirror images of each other about the channel. Each top plate leaves sideways in TopMetal1 and drops through TopVia1 and a via stack to its collector track, and each bottom plate runs out in Metal5 to the feed track of the opposite side, on its own side of the channel (CNP up to row A's inn track, CNN down to row B's inp track). Because row A is row B with the sides swapped, every wire that one crossing passes has its twin under the other, and the replica ring passes both capacitors alike. No separate dummy crossing is needed for that.

### Wire loads from the floor plan

The estimates use the per-length capacitance of the kit's Magic extraction rules (`ihp-sg13g2-extract.tech`): Metal3 12.0 aF/um² of area and 31.4 aF/um of fringe on each edge, Metal2 18.2 aF/um² and 34.8 aF/um, Metal1 35.0 aF/um² and 39.6 aF/um. A 0.5 um Metal3 track thus carries about 69 aF/um to ground.

| net | reckoning | estimate (fF) |
|---|---|---|
| collector, to ground | track 94 um x 69 aF/um = 6.5; 12 stubs (Metal1 pad, 2 to 4 um of Metal2, two vias) at about 0.25 = 3.0; C strips and the capacitor's tap and stack about 2 | 11.5 |
| collector, to the other collector | tracks 1.9 um apart over 94 um, about 2; 24 crossings of a stub under the other track at about 0.05, 1.2 | 3.2 |
| base feed (inp or inn) | two tracks of about 100 um, 14 fF; 24 stubs and heads, 6 fF | 20 to ground, plus the line track beside it |
| line | two tracks of 170 um beside the feeds, plus 16 ballast heads | 25 to ground |
| replica | two end pieces of 30 um, the Metal4 ring of 2 x 107 um, 16 stubs | 20 to 25 |

In the differential mode a collector's load is its capacitance to ground plus twice its coupling to the other collector. The replica node is an AC ground, since its sense resistor of a few tens of ohms holds it. The floor plan gives 11.5 + 2 x 3.2 = 17.9 fF against the 15 fF assumed in the schematic. How the combiner takes the stage's capacitance into its primary tuning is in the results below.

## Schematic and layout

The drawn core holds exactly the devices of `blocks/core.sp`: 120 units, 120 ballast resistors, 6 neutralization capacitors and the 3 decoupling capacitors. signoff's LVS refuses a schematic that holds a cparasitic ("the schematic holds ideal elements, which can't be drawn"), as a test cell of one unit, one rppd and one cparasitic showed, so wire loads live in `blocks/stage_wires.sp` (subcircuit `stage_wires inp inn outp outn line rep gnd`) and never in the core.

Every amplifier bench of `signoff/zebda.toml` simulates the extracted core: the configuration gives the core its layout key, and sign-off puts the extraction in place of `blocks/core.sp`. The stage bench takes the main stage of the same extraction. `blocks/stage_wires.sp` now holds the extracted port-net capacitances of one stage (11.4 fF from each collector to ground and 4.1 fF between them, 21.5 fF from each base feed to ground, 12.4 fF to the line and 4.1 fF between the feeds, 27.6 fF on the line and 25.4 fF on the replica, with the small crossings). It hangs beside the direct `stage` instances of the block benches bias, peak_trim, rectifier, rf_lineup and trim_mismatch. The first estimate, 15 fF a collector and 10 fF a base feed, was far short on the bases (`doc/design_notes.md`, "Base wiring far above its estimate"). The core_ratio bench is a DC sweep and takes none.

## Results

The figures below are from `signoff run signoff/core.toml` on the layout of this commit (after `make core-layout`), which ended in SIGNOFF PASS in about 75 s, and, for the net capacitances, from `signoff extract signoff/core.toml core` followed by `scripts/net_caps.py build/extracted/core.spice`.

| check | result |
|---|---|
| DRC (kit KLayout deck) | 0 errors |
| LVS | match |
| pex | passes, 771.9 fF of wiring capacitance in all |
| area | 504.7 um x 69.2 um, 34,917 um² |
| replica_ratio, extracted | 0.44 to 0.65% over the four corners, worst at ff_cold (limit 1%) |

The planted fault `tests/faults/uncrossed_neutralization.patch` draws peak-1's CNP uncrossed, its bottom plate on p1_inp instead of p1_inn, and LVS catches it (`signoff run signoff/core.toml` at commit d0d112d, faults check passed).

Extracted wiring capacitance of the main stage's nets, against the floor plan. The peak stages give the same figures within 0.6 fF.

| net | to ground (fF) | to other nets (fF) | largest coupling (fF) | floor plan (fF) | schematic load (fF) |
|---|---|---|---|---|---|
| main_outp | 11.4 | 5.8 | 4.1 to main_outn, 0.81 to main_inn | 11.5 to ground, 3.2 to main_outn | 15 |
| main_outn | 11.4 | 5.9 | 4.1 to main_outp, 0.79 to main_inp | as main_outp | 15 |
| main_inp | 21.5 | 25.9 | 12.4 to line_main, 4.1 to main_inn | 20 to ground | 10 |
| main_inn | 21.4 | 25.4 | 11.9 to line_main | 20 to ground | 10 |
| line_main | 27.6 | 34.4 | 12.4 to main_inp | 25 to ground | 10 |
| rep_main | 25.4 | 4.2 | 1.1 to main_inp | 20 to 25 | 10 |
| vcc | 45.9 | 0.5 | | | |

Each collector extracts at 17.2 fF, or 11.4 + 2 x 4.1 + 0.6 = 20.2 fF in the differential mode, 5.2 fF above the assumed 15 fF. The 0.8 fF from each collector to the opposite base lies in parallel with the neutralization capacitor. At 4.6% of neutralization for each fF it moves the ratio by about 3.7%, alike on both sides. The base feeds and the line carry about twice the schematic's estimate, mostly as coupling between the line and the feeds, which sit beside each other over the whole stage. The line is the centre tap of the stage balun, so that coupling loads each base to an RF ground.

### Primary tuning

The combiner resonates each primary with the stage's own output capacitance and a tuning capacitor of its own across the winding. The stage's share was read from the extracted core: an AC run of the extracted netlist at 26 GHz (a scratch deck, not committed, on the core of commit 403cb0b), with each stage on its stage balun and splitter, its line set for 4.0 mA (main) or 0.12 mA (peak) by an operating-point search, its collectors fed through 1 uH, and a differential current into each collector pair. The imaginary part of the admittance gives:

| corner | main (fF) | peak (fF) | schematic without wire loads, main / peak (fF) |
|---|---|---|---|
| tt, 1.2 V | 36.5 | 38.8 | 31.3 / 28.3 |
| ss_hot, 1.08 V | 40.2 | 42.0 | |
| ff_cold, 1.08 V | 34.7 | 36.2 | |

The wiring thus adds about 5 fF to the main stage and 10 fF to a peak stage in the differential mode, close to half the 20.2 fF a collector above. The main stage gains less because the 0.8 fF from each collector to the opposite base adds to its neutralization, and at 4 mA that lowers its Miller share. The combiner takes the tt figures (cdevm = 36.5 fF, cdeva = cdevb = 38.8 fF). Main and peak-1 primaries are 0.62 nH, which need 60.4 fF in all, so their own tuning capacitors are 23.9 fF and 21.6 fF. Peak-2's primary of 0.5 nH keeps 36.1 fF. Every primary thus keeps more than 20 fF of its own tuning capacitance. The earlier 0.85 nH primaries left 3.1 fF.

The smaller primaries also lower the impedance that the primaries present to the third harmonic (about -j38 ohm differential at 78 GHz against -j52 ohm), which takes part of the collectors' crest off at full drive. At ff_cold, 1.32 V and code 63, the third harmonic on a peak-1 collector fell from 0.44 V to 0.30 V and the second from 0.31 V to 0.20 V (ngspice on a copy of the breakdown deck of `signoff sim` at ff_cold, extracted core, with only the combiner changed).
