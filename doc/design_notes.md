# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them; all are schematic simulations unless they say otherwise.

## Bias path

**Comparator with no gain.** The comparator inputs sit about 90 mV under VCC, so with PMOS diode loads the NMOS input pair had only 50 to 60 mV of Vds and sat in triode. We gave the first stage rppd loads that drop 0.3 V, added a second NMOS pair with a mirror load, and a third PMOS stage matched to that mirror so that it trips at balance. The systematic offset is now under 0.05% (`comparator` bench at tt).

**Reference ratio 0.5% off.** The 10 Mohm source impedance of the board's reference source adds about 0.1 uA at a pin near 1.1 V. The benches set `iref_main` to 20.73 uA so that 20.83 uA (2.667 mA over the ratio of 128) reaches the comparator, and the comparator bench measures the pin current itself.

**DAC full scale three times off.** Width-ratioed PMOS mirrors in weak inversion did not scale after the unit devices were widened. The reference is now one unit of the same geometry as the DAC cells, and the current is set by NMOS device counts (`nmul`, `ndiv` of `idac6`).

**Reference HBT at Vce of 0.16 V at ss_cold.** The PMOS follower of the bias loop needed too much Vsg. A 120 um follower in its own n-well tied to the line brings the reference collector to 0.29 V at ss_cold (`bias` bench).

**Comparator too slow.** After a 32 LSB overdrive the high-impedance node of the second stage sits at a rail, and a 0.5 LSB imbalance slews it back with only about 2 uA, so decisions took 45 to 67 ns against 20 ns (`comparator` bench, tt and ss_cold).

**Comparator stays at four gain stages.** The specification asks for a two-stage comparator, and the plan allows 0.25 LSB of offset sigma and 20 ns for a 0.5 LSB decision after a 32 LSB overdrive. A 0.5 LSB step is 0.58 mV at the inputs, which sit 92 mV under VCC. None of the two-stage forms below meets both budgets there. The numbers are from scratch runs at the four corners, 1.08 V except tt:

- First stage. The NMOS pair's Vgs at that level is only 0.23 to 0.31 V (weak inversion, source near 0.7 V). A wide PMOS diode load needs 0.32 to 0.42 V, more than Vgs plus 92 mV, so a mirror-loaded first stage has no Vds. With rppd loads the drains may drop only about 0.19 V before the pair leaves saturation, so the first stage gains 3.7 to 5.2.
- Second stage. A mirror-loaded NMOS stage driven 0.17 V under VCC gains only 0.05 to 0.2, because its pair has 13 to 23 mV of Vds. Driven 0.47 V under VCC, after a source-follower shift, it gains 15 to 22.
- Gain of the two stages. That is at most about 5 x 0.9 x 22 = 100, so 0.5 LSB moves the output by at most 60 mV, which is not a logic level. The output rests at VCC - Vsg (0.37 to 0.63 V over corners), and the AND gate switches near VDD/2. Tripping the gate directly therefore costs up to 1 to 1.5 LSB of systematic offset.
- Adding the matched common-source stage. First stage, follower shift, mirror stage, common-source stage and AND gate were simulated. After a first-stage gain of about 4, the followers and the mirror stage would each need about 0.4 mV of sigma. The simulated sizing (80 and 16 um2) gave 0.45 LSB sigma at tt (40 samples) and decisions of 16 to 42 ns, because its high-impedance node charges slowly.
- Followers at the inputs, then a textbook two-stage. The followers' Vt mismatch adds one to one, so 0.22 mV needs four devices of at least 1250 um2. The first high-impedance node is then charged by I tanh(0.58 mV / 2nUT), about 1% of the tail, through the drain capacitance of such a device: about 100 ns, by estimate.

