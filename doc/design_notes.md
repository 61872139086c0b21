# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them; all are schematic simulations unless they say otherwise.

## Bias path

**Comparator with no gain.** The comparator inputs sit about 90 mV under VCC, so with PMOS diode loads the NMOS input pair had only 50 to 60 mV of Vds and sat in triode. We gave the first stage rppd loads that drop 0.3 V, added a second NMOS pair with a mirror load, and a third PMOS stage matched to that mirror so that it trips at balance. The systematic offset is now under 0.05% (`comparator` bench at tt).

**Reference ratio 0.5% off.** The 10 Mohm source impedance of the board's reference source adds about 0.1 uA at a pin near 1.1 V. The benches set `iref_main` to 20.73 uA so that 20.83 uA (2.667 mA over the ratio of 128) reaches the comparator, and the comparator bench measures the pin current itself.

**DAC full scale three times off.** Width-ratioed PMOS mirrors in weak inversion did not scale after the unit devices were widened. The reference is now one unit of the same geometry as the DAC cells, and the current is set by NMOS device counts (`nmul`, `ndiv` of `idac6`).

**Reference HBT at Vce of 0.16 V at ss_cold.** The PMOS follower of the bias loop needed too much Vsg. A 120 um follower in its own n-well tied to the line brings the reference collector to 0.29 V at ss_cold (`bias` bench).

**Peak reference HBTs in saturation.** The reference HBTs of `bias_peak` run at a Vce of 0.02 to 0.22 V at all 13 locked and crossed corners (scratch operating points of the bias bench at commit 403cb0b), and the lift bandwidth leans on that saturation. At crossing 1 and at crossings 3 and 4 hot it falls to 0.87 to 0.97 GHz. A 120 um follower, saturating them deeper, gives 1.19 to 1.95 GHz everywhere but moves the peak lines by up to 77 mV at the hot corners, tens of codes. An NMOS source-follower level shift (80u/0.13u at 320 uA) ahead of a 480u follower brought Vce to 0.44 to 0.76 V and met 1 GHz at the crossings, but fell to 0.864 GHz at ss_hot and 0.919 GHz at crossing 2 hot, because the shift's gain of 0.75 to 0.8 (body effect) works against the low-density reference's collector capacitance (`signoff sim` of bias at commit bb8dcbd, schematic); an ideal unity-gain shift reached 1.40 GHz at ss_hot in a scratch run. A bypass capacitor across the shift (0.72 and 0.43 GHz at ss_hot), a 960u follower, 640 uA of shift current (0.94 GHz) and 30% more pull-up current did no better. The block is back to its direct-driven follower, and the crossed misses stay listed (`crossed-peak-bias`).

**Comparator too slow.** After a 32 LSB overdrive the high-impedance node of the second stage sits at a rail, and a 0.5 LSB imbalance slews it back with only about 2 uA, so decisions took 45 to 67 ns against 20 ns (`comparator` bench, tt and ss_cold).

**Comparator slow at the hot and fast crossings.** At the crossed corners (`make crossed` at commit b14448f, see doc/crossed_corners.md) the decision after the 32 LSB overdrive took 66.2 ns with ff at 85 C and 1.08 V, 26.1 and 83.3 ns with ff MOS and wcs passives at -20 C, 1.08 V and at 85 C, 1.32 V, and 21.1 and 73.7 ns at 85 C and 1.32 V with tt MOS and bcs or wcs passives, against 20 ns. In every miss the falling decision is the slow one (the rising one stays at 10 to 41 ns), and the bench's steps are still about 0.5 LSB (-0.48 to -0.58), so the overdrive did not shrink. The figures point at the same recovery from the rail as above, slowed by heat, fast MOS and high rppd values (the same tt MOS at 85 C gives 21.1 ns with bcs and 73.7 ns with wcs passives). The ss crossings meet it (9.4 and 12.6 ns). The cause was the input pair, not the rail: at 85 C with ff MOS or wcs resistors its 960 ohm loads dropped 0.19 to 0.21 V against a Vgs of about 0.20 V, which left it 0.04 to 0.07 V of Vds. In triode its gain fell to about 2 and its gate-drain capacitance grew, so the cross capacitors no longer cancelled the charge that a 32 LSB step puts on ref, and ref still sat 2.5 to 3.8 LSB off when the next decision came (with ref held stiff in a scratch run at crossing 3 hot it decided in 18.9 and 22.1 ns). The loads are now 720 ohm, the second preamplifier is 150u/2u with 6.5 kohm loads and 300 um² of gate for its offset, and the cross capacitors are 35 um instead of 27 um. It decides in 8.96 to 14.57 ns at every crossing and 9.75 to 11.68 ns at the locked corners, with an offset sigma of 0.231 LSB (`signoff sim` of comparator and comparator_offset at commit d5b2f0b, schematic). Tried and dropped in scratch runs: 500u/2u inputs (72.6 ns at crossing 1), an 80 uA mirror stage (a slow wobble of 0.4 LSB at ff_cold), a 100u/2u second preamplifier (offset 0.246) and 790 ohm loads (the output chattered 7 to 11 times after the rising step at cold corners with wcs passives, since the cross capacitors' positive feedback grows with the first stage's gain). The ratio-64 strap of the peaks was run only in scratch decks at six corners (8.7 to 14.6 ns, one clean crossing a step), and its offset was not run. The bench's `ref_kick` now reads up to 19.5 LSB at ss_cold (9.1 before), because the output crosses while the kick is at its peak; in scratch runs under 0.22 LSB of it is left 80 ns after a step, when the search takes its next decision.

**Comparator chatter near its trip point.** During the bench's slow ramp at crossings 3 and 5 cold the output crosses 3 to 7 extra times within about 50 ns, before and after the change above. No row judges it, and the search samples the output once, at 140 ns; it is written down here and not mended.

**Comparator stays at four gain stages.** The specification asks for a two-stage comparator, and the plan allows 0.25 LSB of offset sigma and 20 ns for a 0.5 LSB decision after a 32 LSB overdrive. A 0.5 LSB step is 0.58 mV at the inputs, which sit 92 mV under VCC. None of the two-stage forms below meets both budgets there. The numbers are from scratch runs at the four corners, 1.08 V except tt:

**Comparator ratio chosen by .if.** The rebuilt comparator first picked its number of sense units with `.if (ratio == 128)` inside the subcircuit. ngspice evaluates such an `.if` once, with the subcircuit's default parameter, so the peak comparators got the main stage's 16 sense units and a ratio of 128 instead of 64. The peak codes rose from 32 and 29 to 48 and 44 at tt and the turn-on drives came late (0.39 and 0.58, `power_sweep` on the tree of commit f9f4837, schematic). The second bank of eight sense units now ends on its own pin, which each instance straps to rep (ratio 128) or to vcc (ratio 64, a dummy bank).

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

**Combiner losses.** Baluns that absorbed a whole quarter-wave line were correct without loss but lost badly with it (58% at full power), because the whole winding carries the Q 15 loss. The baluns are now small, with only their leakage taken into tee sections. On that combiner high-pass sections cost about 10 points, because their shunt inductors sat at 50 ohm nodes, so every section was made low-pass (the present mix is under "A high-pass line in the combiner"). Primaries are held at 0.85 nH because the tuning capacitor went negative above about 0.9 nH. The combiner still reaches only 63.7% at full power against the 65% budget (ideal current sources, tt).

**Small-signal run after a transient found a wrong operating point.** It gave 9.9 dB instead of 27 dB, and at ss_hot fell back to a transient operating point. The S-parameters are run before the transients.

**Peaks biased themselves on.** At 5 uA a unit the peaks self-biased from their own RF swing and turned on together. The splitter now gives peak-2 about 3.5 dB less drive than main and peak-1.

**Base-line droop at full drive.** The stage bases draw up to 1.7 mA (main) at full drive, while the first bias block pulled the line up with only 0.4 mA. The pull-up is now 2 mA (`nib` = 100) and the line follower 240 um wide, so that the reference collector keeps 0.23 V at ss_cold (`bias` bench).

**Driver compression read from its swing.** The power sweep took the driver's gain as the carrier amplitude at drv_out over the source amplitude. That swing also grows because the stage inputs behind the splitter change their impedance with drive, and it read 2.51 dB of expansion at tt. The sweep now takes the power that the driver delivers into drv_out, 0.5 Re(V I*) of the carrier phasors over the measuring window of the other figures, with the current read by KCL in the balun_drv secondary's winding and capacitor, so no source is placed between the blocks. The delivered gain is 16.30 dB at small signal and rises to 18.07 dB near the saturating drive, so the driver itself expands by 1.75 dB there, while the splitter's input moves from 46 - j17 to 57 - j19 ohm (`power_sweep` at tt on the uncommitted tree that became commit 9fb166d, extracted core, 4 min 57 s). The mean of v times i over the same windows gives the same gains within 0.02 dB. The figure stays negative, so the bench keeps it in as_printed.

## Bringing up the whole amplifier

**Search ended at code 63 with the logic.** The main DAC's reference diode was one unit charging the gates of 111 unit sources (about 35 pF) with 8.6 uA, and the peak DACs' with 0.5 uA, so the bias lines were still rising a microsecond after power-up and every trial read low. The DAC reference now carries `nref` units (16 for the main DAC, 32 for the peaks), the lines settle within about 150 ns, and the top bench raises `cal_en` 400 ns after power-up.

**Peak searches ended at code 0.** The rectifier's held output rises steeply with `ical` (at code 0 the peak-1 replica met its threshold at 16 uA), and with a threshold of 21 uA a unit and 24 uA of `ical` every code read high. The peak comparators now use a ratio of 64 (threshold 83 uA a unit at the turn-on level) and `ical` is 12 uA at tt, which puts both peak codes near mid-scale.

**Operating-point loops are slow.** Every operating point of the trim needs gmin stepping, about 6 s each at tt, so a three-stage search costs about 110 s. Raising itl1 doubled the time. The benches keep the loop but run one search each.

**Transient time.** A nanosecond of the full amplifier at 26 GHz took 45 s at reltol = 1e-4 and 10 s at 1e-3 (1086 and 509 accepted points). The top and power_sweep benches run at reltol = 1e-3. At full drive at tt the two settings gave 14.786 and 14.778 dBm of output power over the same window (a 1.5 ns run of the full amplifier at its reset codes).

**DAC compliance figure misses, by design of the bias loop.** The plan asked the DAC to hold its current within 0.5 LSB down to 0.15 V below VCC, because a diode-fed line would have put its output there. In the flipped-follower bias block the DAC output is the reference collector, which sits near 0.3 V, so the unit sources never come near VCC. The `idac6` bench still prints the error at VCC - 0.15 V (-17.8 LSB at tt) and it is not a goal.

**Main job stopped on a fresh clone.** `make top` simulates the extracted core but did not build it, so on a fresh clone it stopped at once with no build/core/core.gds. The target now depends on core-layout, and `.ci/run` runs `make top` before `make test`; on a fresh clone it built the GDS and ran the top bench in 3 minutes (a clone of commit 49f9ae4, and every CI run since).

## Envelope path

**Slow envelope response.** The first rectifier reached only 0.4 GHz of envelope bandwidth. Its 25 fF taps also carry the bias line's common mode, and through 5 kohm base feeds each move of the line stayed on the rectifier bases for about a nanosecond and fed back through the lift. With 400 ohm base feeds and a 1.35 pF reference capacitor the bandwidth is 1.4 to 2.3 GHz (`rectifier` bench, tt, ss_cold and ss_hot).

**Hold let the RF through.** Shunt switches from the rectifier bases to the held level could not hold down a node fed through 25 fF, so full RF added about 480 uA at the output during hold. The RF pair is now cut at its emitters while held, and a separate held pair, biased at the calibration level, drives the output (leak under 3 uA).

**Peak-2 lift short of the line that the RF chain wants.** The RF chain's own bench asked for 112 mV of lift above turn-on for peak-1 and 152 mV for peak-2, but peak-2 gets 3.5 dB less drive. A larger output mirror (nout of about 7) gave peak-2 its slope but cut the envelope bandwidth to 0.4 GHz, because the mirror's gate capacitance grows with it. Both peaks use nout = 2, which keeps the bandwidth and both searches in range, and peak-2 gets about half the lift it was designed for. The power sweep shows the result.

**Operating point after a transient.** An operating point sought after a transient in the same run stalled in gmin stepping, and ngspice once ended with a heap error. The small-signal and breakdown benches reset the circuit before any analysis that follows a transient, and apply the trimmed codes again.