The comparator therefore keeps the earlier topology: two rppd-loaded preamplifiers (the second also shifts the level down by 0.3 V), the mirror stage, the common-source stage matched to it, and the AND gate. It is resized for offset. The earlier sizing had 0.40 LSB sigma at tt and 0.55 LSB at 1.08 V and 85 C (DC trip point, 200 mismatch runs each). At 1.08 V and 85 C its input pair (512 um2) contributed 0.24 LSB, its first loads (38 um2) 0.19, its reference string (64 um2) 0.18, its second preamplifier (64 um2) 0.24 and its mirror stage (4 um2 devices) 0.28 (60 runs with one group mismatched at a time). The new one has a 1000 um2 input pair at 400 uA in weak inversion (W/L 1000), 530 um2 loads, a 200 um2 second preamplifier, and a 16 um2 NMOS pair and 8.4 um2 PMOS mirror in the mirror stage. Its sigma is 0.19 LSB at tt, 0.22 LSB at 1.08 V and 85 C, and 0.18 LSB at 1.08 V and -20 C (200 runs each). The ratio-64 instance gives the same. At 1.08 V and 85 C the input pair contributes 0.16 LSB, the second preamplifier 0.10, the mirror stage 0.09, the strings 0.06 and the first loads 0.035 (100 runs with one group mismatched at a time). About a third of the input pair's variance comes from the kit's L deviation (2 nm sigma, drawn once per instance whatever its size). The decision takes 11.4 to 15.2 ns (`comparator` bench). The comparator draws 540 to 580 uA while enabled, against 290 to 310 uA before. It is enabled only during calibration. The 400 uA tail at first slowed the start: 40 bias units of 4u/2u on `nb`, charged by the 20 uA of `ib`, left a 1 LSB input undecided until 144 to 178 ns after enable, and the search samples its first decision 140 ns after `cal_active` rises (seven 20 ns cycles). Bias units of 2u/1u decide it in 93 to 112 ns; the earlier design took 86 to 131 ns (`wake_ns` in the bench). The switch from `ib` is 16 um wide, so that `ib` stays under 0.5 V and its source keeps 20 uA at ss_cold.

**Comparator reference strings of 2,000 units.** The ratio was kept by strings of eight equal rppd units: one string for the reference and `ratio` strings in parallel for the sense, so every unit carried the same voltage. That is 1032 units in the main comparator and 520 in each peak comparator. Equal voltage is not needed. Over 11.5 to 92 mV per unit the kit's rppd is linear to a few parts in 1e8, and self-heating at 92 mV (15 uW a unit) moves a unit by about 1e-5. The reference is now eight units in series and the sense 16 (main) or 8 (peak) of the same unit in parallel: 24 and 16 units, each 6 um by 12.5 um, with 0.06 LSB sigma of ratio mismatch. The kit's rppd mismatch model draws its number of sigmas as gauss(1, 1, 1), whose mean is 1, so every instance is shifted by one sigma of its own size. The old strings mixed instances of m = 1 and m = 128, and so showed a false mean offset of +0.36 LSB at tt and +0.41 LSB at 1.08 V and 85 C in mismatch runs. Every unit is now its own instance, and the mean is 0.02 to 0.03 LSB. The sense is 34 ohm for main, so its wiring needs Kelvin connections when it is drawn.

**Comparator decides in 20 ns only with over-neutralised inputs.** After a 32 LSB step the input pair's gate-source (about 1.5 pF) and gate-drain capacitance put charge on `ref`, which has 4.4 kohm and about 4 pF and takes about 20 ns to let it go. With cross capacitors of 24 um sides the charge left works against the decision at ss_hot and ff_cold (by up to 0.6 LSB), and decisions take up to 45 ns. With 25 um sides they take up to 18.5 ns. With 27 um sides (1.1 pF) the charge left helps the new decision at every corner. When the output crosses, `ref` has then moved 0.5 to 9.1 LSB towards the new decision, most at ss_cold (`ref_kick_fall_lsb` and `ref_kick_rise_lsb` in the `comparator` bench). The earlier design moved it 1.3 to 17.5 LSB. This is short-lived positive feedback that decays with ref's 20 ns. The search decides every 80 ns (four cycles a bit), so by the next decision the kick is down to about 2% (under 0.2 LSB).

## Calibration logic

**vlnggen output name.** vlnggen names its library after the first argument that ends in `.v`, and with only `.sv` files it wrote a hidden file called `.so`. The make rule links the wrapper in as `cal_cosim.v`. vlnggen also refuses to run beside an old `inputs.h`, so the rule builds in a fresh folder.

**No reset edge at time zero.** Verilator starts every register at 0 and sees no reset edge at time 0, so the codes came up at 0 instead of 32. The library is built with `--x-initial-edge`, and the codes then read 32 within 5 ns.

**Comparisons in control blocks.** In an ngspice `.control` block `>` and `<` are file redirections, so `let x = a > b` quietly wrote a file and gave a wrong value. The decks use `gt` and `lt`.