**Operating points that failed.** In the CI run of commit 684b749 the operating point of the small-signal bench's held-on state with the skin loss model failed at ss_hot and 1.32 V, and with the comparator fault planted every operating point of mismatch sample 25 failed, so that fault's row gave no value instead of failing. Gmin stepping, source stepping and the transient fallback all ended on a singular matrix inside the rppd strings of the comparators (the kit's r3_cmc model). With itl1 at 500, with 50 gmin and source steps, or with the sparse solver, gmin and source stepping still failed in the small-signal state (scratch reruns of the failing deck, stopped during the transient fallback). A 1 pS shunt from every node to ground (`rshunt = 1e12`, about 1 pA at the supply) let both converge, in 8 s and 12 s. Set for every bench, in the CI run of commit 8e1fad4, it made the small-signal bench converge at every corner but ss_cold, and made mismatch sample 34 of the clean design fail instead (1e11 failed there too; without the shunt that sample trims to code 17 and -1.3%). A transient operating point with ramped sources (`optran 1 1 1 1n 1u 100n`) converged there on a state with almost no stage current (-99.9%), which the transient after it kept for 100 ns. A power-up transient of the same sample at the same code (supply, enable and code bits ramped from 0 over 100 ns, 600 ns run, with and without the shunt) reached 4.07 mA (+1.9%), so that state was not met at power-up there; other samples and corners were not tried. The shunt is now set in the small-signal bench only, and the comparator fault is aimed at the top bench's typical row as well, where its wrong codes withhold the output power.

**Common-mode ring on the supplies.** The supply kick of the small-signal bench rang near 1.2 GHz on every stage's collectors, the bond wire against the on-chip decoupling, and with the peaks held on the ring grew (the last nanosecond of a 3 ns run swung 1.6 times the first). An RC snubber on each supply (38 pF through about 4 ohm) damps it: with the peaks off the ring fell to 0.14 of its first swing within 2 ns, and with the peaks on it decays at about 0.9 GHz (a scratch run of the kick at 1.08 V, tt). The kick transient now runs 6 ns, so that its last window lies 4 ns after the first.

**Envelope bandwidth measured around its slowest part.** The rectifier bench timed the rectifier's own cathode current, which settles within one carrier period (8.28 GHz, the finest that measure resolves), and the bias bench divides out the lift node, so neither saw the lift node's pole. Measured end to end, from a 20 uA step into the lift node beside the rectifier to the line averaged over each carrier period, with a second run without the step subtracted to remove the line's own drift, the path reaches only 0.41 GHz at tt, 0.29 GHz at ss_hot, 0.23 GHz at ss_cold and 0.46 GHz at ff_cold against the 1 GHz that the 400 MHz envelope needs (`rectifier` bench of commit 5aed808, schematic, about 5 minutes a corner). The lift node is not the 1.5 GHz pole it was reckoned to be. Its 400 ohm sees about 620 fF at 100 MHz: cf (150 fF), the peak DAC's output (about 125 fF), the rectifier diodes (about 60 fF), and about 250 fF that we put down to the reference loop, since the line lags the lift above a few hundred MHz and the reference emitters then draw current from the lift node, which carries the capacitance of the reference collectors and the follower's gate. Drive slows the path below its idle figure (0.51, 0.45, 0.45 and 0.58 GHz by AC), most at ss_hot and ss_cold and at 1.2 of full drive, we think because the stage bases take up to 1.7 mA of the 2 mA that the follower shares with them. No block was changed then; the rebuild under "Lift node and reference loop rebuilt for the envelope" meets the row.

The levers were tried by AC at idle, tt (scratch copies of the rectifier deck, where the figure is 0.51 GHz): cf cut to 1 fF gives 0.59 GHz, cf cut and a follower of half the width 0.73 GHz (line 9 mV higher), and a 200 ohm lift with the DAC's unit current and the reference current doubled, cf cut and the half-width follower 1.15 GHz, with the line 26 mV higher (about 23 codes) and half the rectifier's lift. Under drive each is about a fifth slower. Reaching 1 GHz therefore needs a lower lift impedance with the reference loop and the rectifier rescaled around it, and a follower that keeps its current at full drive, not only a smaller filter capacitor.

Two cross-checks at tt: the AC bandwidth at idle (0.513 GHz, printed by the bench as env_bw_idle_ghz) agrees with the step method at idle (0.501 GHz, a scratch run), and the bench's envelope step from 0.5 to 0.6 of full drive moves the line to 63% of its change only after 638 ps (0.25 GHz as 1/(2 pi t)). That step first moves the line the wrong way, by half its final change, because the stage's base current rises before the lift follows (scratch run of the rectifier deck at tt, commit 7b245cc).

**Carrier ripple on the line.** The line's ripple at the carrier lies 39.7 dB under the lift that full drive adds at tt and 51.1 dB at ff_cold, but only 26.7 dB at ss_hot and 31.6 dB at ss_cold, and the line carries a second harmonic only 6.8 to 11.2 dB under that lift (ripple2_db, same runs). At tt that second harmonic is 34 mV on the line against 14.5 mV on the lift node, so most of it is the stage bases' own common mode through the balun centre tap rather than rectifier ripple, but any cut of cf will raise the part that comes from the lift node.

**Lift node and reference loop rebuilt for the envelope.** The lift node now carries 200 ohm, and everything that loads it was cut or rescaled around that. The three scratch attempts above showed that a lower resistor alone is not enough: under drive the reference loop reflects the capacitance of the reference collector node onto the lift node, because the line lags the lift and every siemens that sits between the two (the reference emitters, and under RF the rectifier diodes) then acts like a capacitor of about g/omega on the lift node, where omega is the loop's own bandwidth. The stage bases load the line heavily under drive, so the follower's gain and with it that bandwidth drop several times, which is why drive slowed the old path from 0.45 to 0.23 GHz at ss_cold. The changes, all in blocks/values.inc and the blocks:

| part | before | now | why |
|---|---|---|---|
| lift resistor (rect_rlift) | 400 ohm | 200 ohm | halves the lift node's time constant |
| peak DAC unit (dac_peak_nmul/ndiv) | 20 uA x 1/7 | 20 uA x 2/7 | keeps 1.14 mV a code, ±36 mV over the range |
| DAC fixed part (dac_peak_nfix) | 47 units | 1 unit | leaves room for a denser reference (below) |
| DAC steering switches (dac_peak_wsw) | 16u for bit 5, 24u fixed | 8u for bit 5, 0.5u fixed | less drain on the lift node; bit 5's source keeps 0.3 V at ss_cold |
| reference HBTs (bias_peak) | eight Nx = 10 at 40 uA | two Nx = 10 at 80 uA (peak_ref_m = 4) | twice the loop gm on a quarter of the collector capacitance |
| line follower (bias_peak_wf) | 240u | 120u | its gate is most of the reference collector's capacitance |
| rectifier diodes, rs, cs, cf | Nx = 10, 200 ohm, 100 fF, 150 fF | Nx = 4, 100 ohm, 50 fF, 30 fF | enough lift without slowing the path under drive |

The denser reference sits about 54 mV higher in Vbe, which the smaller fixed part gives back, so the line at code 32 stays within 15 mV of where it was at every corner (scratch operating points of the rectifier deck). The DAC block takes `nfix` and `wsw` as parameters, and the main DAC keeps 47 and 1. The reference HBTs still run saturated at idle (Vce about 0.09 V at tt and ss_cold), as before.

With these the row is met at every corner: 1.709 GHz at tt (at 1 of full drive), 1.293 GHz at ss_hot, 1.168 GHz at ss_cold and 1.643 GHz at ff_cold (the last three at 1.2 of full drive; `rectifier` bench on commit cfda682, schematic, whose next commit changes only comments and this note). The bias rows hold: lift bandwidth 2.51, 2.20, 2.33 and 2.62 GHz at tt, ss_hot, ss_cold and ff_cold (it was 1.04 to 1.40), line resistance under 0.5 ohm and settling under 0.32 ns (`bias` bench, same tree). The lift-to-line transfer now peaks by 1.59 to 1.67 at ff_cold and ss_cold in the bias bench, and the end-to-end step response by up to 1.26 (ff_cold). The carrier ripple on the line lies 39.3, 59.7, 39.1 and 53.5 dB under the lift (39.7, 26.7, 31.6 and 51.1 dB before), but the second harmonic is closer at ff_cold: 3.3 dB under the lift there, 6.7 to 10.1 dB at the other corners (ripple2_db, same runs). Most of it is the stage bases' common mode, which the narrower follower now damps less; no row judges it.

The price is lift. At full drive the rectifier lifts the line by 79.8 mV at tt, 57.9 mV at ss_hot, 86.1 mV at ss_cold and 73.5 mV at ff_cold, against 96, 91 and 94 mV before at tt, ss_cold and ff_cold. Each step towards the old lift (a smaller rs, a larger cs) cost bandwidth at ss_cold, 1.2 of full drive, in scratch runs with one drive level:

| rectifier (Nx, rs, cs) | lift at 1.2 of full drive | bandwidth |
|---|---|---|
| 4, 30 ohm, 200 fF | 128 mV | 0.66 GHz |
| 4, 60 ohm, 200 fF | 118 mV | 0.78 GHz |
| 2, 60 ohm, 70 fF | 103 mV | 1.05 GHz |
| 2, 100 ohm, 100 fF | 98 mV | 1.01 GHz |
| 4, 100 ohm, 50 fF (chosen) | 93 mV | 1.15 GHz |
| 4, 200 ohm, 100 fF | 82 mV | 1.06 GHz |
| 4, 600 ohm, 200 fF | 44 mV | 1.11 GHz |

The coupling capacitor matters more than its size suggests: with Nx = 2 diodes and 200 ohm, going from 200 fF to 100 fF raised the figure from 0.94 to 1.22 GHz at the same lift. A more lift under drive also raises the line and with it the stage bases' current, which starves the follower: with rs at 30 ohm it kept only 0.32 mA of its 2 mA at 1.2 of full drive, ss_cold. A larger pull-up did not help (nib of 130 and 160, with and without a 160u follower, all 0.77 to 0.78 GHz at ss_cold, 1.2 of full drive), nor did a wider follower (480u at nib 150: 0.46 GHz, against 0.92 GHz at 120u, with the earlier Nx = 10 rectifier on 200 ohm).

Both attempts that went through the bench are these:

| attempt | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|
| rectifier Nx = 4, 30 ohm, 200 fF | 1.377 GHz | not run | 0.650 GHz | not run | `rectifier`, four levels, uncommitted tree of branch env2 |
| rectifier Nx = 4, 100 ohm, 50 fF | 1.709 GHz | 1.293 GHz | 1.168 GHz | 1.643 GHz | `rectifier`, two levels, commit cfda682 |

**Peak calibration on the new lift.** Held, the diodes carry ical itself, so the held lift over the released idle is ical less the diodes' idle current, times the lift resistor. The denser reference makes the diodes idle at 23 to 44 uA (25, 44, 23 and 25 uA at tt, ss_hot, ss_cold and ff_cold), against about 10 uA before, so ical rises by more than the factor of two that the resistor asks for. Scaled from the rectifier bench's lift at a third of full drive at ss_cold, 91 and 98 uA turned the peaks on late, at 0.407 and 0.620 (`power_sweep`, ss_cold, commit 7692022). At 71 and 75 uA they turn on at 0.313 and 0.476 at tt, 0.361 and 0.529 at ss_hot, 0.351 and 0.530 at ss_cold and 0.335 and 0.483 at ff_cold, with peak codes 34 and 33, 20 and 20, 26 and 25, and 31 and 30 (`power_sweep` with `--at ical_p1=71u --at ical_p2=75u` at ss_hot and ss_cold on commit 7692022, and at tt and ff_cold on the tree of commit cfda682, extracted core). Peak-1 now meets its row at ss_cold too, where it turned on at 0.375 before: ss_cold and ss_hot lie within 0.01 of each other, where they were 0.06 apart. The held-on levels of the stability benches are scaled to 280 and 200 uA, which lift the lines by about the same millivolts over the calibration point as 140 and 100 uA did on 400 ohm; the small-signal and internal stability benches ran on them in the CI run of commit 91fd4dc.

**Envelope step lost in the grids' noise at ff_cold.** In the CI run of commit ad2b5eb the rectifier bench gave no figure at ff_cold: with the stage balun fitted again the 20 uA step moved the line by only about 3.2 mV there, and the difference of the two runs, each on its own time grid, kept about 0.1 mV of noise, so the response's last periods never stood within 3% of their level a quarter of the run earlier. The step is now 40 uA (about 8 mV on the lift), and the row reads 1.68, 1.22, 1.10 and 1.62 GHz at tt, ss_hot, ss_cold and ff_cold (`signoff sim` of rectifier at each corner on the tree after commit ad2b5eb, schematic stage with the extracted wire loads).

**Calibration levels after the stage balun refit.** The stage balun fitted again for the strapped core ("Stage balun fitted again for the strapped core") drives the bases harder, and at 71 and 75 uA the peaks then turned on early at tt, peak-1 at 0.298 and peak-2 at 0.437, and peak-2 at 0.449 at ff_cold (`power_sweep` at the four corners on the merge of both changes, commit 7f0d6c2, extracted core). Peak-2 is three times as steep in the level at ss_hot as at tt: at 74 and 85 uA it turned on at 0.462 at tt and 0.577 at ss_hot, and at 78 and 90 uA at 0.482 and 0.616. Peak-1 steps from code 34 to 33 at tt between 74.6 and 75 uA (0.298 to 0.313) and stays on code 20 at ss_hot up to 75.3 uA (0.348), but moves to code 19 (0.375) by 78 uA. At 75 uA the ss_hot search lost an operating point twice, with and without a gmin of 100 pS: a trial point of the peak searches failed gmin and source stepping and the transient fallback, the search went on from a failed point, and the sweep after it failed too. At 75.3 uA the same deck converges. The levels are 75.3 and 82 uA, which put peak-1 at 0.313, 0.348, 0.352 and 0.330 and peak-2 at 0.460, 0.536, 0.513 and 0.468 (tt, ss_hot, ss_cold, ff_cold; `power_sweep` with `--at` on commit 7f0d6c2 with the power sweep's gmin added, extracted core, 75 uA at ss_cold and ff_cold). The power sweep keeps a gmin of 100 pS as the breakdown bench does. That a level 0.3 uA away loses an operating point means the searches' convergence at ss_hot is not robust, and another change of the design can meet it again.

**Rectifier bench on two drive levels.** The eight step runs took about 5 minutes a corner. The path is slowest at 1 or 1.2 of full drive at every corner and on every design tried, and 0.33 and 0.5 of full drive were always faster (on the new design 1.66 and 1.45 GHz at 0.33 and 0.5 against 1.15 GHz at 1.2 at ss_cold, and 1.55 and 1.52 against 1.27 GHz at ss_hot, four-level bench at a 2 ps cap on the blocks of commit 7692022), so the bench now runs only 1 and 1.2 of full drive. The two stay close: at tt 1 of full drive is the slower by 1% (1.709 against 1.723 GHz), so neither can go. The 20 uA step moves the line by only about 4 mV on 200 ohm, and at the 2 ps step cap the two runs' different time grids left about 0.15 mV of noise in their difference, enough to fail the settling check at ss_cold; the step runs now cap the step at 1 ps, which removes it (1.186 GHz at 1 of full drive in a scratch run at 1 ps, where the 2 ps run could not be judged). The staircase also drops its 0.5 to 0.6 step and the rectifier current's own response time, which no row reads. A corner now takes 2.0 to 2.9 minutes (tt and ss_hot side by side, then ss_cold and ff_cold, against 4.9 minutes for ss_cold before), not the minute the plan asks for.

## Peak trim lever

**Peak trim range too narrow over temperature.** The first peak bias fed its DAC into the reference HBTs' collectors and lifted the line through 200 ohm with the rectifier current, so the DAC moved the line only by Vt ln(110/47) plus 63 x 0.5 uA x 200 ohm, about 29 mV over all 64 codes, and the held level was a fixed 45 mV over the rectifier junction. At ss_cold both searches ended at code 0 and at ss_hot and ff_cold at 59 and 4 (CI run of commit 19a98d1). The peak DAC now pushes its current into the lift node, where the rectifier's 400 ohm load resistor turns it into a line offset of about 1.1 mV a code (1.17 to 1.32 mV measured, ±36 mV over the range), and the reference HBTs carry a fixed 40 uA from the bias generator (`bias_peak`). With the held level also set by a current (see below), the peak-1 search, then a DC sweep of the code with the hold closed, landed on code 36.5 at tt, 37.6 at ss_hot, 20.6 at ss_cold and 29.6 at ff_cold (`peak_trim` bench, schematic, at a calibration level of 53 uA and a comparator ratio of 96). In the CI run of commit 56259b3 in a clean clone the two peak searches of the power sweep end at 33 and 29 at tt, 31 and 27 at ss_hot, 18 and 14 at ss_cold and 26 and 22 at ff_cold.

**Reference loop too slow at low current density.** The DAC's fixed 47 codes and the reference current itself now flow through the lift resistor, so the line sits a whole lift (about 140 mV at tt) above the reference junction, and the reference must run about 60 times below the replica's threshold density. Four Nx = 10 reference HBTs at 20 uA gave a lift-to-line bandwidth of only about 0.2 GHz (a bench whose ideal 20 uA source carried 1 pF on its pin; with the bias generator's PMOS output instead, 40 uA gave 1.50 GHz and 80 uA 1.86 GHz with 1.9 times peaking). We use eight Nx = 10 HBTs at 40 uA, which keep the search near mid-code and give 1.04 to 1.40 GHz at the four corners (`bias` bench on the tree of commit 308cb84, schematic), and the peak comparators keep their ratio of 64 (threshold 1.33 mA in the replica).

**Diode rectifier with too little lift.** The rectifier is now the specified pair of diode-connected HBTs, each hanging from its stage base through an rppd and a bypass cap_cmim, with their cathodes on the lift node, whose rppd and cap_cmim are the filter. With Nx = 1 diodes, 1 kohm feeds and a 200 ohm load, full drive lifted the line by only 12 mV, because the idling diodes carry about 1 uA and need some 200 mV of swing before they conduct strongly. Nx = 10 diodes on 200 ohm feeds and 100 fF bypass capacitors, into 400 ohm, lift the line by 99 mV at full drive at tt and 94 mV at ff_cold (`rectifier` bench on the working tree before commit 308cb84, schematic).

**Held level that tracks the junction.** A held level set as a voltage over the rectifier junction carries a current that moves with exp(V/Vt), 30% high at -20 C. While held, PMOS switches open the diodes' DC feeds and ical enters the anodes, so the diodes themselves carry ical and the held lift is ical less the diodes' idle current times the load resistor, whatever the temperature. PMOS switches are used because the anodes sit within a few hundred mV of vcc, where an NMOS would not conduct at ss_cold.

**Envelope response measured on the wrong node.** Timing the lift node's voltage after a drive step gave 0.17 GHz at tt and never settled at ss_cold, because the line and the stage's own base current settle after every drive step, and the 0.5 level before the step had not settled after the step down from 1.2 of full drive. The bench now times the rectifier's own cathode current, after a 2 ns plateau, and the lift-to-line path is held to its own row in the `bias` bench.

**Peaks idling near their threshold.** With a threshold of 2.0 mA in the replica (comparator ratio 96) the codes sat near 40 at tt, and the power sweep showed why a high threshold costs efficiency: the held lift at the turn-on envelope is only 10 to 15 mV, so an idling peak stage carries about exp(-12 mV/Vt), some 0.6 times its threshold current, 1.9 mA a peak stage at tt. Quiescent power rose from 26.4 to 31.6 mW (`top`, tt, on the tree of commit 308cb84) and collector efficiency at back-off fell to 14.6% at tt and 13.0% at ss_hot (`power_sweep` on the tree of commit d111a07, schematic, 0.7 ns steps). The ratio is back at 64, which moves the codes down by about 9 and cuts the idle current by a third. A held lift of several Vt would need a rectifier that conducts well below the turn-on envelope; the diodes idle at a few uA because they copy the reference density, which the lift budget keeps low.

**Search by operating points.** The old search also needed the supply level from an operating point before its first trial; it now comes from `.csparam trim_high={vdd}`, and both peak searches run side by side as the logic runs them, which saves one operating point in three. `let const.name = ...` sets only a vector that already exists in the const plot, so the search creates every vector it updates first.

**Held levels read from the wrong plot.** The small-signal bench read its held-on levels with `v(level_full)` after the search, which now ends in the const plot, so ngspice rejected the line and every gain and stability run of the CI run of commit a14912a gave no value. The levels now come from `.csparam`, and the bench measured at every corner in the CI run of commit 56259b3.

**Held operating point of the rectifier bench.** A cold operating point with the hold closed stalled at ss_hot (trouble with a reference HBT of the peak bias), and a hold that closes inside the transient settled too slowly behind the 1 pF of the bench's ical source to give a true figure. The rectifier bench now runs released only; the held level shows in the peak codes of every bench that trims.

**Replica check of the peaks in the wrong unit.** The top bench turned a replica's distance from its reference into codes with the main DAC's rule (a ratio error times 47 plus the code), which read the peaks 3.4 codes away at tt and withheld the output power (`top` on the working tree before commit 308cb84). A peak code moves its line by a fixed step, so the peak distance is now Vt ln(ratio) over that step (0.98 codes at tt, `top` on the tree of commit d111a07).

**Search points that stalled at ss_hot.** With the rebuilt comparator, the last two trial operating points of the peak search in the power sweep failed at ss_hot, in gmin and then source stepping (trouble with a driver HBT), which voided the run. A 1 pS shunt from every node to ground (`rshunt = 1e12`, as the small-signal bench already has) lets every point converge at all four corners, with the codes the other benches find (22, 33 and 29 at tt, 30, 31 and 27 at ss_hot; scratch runs of the search alone, schematic).

## Efficiency measurement

**Collector DC power that depended on the step length.** The drive sweep took the collectors' DC power from the supply current outside the bond wire, which rings against the on-chip decoupling near 1 GHz for longer than a 0.7 ns drive step. One drive level held for 3 ns (tt, the level 6.8 dB below full drive) read 48.3 mW from the bond wire 0.7 ns into the step and 45.2 mW at its end, 7% apart. The sweep now reads the collectors' DC current in the combiner primaries' half windings, where it leaves the centre taps, so the ring stays out. In the same run that gives 44.10 mW at 0.7 ns and 45.09 mW at 3 ns, and the remaining 2.2% is the bias lines and the peak lift still settling after the step, 0.92% at 0.8 ns and 0.24% at 0.9 ns. The steps are now 0.9 ns long (a scratch copy of `power_sweep` with two 3 ns levels, `signoff sim` at tt on the tree of commit d111a07, schematic).

## Breakdown search

**Whole-stage breakdown sweep too slow.** The first bench found breakdown under base drive by sweeping the collector supply of whole stages, DAC at code 63 and peaks held on, to where the stage current doubled from its value at 1.2 V. In that state the three stages drew about 108 mA at 1.2 V (tt, 1.32 V corner), and every DC point above about 2 V fell back to ngspice's transient operating point; a 200 ns and then a 50 ns supply ramp ran for over 20 minutes a corner. The bench now sweeps single units instead. Each stage line and the driver line feed one isolated npn13G2 unit, with the 50 ohm rppd ballast of its block, from the Thevenin equivalent of that line. The source voltage is the line's average over the last 13 carrier cycles of a 1.5 ns full-drive transient at code 63, so the peak lines carry their envelope lift. The source resistance is the line's own resistance times its 24 RF units (20 on the driver line) plus the DC resistance of half the balun secondary times the 12 units of a side (10 on the driver). A 1 MHz AC probe at code 63 reads the line resistance, and the winding resistance is read from the balun's own element, so no source value is typed in. Each unit's breakdown is the Vce at which its collector current has doubled from its value at 1.2 V. The highest stage peak is held against the lowest of the three stage-line breakdowns, the driver peak against the driver unit's, and `breakdown.swing_ratio` is the worse of the two ratios. A corner takes 2 to 3 minutes of CPU (113 to 175 s on one thread, with other runs on the machine), almost all of it the transient: at full drive and code 63 the amplifier needs about 50 s a nanosecond at reltol = 1e-3, and each of the four whole-circuit operating points about 4 s. The unit sweep adds about 10 s.

| figure at 1.32 V | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| highest stage peak Vce (V) | 2.724 | 2.346 | 2.598 | 3.292 |
| lowest stage-line breakdown (V) | 3.005 | 3.094 | 3.076 | 2.813 |
| driver peak Vce (V) | 1.776 | 1.621 | 1.713 | 1.961 |
| driver breakdown (V) | 2.670 | 2.618 | 2.815 | 2.663 |
| swing_ratio | 0.906 | 0.758 | 0.845 | 1.170 |

These are from `signoff sim` of the breakdown bench at commit ed106cf, on the schematic.

**Breakdown bench voided by its own copies.** After the search was taken out, the bench copied its two figures into the const plot and back before printing them. ngspice printed the figures but also `Error: RHS "const.vce_stage_peak" invalid`, and sign-off discards a run with an ngspice error, so in the CI run of commit 684b749 the bench gave nothing at any corner. The copies are gone, and in the CI run of commit 19a98d1 every corner printed its peaks (2.34 to 3.08 V on the stages, 1.62 to 1.94 V on the driver).

**Forced collector voltage ran away.** A DC sweep of the collector voltage itself stopped just past breakdown, with "timestep too small" at 3.04 V on the peak-1 unit (tt). With the whole amplifier in the deck, ngspice then spent 4.5 minutes retrying the operating point and dropped the sweep. A collector forced by a current source did not reach an operating point at all. Each collector is now fed from the swept source through a resistor of 1 V over its own current at 1.2 V, after an operating point at exactly 1.2 V, and the source runs from 2.2 to 7.2 V. The sweep thus starts at 1.2 V and the current stays bounded past breakdown. Breakdown is read as the unit's own collector voltage when its current reaches twice the start, which the resistor does not move. A unit that never doubles leaves its measure unset, the bench names it and prints no ratio, and the row then fails.

**Figures lost between analyses.** `let const.name = ...` only updates a vector that already exists in the const plot, and creates nothing otherwise, so a later read of it fails. The bench creates every figure it keeps in the const plot before the first analysis, updates them by name, and reads them without the prefix.

**Stage-line readings upset by the driver probe.** With all four AC probes at 1 A, the driver line (about 35 ohm) moved the stage lines by 7 to 23% of their own readings. At tt the main line read 0.107 ohm instead of 0.100 ohm, and the peak lines 0.069 ohm instead of 0.078 ohm (scratch runs with one probe at a time). The driver probe is now 1 mA, and the stage lines move each other by under 0.1%. At ss_hot the peak lines read 3.4 ohm at code 63, far above the bias bench's main line at mid code, and the bench uses that value. The main line's impedance at code 63 has a real part of -0.098 ohm from 1 kHz to 1 MHz at tt (a scratch AC sweep), so the reversed base current of an avalanching stage would lower the line, not raise it. The bench takes the magnitude, which errs toward a lower breakdown.

**Code 63 instead of the trimmed codes.** The transient runs with every DAC at code 63, which saves the search. To check that this gives at least the peak swing of the trimmed codes, scratch copies of the deck ran the search of `trim.inc` and `apply_codes.inc` before the same transient, with the same peak window from 0.5 to 1.5 ns (scratch copies of the deck as of commit 201190b).

| 1.32 V | codes (main, peak-1, peak-2) | stage peak (V) | driver peak (V) |
|---|---|---|---|
| tt | trimmed (18, 3, 3) | 2.636 | 1.7758 |
| tt | 63 | 2.724 | 1.7756 |
| ff_cold | trimmed (14, 0, 0) | 3.164 | 1.943 |
| ff_cold | 63 | 3.292 | 1.961 |

The stage peaks are 88 and 128 mV higher at code 63. The driver peak at tt is 0.2 mV (0.014%) lower at code 63, well inside the transient's relative tolerance of 0.1%, and the driver ratio there is 0.66 against 0.91 for the stages.

**Line resistance raised tenfold.** A scratch copy of the bench with ten times each line's resistance in the Thevenin source (tt, 1.32 V, commit 201190b, which still probed all lines at 1 A) found lower breakdowns everywhere: main 3.567 to 3.512 V, peak-1 3.005 to 2.979 V, peak-2 3.063 to 3.036 V and driver 2.670 to 2.099 V. swing_ratio rose from 0.906 to 0.914. With ten times its line resistance the driver unit sees about 7 kohm, close to an open base, while the stage units stay dominated by their 50 ohm ballast and the winding.

**Peak-1 over breakdown at ff_cold.** At ff_cold and 1.32 V the peak-1 collectors reach 3.292 V at full drive and code 63, while a unit on the peak-1 line, driven at the code-63 line level with its lift (0.885 V, 0.72 mA a unit at 1.2 V), doubles its current at 2.813 V (swing_ratio 1.170). The breakdown here follows the line's DC level far more than its resistance. In scratch decks of the unit alone with the ff_cold models, 0.866 V on the line (its level at the trimmed codes) gave 3.06 V, 0.850 V gave 3.36 V, while a source resistance of zero gave only 2.84 V and half the ballast 2.83 V. Even at the trimmed codes the peak-1 swing (3.16 V) lies above the 3.06 V that its own line level allows. The row stays open (see `signoff/pending`).


**Breakdown judged at the saturating drive.** The bench held full drive, but at ss_hot the amplifier reaches Psat about 7 dB above it, and envelope peaks in use reach saturation. The bench now trims the amplifier itself at the row's 1.32 V, as the top level would at that supply, and runs the power sweep's staircase in its own deck: its two small-signal steps at 26 and 23.6 dB below full drive, then 2.4 dB steps from 4.8 dB below to 12 dB above full drive, 0.9 ns each. The saturating drive is where gain has fallen 3 dB below the mean of the small-signal pair, interpolated in input power between the steps around it, as `measure/rf.py` finds it for the sweep. That drive is then held at code 63 with the holds open, so the peak lines carry the lift that it gives, and the collector peaks and line levels are read as before. At code 63 alone the small-signal gain is about 5 dB higher and the staircase compresses 3 dB already below its first high step (ff_cold), so the saturating drive is taken from the trimmed amplifier. At 1.32 V it lies 1.9 dB above full drive at tt, 6.9 dB at ss_hot and 2.1 dB below it at ff_cold (`signoff sim` of breakdown on the tree of commit 85ea173, extracted core), so at ff_cold the row now sees less drive than the full drive it held before. The bench takes about 4 to 7 minutes of CPU a corner instead of 1.5.

**Each stage against its own line.** The bench held every stage's highest crest against the lowest of the three lines' breakdowns, which is stricter than the row, whose figure is each device's peak over its breakdown under its own base drive. With the peak levels of the 200 ohm lift the ss_hot search at 1.32 V ends on peak codes 7 and 6, and at the saturating drive (6.7 dB above full drive) the main collectors crest at 2.472 V against 2.428 V under the peak-2 line's drive, 1.018 by the old combination, while the main units' own line gives them 3.391 V (0.729), peak-1 2.372 V against 2.435 V (0.974) and peak-2 2.313 V against 2.428 V (0.953) (the CI run of commit ad2b5eb, extracted core). The bench now takes each stage's collectors against its own line's breakdown, and the driver's against its own, and prints the old combination as ratio_lowest_line, which judges nothing.

**Operating points lost at 1.32 V under KLU.** At ss_hot and 1.32 V the transient operating point after the search failed gmin and source stepping and then the transient fallback ("timestep too small"), with a reset before it or without, though the same codes converged in a fresh run (scratch copies of the ss_hot deck of commit c4ac603). A gmin of 100 pS set just before the staircase let it converge. In a whole run of commit f91b871 (`signoff run -j 6`, extracted core) the search's very first operating point at tt then failed the same way, where it had converged in earlier runs with another stage balun. The bench keeps KLU, which halves its transients, and sets `gmin = 1e-10` for the whole deck (0.1 nA a volt across each junction, against the microamperes of the searches and the breakdown units); the failing tt deck converged with it, and so did the same deck on Sparse 1.3 with the default gmin (scratch copies of the tt deck of that run). The breakdown units also stay at 0 V until the breakdown sweep sets their sources, since at 85 C a unit held at 0.8 V drove its ballast past the model's voltage limit during the search.

**Pivots on the high-pass combiner.** With z34 a high-pass tee, two operating points that had converged were lost: the breakdown bench's staircase after the search at ff_cold and 1.32 V (KLU, gmin stepping, source stepping and the transient fallback failed, and every node ended at NaN) and one trial of the small-signal bench's peak search at ss_hot and 1.32 V (Sparse 1.3, a singular matrix at the driver's internal HBT nodes). In the CI run of commit 7425864 a third, one trial of the drive sweep's main search at tt (KLU), was reached only through the transient fallback, which signoff notes as a node that may float or be unsettled. The DC solution is the same as before, since the combiner's secondary side, where the change lies, carries no DC current, so only the matrix changed. With the solvers' relative pivot threshold at 1e-2 instead of 1e-3 (`pivrel`) all three converge in gmin stepping. In a scratch copy of the ff_cold breakdown deck with the codes of its search (14, 25 and 24) set directly, `rshunt = 1e11` and `gminfactor = 3` converged as well, while `itl1 = 400`, `gmin = 1e-9`, `gminsteps = 50`, `srcsteps = 50`, `noopiter` and `pivtol = 1e-10` did not. The shunt changes the circuit, and the stepping factor only moves the path through gmin stepping, while the pivot threshold makes every factorization more stable, so the three benches take it. The breakdown figure at tt, ss_hot and ss_cold is the same to seven digits with it and the small-signal figures moved only in the fifth digit of the common-mode decay (`signoff sim` of both benches at their corners on the tree of commit 12d3737, with and without it). The drive sweep's figures are the same at the four corners but for the fifth digit of the added efficiency at ff_cold (`signoff sim` of power_sweep on the tree of commit abc68c9, against the CI run of commit 7425864). The breakdown corners took about as long, and the small-signal deck at tt took 134 s of CPU with it against 147 s without (the tt decks of those two runs run again side by side in scratch folders).

## Stage stability

**Power stage only potentially stable.** The `stage_stability` bench judges one power stage alone, as a differential two-port between its stage balun and its combiner primary, with 100 ohm ports and the common mode terminated by the real balun and primary. mu is below 1 at every corner and supply end, in every state, from 1 GHz up to between 14 and 60 GHz by corner and state. The lowest is 0.410 at ff_cold and 1.32 V (4.06 GHz, main quiescent state with the skin loss model), and even the best corner, ss_hot at 1.08 V, reaches only 0.885 (signoff sim at commit ad2d944, schematic). Both ports are nearly lossless at low frequency (at 4 GHz, ff_cold and 1.32 V, |S11| is about 0.993 and |S22| about 0.997), so the small feedback left by the neutralization (S12 near -54 dB there and -35 dB at 26 GHz) is enough. The differential kick dies away with the ports' own terminations, so the stage does not oscillate on its own, but some passive source and load would make it. The amplifier's mu of 1.104 is set by the combiner and does not see this.

The neutralization is already near its best. In scratch runs at tt and 1.32 V, 0.9 and 0.8 times the capacitor area gave 0.62 and 0.31 against 0.58, and 1.3 times (the planted fault) gave -0.12 at 28.7 GHz. Resistive loading restores the margin. An ideal 300 ohm across the bases gave 0.99 at tt and at ff_cold (1.32 V), and with 600 ohm across the collectors as well 1.16 at both, for about 2.5 dB less stage gain at 26 GHz in the 100 ohm fixture. We propose rppd loading at both ports, made frequency-selective where the balun and combiner allow it, with the stage balun's match, the power sweep and the combiner efficiency run again. blocks/stage.sp is unchanged and the row is open.

**Neutralization balance at the crossings.** The crossed corners (`make crossed` at commit b14448f) move the stage's mu much further than the locked corners do, because the HBT's own feedback capacitance and the cap_cmim that cancels it come from separate process corners. With the HBT at wcs against bcs capacitors the stage is under-neutralized, with mu 0.345 at 3.7 GHz in the quiescent state (-20 C, 1.08 V). With the HBT at bcs against wcs capacitors it is over-neutralized, with mu down to -0.092 at 28.2 GHz in the full-drive state with the skin loss model (-20 C, 1.32 V), much like the planted 1.3 times capacitor. The kick still dies away at every point. The resistive loading proposed above has to hold mu above 1 across this spread as well, and the neutralization capacitor would track better if it were matched to the HBT's own capacitance rather than to a separate MIM corner. Not applied.

**Stabilizer outside the core, tried and not adopted.** Since the core is drawn, a damping block beside it was tried in scratch runs: an rppd of 150 ohm across each stage's bases, 1200 ohm across its collectors and a 2.3 fF cap_cmim from each collector to its own base, which takes back part of the neutralization once both ports are damped. It brought the stage's mu to 1.090 to 1.103 at the four corners and both supply ends, and to 1.026 to 1.103 at the crossed corners, and the planted over-neutralization then failed the row (0.909 to 1.002). But the stage lost 3.8 dB of gain at 26 GHz in the 100 ohm fixture (tt, 1.32 V), and one power sweep at tt gave 12.93% collector efficiency at back-off, 14.41 dBm Psat and 2.18 dB of driver compression, with both peaks turning on early (0.252 and 0.404), since the driver had to supply about 4 dB more (`signoff sim` of `stage_stability` and `power_sweep` with that block, schematic). That trades a locked row's margin for a project row, so the block is not in the product. A lighter one (300 and 1500 ohm) cost 2.4 dB but left 0.908 and 0.947 at the crossings. The balance would be better mended in the core, with a neutralization capacitor that tracks the HBT's own feedback capacitance rather than a separate MIM corner, and the row stays open.

## Internal stability

**What the row judges.** mu and the stage's two-port row say whether some passive terminations could make a block oscillate. Whether the amplifier as built oscillates inside itself is judged by pole identification, as PA designers do it. The `internal_stability` bench simulates the whole amplifier (the extracted core inside the schematic of the other blocks) with vcc, vcc_pa and gnd each reaching the board through the bond wire of `benches/board.inc`, and rf_in and rf_out loaded by 50 ohm behind 10 pF. It trims the stages as the small-signal bench does and then holds two states: quiescent with the trimmed codes, and the peaks held on (cal_active high, 140 uA on both ical pins). In each state a 1 A AC current is injected at one pair of bases per sweep, into the p base and out of the n base (differential) or into both (common mode), at the driver and at each of the three stages. That gives 16 driving-point impedances, the differential one as v(p) - v(n) and the common-mode one as (v(p) + v(n))/2, each on 403 log-spaced points from 0.1 to 100 GHz.

**The fit.** `measure/polezero.py` fits each impedance by vector fitting with relaxed non-triviality, weighted by 1/|Z|, and never moves a pole out of the right half-plane. scikit-rf's VectorFitting is not used, because its pole relocation flips every unstable pole into the left half-plane at each iteration and so can never report one. Each impedance is fitted at orders 40 and 48, and both fits must reach 1e-6 rms relative error over the band (they reach 1e-11 to 1e-7 on the amplifier). A pole counts where both fits place it within 1% of its magnitude, its magnitude lies in the band, and it carries at least 1e-5 of the impedance somewhere in the band. The last test is needed because wrdata prints 11 digits, and the fits then place poles near the axis to follow the rounding, with residues about 1e-10 of the impedance. Some of those repeat between the two orders within 1%: a synthetic impedance with only stable poles, written and read back as the bench does, came back with one at a damping of -0.013 at 12.7 GHz before that test was added. The row's figure is the least damping ratio, zeta = -Re(p)/|p|, over the counted poles of all 16 impedances. The bench also prints its frequency and, as indices, its state (0 quiescent, 1 peaks held on), its site (0 driver, 1 main, 2 peak-1, 3 peak-2) and its mode (0 differential, 1 common mode). The row's minimum of 0 is inclusive in signoff, so a damping of exactly 0 would pass.

**Findings.** No pole lies in the right half-plane at any corner, and the same poles appear from every injection site, which shows that the modes are global. The figures below are from `signoff sim signoff/zebda.toml internal_stability --corner C`, extracted core: ss_hot and ss_cold on commit 9073709, ff_cold on commit 8e0b329, and tt on the uncommitted tree that became 8e0b329, all with the same bench and measurement files. The CPU times are each run's own, with one other simulation beside it.

| corner | zeta_min | where | state, injection | poles counted | CPU time |
|---|---|---|---|---|---|
| tt | 0.0586 | 82.45 GHz | quiescent, common mode at the peak-2 bases | 181 | 98 s |
| ss_hot | 0.0784 | 44.79 GHz | quiescent, differential at the peak-2 bases | 179 | 129 s |
| ss_cold | 0.0693 | 79.06 GHz | quiescent, differential at the main stage's bases | 187 | 121 s |
| ff_cold | 0.0308 | 76.04 GHz | peaks held on, differential at the peak-1 bases | 183 | 80 s |

At tt the least damped pole, near 82.5 GHz, is seen at a damping of 0.0586 to 0.0589 from the common-mode injection at every site in both states. The least damped differential poles lie near 45 GHz (0.076 to 0.078) and at 76 to 82 GHz (0.059), and the one nearest the carrier, at 29.8 GHz, has a damping of 0.097. At ff_cold the pole near the top of the band has moved to 83.1 GHz (quiescent) and 76.0 GHz (peaks held on) and its damping has halved to 0.031, again from nearly every site. At ss_hot the least damped is the differential pole near 44.8 GHz, seen from the driver and both peaks at 0.078 to 0.080.

**Planted over-neutralization.** With both neutralization capacitors at 1.3 times (the planted fault, on a patched copy of the tree of commit 8e0b329 with its core GDS rebuilt, same command), the differential pole near 30 GHz loses most of its damping, from 0.097 to 0.029 at tt, and is seen from every site in both states. It stays in the left half-plane at every corner, so the row still holds:

| corner | zeta_min under the fault | where | state, injection |
|---|---|---|---|
| tt | 0.0291 | 29.82 GHz | peaks held on, differential at the main stage's bases |
| ss_hot | 0.0451 | 29.01 GHz | peaks held on, differential at the peak-2 bases |
| ss_cold | 0.0257 | 29.40 GHz | peaks held on, differential at the main stage's bases |
| ff_cold | 0.0180 | 30.65 GHz | peaks held on, differential at the peak-2 bases |

In the amplifier each stage sees the balun, splitter and combiner rather than the worst passive terminations that the stage's mu row assumes, and those keep the pole damped. The fault entry `over_neutralization_internal` therefore cannot fail its row, and it is a listed miss in `signoff/pending`. Note that at ss_hot the patched run's searches ended at codes 33, 40 and 31 against 30, 32 and 31 without the patch, although the capacitors carry no DC; this was not looked into.

**Transient cross-check.** `make internal-kick` runs `benches/internal_kick.sp` once at tt outside CI, through `corners/internal_kick.toml`: the whole amplifier as in the row's bench, peaks held on, a 0.3 mA, 10 ps current pulse into the main stage's p base alone at 0.5 ns, Gear with its step capped at 1 ps, for 5 ns. For each collector pair it prints the decay ratio, the peak-to-peak swing over the last 0.5 ns over that in the 0.5 ns after the kick, of the differential and the common-mode voltage. At tt every differential voltage fell to below 1e-9 of its first swing over the run (the main pair swung 77 mV peak-to-peak in the first window), and every common-mode voltage to 0.0011 of it or less (driver 0.0011, main 0.0002, peaks 0.0009), in 103 s of CPU time (`make internal-kick` on commit e5d339c, extracted core). Gear's numerical damping at a 1 ps step is not small near 80 GHz, about 12 steps a period, so the kick confirms that the ringing dies away but does not measure the damping of the fastest poles.

**Mu on a log grid.** The locked stability row's bench now takes every S-parameter sweep on 201 log-spaced points from 1 to 60 GHz (`sp dec 113 1G 60G`) in place of 60 linear ones, and its post step fails on fewer than 200. mu_min is 1.0834 at 1 GHz in state 5 (trimmed, skin loss model) at tt and at both supply ends, the same as on the 60 linear points, because mu is lowest at the band's lower edge (`signoff sim signoff/zebda.toml small_signal --corner tt` on commit 8e0b329, and on the same tree with the deck of commit 7b245cc, extracted core). The gain at 26 GHz is now interpolated between log points and reads 27.912 dB against 27.922 dB. The three runs took 223 s of CPU time against 276 s before, each with one other simulation beside it, so the extra AC points cost less than the spread from the machine's load.

**Loop variable shared with an include.** The first run of the bench wrote only the peak-2 files: `benches/apply_codes.inc` loops over a variable named `stage`, and the bench's own loop over the injection sites used the same name, so every sweep injected at peak-2. The site loop now uses its own name.

## Core layout

**Wire loads refused by LVS.** signoff's LVS refuses a schematic that holds a cparasitic, since it can't be drawn (a test cell of one unit, one rppd and one cparasitic). The stage's six estimated loads moved unchanged into `blocks/stage_wires.sp`, which hangs beside every schematic stage instance, so the drawn core matches `blocks/core.sp` device for device.

**Replica track between the collectors.** The first drawing ran the replica track between the outp and outn tracks over the whole stage, with the replica units spread through the rows. Each collector then extracted at 21.1 fF, 5.7 fF of it to the replica and 3.5 fF to the other collector, about 24 fF in the differential mode against the 15 fF assumed (`signoff extract`, first drawing). The replica units now take the four outer sites of each row end, their track pieces are joined by a Metal4 ring over the emitter bands, and the collector stubs of the two rows sit 1.5 um apart. Each collector now extracts at 17.2 fF (20.2 fF in the differential mode).

**Base feeds coupled to each other.** With the inp and inn tracks side by side over the whole stage, they coupled by 24.4 fF. The line track now runs between them, and the two feeds span only the stage units, joined in Metal5 where the replica groups begin. The coupling between them fell to 4.1 fF, and most of what remains is to the line, which is an RF ground at the balun's centre tap.

**Base wiring far above its estimate.** Once the amplifier benches simulated the extracted core (commit 403cb0b), each stage's base feed extracted at 47 fF: 21.5 fF to ground, 12.4 fF to the line and 4.1 fF to the other base. `blocks/stage_wires.sp` had carried only 10 fF to ground, although the floor plan had already reckoned 20 fF plus the line beside it. The stage balun, fitted without that load, then matched the stage near saturation at only -10.7 dB (a scratch AC of the balun into the stage's 25 - j80 ohm with the extra 16.6 fF across it, against -29.9 dB before). At tt the peaks turned on late, at 0.376 and 0.617 of the saturating drive against 0.311 and 0.489 on the schematic, with Psat 14.58 dBm (`signoff sim` of power_sweep at tt on 403cb0b, extracted core). The balun was fitted again for the extracted load (primary 124 pH and 60 fF, secondary 408 pH, -56 dB at 26 GHz in the same scratch AC), which gave 0.344 and 0.535, Psat 14.76 dBm and a small-signal gain of 28.57 dB at tt (`signoff sim` of power_sweep and small_signal at tt on the tree of the next commit, extracted core). `blocks/stage_wires.sp` now holds the extracted port-net capacitances, for the block benches that still use the schematic stage.

**Stage bench and its fault on the drawn core.** The stage bench now takes the main stage of the core, with both peak stages off, so that it simulates the extracted core like the amplifier benches. At tt its mu_min is 0.572 at 1.08 V and 0.446 at 1.32 V (4.5 and 5.0 GHz, main quiescent state with the skin loss model). The planted over-neutralization patched only `blocks/stage.sp`, which the extracted core no longer reads, so the patch now enlarges both capacitors in `layout/core.tcl` as well, and the fault rebuilds the GDS. Under it mu_min fell to -0.166 at 29.9 GHz (tt, 1.32 V; `signoff sim` of stage_stability on a patched copy of the same tree, extracted core).

**Power wiring that no simulation saw.** The emitters of a row shared one Metal2 band grounded at its ends, each collector was a 0.5 um Metal3 track fed from one end, and the gnd label sat at one point of a 0.8 um Metal1 tie. By hand that gave about 1.9 mV more emitter drop on the stage units than on the replica units, 5.5 ohm of spread collector resistance and 29 ohm from peak-2's spines to the label, none of which the capacitance-only extraction shows. Every unit now has its own Metal2 to Metal5 ground pad and a Metal5 strap to a ground bus along each long edge, the whole bus being the gnd port, and the collectors run on 2 um TopMetal1 and TopMetal2 bands fed from the middle. The decoupling capacitors moved between the stages to free both long edges. The reckoning is in `doc/core_layout.md`, "Power paths".

**Thick-metal collectors and the tuning margin.** The first bands lay over the collector stacks, so the stack of each unit whose band is across the channel sat under the other collector, and the collectors coupled by 11.4 fF with 27 fF each to ground. Moving the bands out over the emitter bands and making each collector TopMetal1 in one half and TopMetal2 in the other brought the coupling to 8.6 fF. Each unit's stack, Metal5, TopVia1 and TopMetal1 pad still add about 1.8 fF, so the stage reads 12.4 fF (main) and 12.8 fF (peak) more than with the thin-metal tracks (scratch AC of the extracted core at tt). With the 0.62 nH primaries, main and peak-1 keep 11.0 and 8.8 fF of their own tuning, short of 20 fF. Smaller stacks saved little, since the fringe of every level's edges dominates, and cost collector resistance.

**Metal5 over a MIM in the parent cell.** The first ground buses painted Metal5 over the decoupling capacitors, and LVS found the capacitors' bottom plates on nets of their own: Metal5 drawn over the MIM in the parent cuts the plate off the device. The buses now reach only the plate's rim outside the MIM, through a row of Via4 cuts.

**Ground straps beside the feed tracks.** The first straps ran Metal3 down to 0.25 um from the inner feed track and Metal4 over all three tracks, and each base feed extracted at 57 fF to ground against 21.5 fF before. Metal3 and Metal4 now stay in the pad under the emitter and only Metal5 crosses the tracks. Each base feed still carries about 11 fF more to ground than before (32.6 fF).

## Output network

**No tuning margin on the primaries.** The 0.85 nH main and peak-1 primaries needed 44.1 fF at 26 GHz, and the 41 fF taken for the stage left 3.1 fF of tuning capacitance. The stage's own share was then read from the extracted core, 36.5 fF on the main stage and 38.8 fF on a peak stage at tt (doc/core_layout.md, "Primary tuning"). Main and peak-1 primaries are now 0.62 nH, which leaves 23.9 fF and 21.6 fF of tuning capacitance, and peak-2's 0.5 nH leaves 36.1 fF.

**Primaries at 0.5 nH for the top-metal collectors.** With the collectors on top-metal bands the stages read 49.4 fF (main) and 51.6 fF (peak) across their primaries at tt, and the 0.62 nH main and peak-1 primaries kept only 11.0 and 8.8 fF of their own tuning. All three primaries are now 0.5 nH, which keeps 25.5 fF (main) and 23.3 fF (peaks). At tt the amplifier gives 15.01 dBm of Psat and 17.75% at back-off with this combiner (`signoff sim` of power_sweep at tt on the tree of commit 85ea173, before the stage balun below was fitted again, extracted core).

**Stage balun fitted again for the strapped core.** The ground straps added about 11 fF to ground on each base feed (32.6 fF against 21.5 fF), 24.5 fF differential beyond the first estimate against 16.6 fF. In the balun's scratch model (its windings, couplings and losses into the stage's 25 - j80 ohm with the wiring across it, which gives -55 dB for the earlier fit on the earlier load) the earlier values matched only at -16.6 dB, and the peaks turned on late: at ss_cold 0.386 and 0.603 of the saturating drive (`signoff sim` of power_sweep at ss_cold on the tree of commit 85ea173, extracted core). Fitted again (primary 116 pH and 60 fF, secondary 374 pH, -52 dB in the same model), the peaks turn on at 0.336 and 0.488 at tt, 0.313 and 0.479 at ss_hot, 0.371 and 0.553 at ss_cold and 0.341 and 0.479 at ff_cold, with Psat 15.12, 13.48, 13.67 and 14.58 dBm and 17.6, 14.9, 16.1 and 18.2% at back-off (`signoff sim` of power_sweep at each corner on the tree of commit 0633921, extracted core). Peak-1 still misses its row at ss_cold, by 0.001.

**A high-pass line in the combiner.** The combiner is specified as a mix of low-pass and high-pass quarter-wave equivalents, and all three of its lines had been low-pass. At the carrier a high-pass line is a low-pass line followed by a polarity reversal (its ABCD matrix is the low-pass one times minus one), so z34, from the peak-2 node to the output, is now a high-pass tee of two series capacitors (Q 25) and a shunt inductor (Q 15), and the peak-1 and peak-2 secondaries are wound the other way. The network at 26 GHz, the splitter's phases, the primaries, the stage balun and the peak calibration levels therefore stay as they were. z14 and z23 stay low-pass tees, because their first inductors take up the baluns' leakage (about 41 ohm at 26 GHz). As high-pass tees their first capacitors would have to cancel that leakage as well, at 135 and 100 ohm of reactance. The arrangement also follows the reference's finding that low-pass and high-pass lines mixed in the peak paths, with low-pass lines next to the devices, hold the figures best over frequency (Kumaran et al., "A 26GHz Balun-First Three-Way Doherty PA in 40nm CMOS", Section II). In a scratch AC model of the combiner alone (ideal current sources at the primaries with the stage capacitances, 26 GHz, peak phases set for the most output) it passes 63.2% at full power and 46.6% with the main stage alone, against 63.1% and 46.3% all low-pass. z34 as a high-pass pi gave 62.9% and 46.2%, z23 as a high-pass tee 61.7% and 46.3%, z14 62.2% and 45.8%, and z14 with z23 61.0% and 45.8%. On the extracted core every row holds at every corner, each within about 0.1 dB, 0.1 points or 0.004 of its earlier figure, and breakdown improves by 0.001 to 0.004 (the CI run of commit 7425864 in a clean clone, README table). The amplifier's lowest mu between its 50 ohm ports rises from 1.079 at 1 GHz to 1.151 near 10 GHz at every corner and supply end. The least damping of its poles falls from 0.073 to 0.070 at ss_hot and from 0.072 to 0.071 at ss_cold (a differential pole near 43 GHz) and stays at 0.066 and 0.033 at tt and ff_cold. The stage's two-port mu is the same to three digits, since its bench drives the combiner primary in common mode only. This was the second attempt at the mix, after the earlier combiner above.

**Collector crest over breakdown at ff_cold.** At ff_cold, 1.32 V, full drive and code 63 the stages bottom out at about 0.15 V, and the collector crest is the fundamental plus harmonics: on peak-1, 1.13 V of fundamental, 0.44 V of third and 0.31 V of second harmonic, 2.95 V in all. Peak-1 swings highest, since the combiner gives its voltage as z23 (2 I_main - I_peak2), and at code 63 the main stage is over-biased while peak-2 is short of current. The supply ring adds almost nothing (vcc_pa peaks at 1.35 V). Attempts, in scratch copies of the breakdown deck at ff_cold with only the combiner changed (extracted core): 0.62 nH primaries alone took the crest to 2.766 V (third harmonic 0.30 V, second 0.20 V), all primaries at 0.5 nH to 2.748 V, and a series third-harmonic trap across the main and peak-1 primaries to about 2.70 V (not run through the bench). A load line of 92 ohm instead of 115 ohm, with the 0.62 nH primaries, takes the stages out of hard saturation and met the row at 0.995 (`signoff sim` of breakdown at ff_cold on commit e544526, before the stage balun was refitted, extracted core). The margin was small, and with the stage balun refitted for the base wiring, which delivers more drive to the bases, the row misses again at 1.015: peak-1 crests at 2.742 V against 2.700 V on its line (`signoff sim` of breakdown at ff_cold on commit 76a713a, extracted core). The row stays open.

**Turn-on late on the extracted core.** On commit 403cb0b both turn-on rows missed at every corner on the extracted core (peak-1 0.371 to 0.425, peak-2 0.617 to 0.686 of the saturating drive). The stage balun refit brought tt back to 0.344 and 0.535 (above), and the 92 ohm load line, which raises the saturating drive, took both peaks down by another 10 to 13%. With the peak-1 level raised from 36 to 39 uA to centre it, the peaks turn on at 0.313 and 0.465 at tt, 0.319 and 0.514 at ss_hot, 0.356 and 0.541 at ss_cold and 0.327 and 0.489 at ff_cold (`signoff sim` of power_sweep at the four corners on the merge of both changes with the 39 uA level, extracted core). peak-2 keeps its 49 uA, which already centres it.

## Integration of the carrier

**Gear damped the carrier in the drive sweep.** The drive sweep ran Gear at a 2 ps cap, 19 points a carrier period, and Gear's numerical damping acts like extra loss in every matching network. At tt it read the small-signal gain 1.7 dB low (26.39 dB against 28.05 dB), the saturating drive 1.8 dB high and efficiency at back-off 0.7 points low, and it put both peaks' turn-on early (0.316 and 0.469 against 0.341 and 0.523). Gear at a 0.5 ps cap and trapezoidal integration at 1 ps agree within 0.02 dB and 0.02 points, so the sweep now runs Gear at a 1 ps cap, within 0.15 dB of that gain, 0.05 dB of Psat, 0.15 points of efficiency and 0.004 of the turn-on ratios, at 1.3 times the time of 2 ps (scratch runs of the tt deck of the CI run of commit 3535ca6, extracted core). The small-signal gain row is an AC analysis and was never affected.

**Trapezoidal integration tried.** Trapezoidal integration at 2 ps took 29% off the sweep at tt, within 0.05 dB of Psat, but stopped on a vanishing time step in the driver at ff_cold, with xmu at 0.5, 0.45 and 0.3 alike, and in the breakdown bench at ff_cold and 1.32 V. The top bench ran under it at all four corners and moved its output power by 0.002 to 0.08 dB (most at ss_hot, 11.59 against 11.51 dBm), so Gear's damping costs the function rows under 0.1 dB there. The top bench stays on Gear, because its planted comparator fault was not run under trapezoidal integration, which had failed wherever the stages were driven hardest.

**Breakdown crest read low.** With the steps that truncation error alone allowed, Gear read the swing ratio at ff_cold and 1.32 V as 1.016 (peak-1 crest 2.742 V). At a 1 ps or a 0.5 ps cap it is 1.021 (scratch runs of the ff_cold deck of the CI run of commit 3535ca6). The bench now caps its step at 1 ps, in about the same time.

**Turn-on late at the slow corners on the corrected sweep.** With the damping gone, the peaks turn on later: at the 39 and 49 uA calibration levels, peak-1 at 0.341, 0.351 and 0.399 of the saturating drive at tt, ss_hot and ss_cold, and peak-2 at 0.528, 0.575 and 0.619 (`signoff sim` of power_sweep at the four corners on the tree of commit 3535ca6 with `.option method=trap` added; ff_cold stopped on a vanishing time step). ss_cold sits about 0.04 (peak-1) and 0.06 (peak-2) above the other corners, against windows of 0.07 and 0.11. At 35 and 42 uA the peaks turn on at 0.327, 0.313, 0.375 and 0.333 and at 0.497, 0.527, 0.582 and 0.500 (tt, ss_hot, ss_cold, ff_cold); at 32 and 37 uA at 0.313, 0.291 and 0.361 and at 0.478, 0.468 and 0.543 (tt, ss_hot, ss_cold). Both from `signoff sim` of power_sweep with `--at ical_p1=... --at ical_p2=...` with the drive sweep at 1 ps as in commit a448b54 (the runs at 34 uA and below with the iteration option of commit f2d51df, which moved no figure), extracted core. At 34 and 38 uA peak-1 turns on at 0.327, 0.313 and 0.375 (tt, ss_hot, ss_cold), and at 33 and 37 uA at 0.313, 0.291 and 0.375. Peak-1 moves in steps of about 0.014, one code: ss_cold stays on code 19 from 33 to 35 uA, while ss_hot steps from code 32 to 33 between 34 and 33 uA, so no single level holds both in the 0.30 to 0.37 row. The levels are now 34 and 37 uA. In the CI run of commit a448b54 peak-1 turns on at 0.327, 0.313, 0.375 and 0.334 and peak-2 at 0.476, 0.466, 0.539 and 0.466 (tt, ss_hot, ss_cold, ff_cold), so peak-2 holds its row and peak-1 misses at ss_cold by 0.005 (`zebda:spec:peak1_turnon` in signoff/pending). Bringing ss_cold in line needs a held level that follows the stages' turn-on over temperature, not another level.

## Run time

**Sparse matrix solver.** With Sparse 1.3, ngspice spent about half of the top bench's time factoring. KLU gave the same time points and every printed figure of the top bench to its last digit at tt, in a third of the CPU time. The power sweep took a quarter less (Psat moved 0.001 dB, efficiency at back-off 0.003 points, tt), the breakdown bench half (swing ratio moved by 1e-4, tt), and the stage bench on the extracted core a third (mu_min the same to five digits, tt). Each bench names its comparison beside its `.option klu`.

**Time-step caps tighter than needed.** Several transients were capped at their print step, far below what the figure needs: the small-signal kicks now run at 10 ps (decay ratios within 1% of 5 ps), the mismatch bench's idle current at 1 ns (5e-7 of itself against 0.1 ns), the comparator bench at 0.25 ns (decision 0.01 ns, offset 0.001 LSB) and the bias bench's settling at 0.1 ns (time constant 0.05 ps). The top bench's full drive lasts 2.5 ns instead of 3.5 ns, and its output power, read over the last 0.5 ns, moved by 0.008 dB at tt and 0.007 dB at ss_cold. These comparisons are scratch runs of each bench before and after, on the tree of commit 403cb0b.

**Power sweep cut one step too short.** The sweep was first ended at 7.6 dB above full drive, since gain had fallen 3 dB below small signal before that step at every corner on commit 403cb0b. On the extracted core with the 92 ohm load line, ss_hot saturates about 8 dB above full drive (pin_sat -3.6 dBm against -11.7 dBm at full drive), so Psat would not have been found there. The step at 10 dB is back.

**Stage bench six times slower on the extracted core.** Taking the main stage of the extracted core, with its two peak stages and 1392 wiring capacitors, the stage bench took 15.9 minutes over its 8 points instead of 2.7 (the CI run of commit 44007ec), and as much again under its planted fault. It now runs on KLU.

**KLU not taken for the small-signal and mismatch benches.** Under KLU the small-signal bench lost its operating point at ss_hot and 1.32 V ("Transient op failed, timestep too small"), while 1.08 V gave the same figures to the last digit in about two thirds of the time (`signoff sim` of small_signal at ss_hot on the tree of commit 2459057 with `.option klu` added, extracted core). The mismatch bench gave the same codes and currents on its first four samples, but saved only a few seconds a sample and was not run over all 40. Both stay on Sparse 1.3.

**Operating points always through gmin stepping.** Every trial point of the searches fails its direct Newton iteration and costs about 450 to 700 iterations in gmin stepping, and about 30% of a whole run is operating points. No option brought a trial point below about 580 iterations (noopiter, gminfactor 3 to 100, itl1 and itl2, gshunt, bypass, reltol 1e-3, source stepping), fixed gmin steps fell into source stepping, and under KLU gmin stepping took about twice the iterations. Running the three searches in the same operating points moved the main code at tt and 1.08 V from 26 to 27, and one DC sweep over all 64 codes converged worse than separate points. The cause is the kit's HBT model: one npn13G2 fed 10 uA of base current at 85 C takes 267 iterations to its operating point and 103 more for a 10 uV step of its collector supply, against 13 and 2 with its self-heating switched off (`selft=0`, a scratch deck). The HBTs keep their self-heating, since the stages' temperature rise is part of what the rows judge. `noopiter`, which skips the direct attempt, cut the six points of the main search at tt from 3009 to 2552 iterations with the same codes, and kept every code and current of the 40 mismatch samples. In the CI run of commit 1198ebf it was set in the small-signal, drive-sweep and mismatch benches, and under the planted DAC fault one mismatch sample lost its operating point in gmin stepping, which it had found after the failed direct attempt, so `noopiter` was taken out again. The small-signal bench took 40.2 run-minutes in that run and 35.7 in the next without `noopiter` (commit a448b54), against 27.7 in the CI run of commit 3535ca6 (stopped during its faults): runs side by side with the longer drive sweep slow each other down, and that spread hides what `noopiter` saved.

**Drive steps not settled near saturation.** Over the last 0.1 ns of the steps near Psat (steps 8 to 11 at tt, extracted core, commit 403cb0b) the peak-1 lift still rises 4 to 12 mV, the collectors' DC power 0.5 to 1.1% and the output power 0.04 to 0.1 dB. The 0.3% of the recorded run under "Efficiency measurement" was taken at one level 6.8 dB below full drive on the schematic and does not hold there, so Psat, efficiency at back-off and the turn-on ratios carry about that much step-length error. Not mended; a longer step near saturation would cost run time that the budget does not have.

**Top bench enable time.** Enabling the calibration at 250 ns instead of 400 ns moved cal_cycles to 58.014 and the quiescent power to 29.443 mW (tt), so the enable time stays.

**Rectifier figures and reltol.** The rectifier bench's amplitudes and lifts moved by 4 to 10% between reltol 1e-4 and 1e-3, so their truncation error at 1e-4 is not known. It stays at 1e-4.

**Guards on a slower machine.** The CI run of commit a76a495 on the CI service's machine took 54.3 minutes and ended in SIGNOFF FAIL on its spec check, where the clean-clone runs here of that commit and of the two before it passed 29 of 31 items, the two others being listed misses. The output kept of that run begins after the spec check, so the failing item was not seen. Its faults check took 1036 s against 495 s in the clean-clone run of the same commit on the 8-core machine here, 2.1 times, and its faults failed as here, the DAC bit-order run losing the same sample's operating point, which suggests that its simulations compute what they compute here and that the difference is speed. A time-out is a failure in signoff, and the breakdown bench had a wall-clock guard of 15 minutes a run: its ff_cold and ss_cold runs took 9.3 and 7.5 minutes here, which at 2.1 times is 19.4 and 15.7 minutes, so a breakdown time-out is the likeliest cause; it was not reproduced here. The guard dates from before the bench ran its own trim and drive staircase. At that ratio only two other runs come above half their guard: the flow (4.2 minutes here, 8.9 at 2.1 times, against 12) and the drive sweep at ff_cold (10.9 and 22.9 against 45). The breakdown guard is now 45 minutes, as for the drive sweep, the top bench and the small-signal bench, and the flow's is 30, so every guard is at least four times the bench's longest run in that run here (3.8 times for the drive sweep at ff_cold, 11.8 minutes, in the CI run of commit 39d7fae). The guards judge no figure, and no deck changed.