**Final codes never checked.** The first sequencer dropped `cal_active` on the same edge that latched the last peak decision, so no replica was ever seen at the codes that would be used. The sequencer now keeps the final codes applied for one more bit time with `cal_active` high (done at 58 cycles instead of 54), and the top bench compares each replica with its reference in that window.

## RF chain

**Stage bench oscillated.** With ideal uncoupled chokes the collectors swung to 5.7 V in common mode. The stage needs a low common-mode impedance at its bases and collectors, so the feeds are centre-tapped coupled windings, as in the real baluns, and the stages decouple their own collector supply (`vcc_pa`).

**Branch-line hybrid lost about 2 dB and split the wrong way.** The ratio formula was inverted. It was replaced by a coupled-inductor hybrid with about 0.95 dB of loss.

**Combiner losses.** Baluns that absorbed a whole quarter-wave line were correct without loss but lost badly with it (58% at full power), because the whole winding carries the Q 15 loss. The baluns are now small, with only their leakage taken into tee sections. High-pass sections cost about 10 points because their shunt inductors sit at 50 ohm nodes, so every section is low-pass. Primaries are held at 0.85 nH because the tuning capacitor went negative above about 0.9 nH. The combiner still reaches only 63.7% at full power against the 65% budget (ideal current sources, tt).

**Small-signal run after a transient found a wrong operating point.** It gave 9.9 dB instead of 27 dB, and at ss_hot fell back to a transient operating point. The S-parameters are run before the transients.

**Peaks biased themselves on.** At 5 uA a unit the peaks self-biased from their own RF swing and turned on together. The splitter now gives peak-2 about 3.5 dB less drive than main and peak-1.

**Base-line droop at full drive.** The stage bases draw up to 1.7 mA (main) at full drive, while the first bias block pulled the line up with only 0.4 mA. The pull-up is now 2 mA (`nib` = 100) and the line follower 240 um wide, so that the reference collector keeps 0.23 V at ss_cold (`bias` bench).

## Bringing up the whole amplifier

**Search ended at code 63 with the logic.** The main DAC's reference diode was one unit charging the gates of 111 unit sources (about 35 pF) with 8.6 uA, and the peak DACs' with 0.5 uA, so the bias lines were still rising a microsecond after power-up and every trial read low. The DAC reference now carries `nref` units (16 for the main DAC, 32 for the peaks), the lines settle within about 150 ns, and the top bench raises `cal_en` 400 ns after power-up.

**Peak searches ended at code 0.** The rectifier's held output rises steeply with `ical` (at code 0 the peak-1 replica met its threshold at 16 uA), and with a threshold of 21 uA a unit and 24 uA of `ical` every code read high. The peak comparators now use a ratio of 64 (threshold 83 uA a unit at the turn-on level) and `ical` is 12 uA at tt, which puts both peak codes near mid-scale.

**Operating-point loops are slow.** Every operating point of the trim needs gmin stepping, about 6 s each at tt, so a three-stage search costs about 110 s. Raising itl1 doubled the time. The benches keep the loop but run one search each.

**Transient time.** A nanosecond of the full amplifier at 26 GHz took 45 s at reltol = 1e-4 and 10 s at 1e-3 (1086 and 509 accepted points). The top and power_sweep benches run at reltol = 1e-3. At full drive at tt the two settings gave 14.786 and 14.778 dBm of output power over the same window (a 1.5 ns run of the full amplifier at its reset codes).

**DAC compliance figure misses, by design of the bias loop.** The plan asked the DAC to hold its current within 0.5 LSB down to 0.15 V below VCC, because a diode-fed line would have put its output there. In the flipped-follower bias block the DAC output is the reference collector, which sits near 0.3 V, so the unit sources never come near VCC. The `idac6` bench still prints the error at VCC - 0.15 V (-17.8 LSB at tt) and it is not a goal.

## Envelope path

**Slow envelope response.** The first rectifier reached only 0.4 GHz of envelope bandwidth. Its 25 fF taps also carry the bias line's common mode, and through 5 kohm base feeds each move of the line stayed on the rectifier bases for about a nanosecond and fed back through the lift. With 400 ohm base feeds and a 1.35 pF reference capacitor the bandwidth is 1.4 to 2.3 GHz (`rectifier` bench, tt, ss_cold and ss_hot).

**Hold let the RF through.** Shunt switches from the rectifier bases to the held level could not hold down a node fed through 25 fF, so full RF added about 480 uA at the output during hold. The RF pair is now cut at its emitters while held, and a separate held pair, biased at the calibration level, drives the output (leak under 3 uA).

**Peak-2 lift short of the line that the RF chain wants.** The RF chain's own bench asked for 112 mV of lift above turn-on for peak-1 and 152 mV for peak-2, but peak-2 gets 3.5 dB less drive. A larger output mirror (nout of about 7) gave peak-2 its slope but cut the envelope bandwidth to 0.4 GHz, because the mirror's gate capacitance grows with it. Both peaks use nout = 2, which keeps the bandwidth and both searches in range, and peak-2 gets about half the lift it was designed for. The power sweep shows the result.

**Operating point after a transient.** An operating point sought after a transient in the same run stalled in gmin stepping, and ngspice once ended with a heap error. The small-signal and breakdown benches reset the circuit before any analysis that follows a transient, and apply the trimmed codes again.

**Operating points that failed.** In the CI run of commit 684b749 the operating point of the small-signal bench's held-on state with the skin loss model failed at ss_hot and 1.32 V, and with the comparator fault planted every operating point of mismatch sample 25 failed, so that fault's row gave no value instead of failing. Gmin stepping, source stepping and the transient fallback all ended on a singular matrix inside the rppd strings of the comparators (the kit's r3_cmc model). With itl1 at 500, with 50 gmin and source steps, or with the sparse solver, gmin and source stepping still failed in the small-signal state (scratch reruns of the failing deck, stopped during the transient fallback). A 1 pS shunt from every node to ground (`rshunt = 1e12`, about 1 pA at the supply) let both converge, in 8 s and 12 s. Set for every bench, in the CI run of commit 8e1fad4, it made the small-signal bench converge at every corner but ss_cold, and made mismatch sample 34 of the clean design fail instead (1e11 failed there too; without the shunt that sample trims to code 17 and -1.3%). A transient operating point with ramped sources (`optran 1 1 1 1n 1u 100n`) converged there on a state with almost no stage current (-99.9%), which the transient after it kept for 100 ns. A power-up transient of the same sample at the same code (supply, enable and code bits ramped from 0 over 100 ns, 600 ns run, with and without the shunt) reached 4.07 mA (+1.9%), so that state was not met at power-up there; other samples and corners were not tried. The shunt is now set in the small-signal bench only, and the comparator fault is aimed at the top bench's typical row as well, where its wrong codes withhold the output power.

**Common-mode ring on the supplies.** The supply kick of the small-signal bench rang near 1.2 GHz on every stage's collectors, the bond wire against the on-chip decoupling, and with the peaks held on the ring grew (the last nanosecond of a 3 ns run swung 1.6 times the first). An RC snubber on each supply (38 pF through about 4 ohm) damps it: with the peaks off the ring fell to 0.14 of its first swing within 2 ns, and with the peaks on it decays at about 0.9 GHz (a scratch run of the kick at 1.08 V, tt). The kick transient now runs 6 ns, so that its last window lies 4 ns after the first.

## Breakdown search

**Whole-stage breakdown sweep too slow.** The plan finds breakdown under base drive by sweeping the collector supply of whole stages, DAC at code 63 and peaks held on, to where the stage current doubles from its value at 1.2 V. In that state the three stages drew about 108 mA at 1.2 V (tt, 1.32 V corner), and every DC point above about 2 V fell back to ngspice's transient operating point; a 200 ns and then a 50 ns supply ramp ran for over 20 minutes a corner, and at reltol = 1e-3 the trim's operating points stopped converging. The bench now prints the peak collector voltages at full drive and 1.32 V only (2.68 V on the stages and 1.76 V on the driver at tt, in the run before the search was taken out), and the breakdown row stays open.

**Breakdown bench voided by its own copies.** After the search was taken out, the bench copied its two figures into the const plot and back before printing them. ngspice printed the figures but also `Error: RHS "const.vce_stage_peak" invalid`, and sign-off discards a run with an ngspice error, so in the CI run of commit 684b749 the bench gave nothing at any corner. The copies are gone, and in the CI run of commit 19a98d1 every corner printed its peaks (2.34 to 3.08 V on the stages, 1.62 to 1.94 V on the driver).
