Design review
=============

The plan was read before design work against the specification alone.
Concrete cases were worked through it by hand, and each fault found was
written down with a failing case (cases 1 to 8). A second review read the
first cut as built, its netlists, benches and the figures of a whole CI run,
and found cases 9 to 16. Cases 17 to 19 were found while the first cut was
brought up, cases 20 and 21 when the amplifier first ran on the drawn
core, and case 22 while the run time was cut. A third review read the
drawn-core release, its layout script and measurement code, with the kit's
extraction rules, and found cases 23 to 27. Cases 28 (a start-up after a
fast supply ramp) and 29 (the combiner's sections against the
specification) came later. The table keeps each case, how
severe it is, what was done, and which testbench or run in this project
covers it. A row that names a pending item is not covered yet, and stays in
``signoff/pending`` until it is. Figures of the amplifier simulate the
extracted core unless they say otherwise. Those of cases 1 to 22 come from
the CI run of commit a448b54 in a clean clone, those of cases 23 to 27 from
the runs that their rows name.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Driver starved. A class A driver at 12 mA and 1.08 V saturates near
       4.4 mW while the stages need about 5.6 mW after the splitter, so the
       driver sets Psat. Class A at 22 mA breaks the 36 mW quiescent row.
     - high
     - Class AB driver, at most 8 mA idle, at least 9.5 dBm saturated at
       1.08 V into the real splitter.
     - ``power_sweep`` prints ``drv_compression_db`` at the Psat drive at
       every corner (project row ``driver_compression``); ``driver`` bench at
       the crossed corners (doc/crossed_corners.md).
   * - 2
     - Breakdown under shared base drive. All units of a side share one bias
       source, so avalanche current through the bases lowers the breakdown
       of a whole side to near its 2.4 V peak swing at 1.32 V. A one-unit
       sweep reports about 3.5 V and passes falsely.
     - high
     - Bias line driven from at most 40 ohm, small DC base resistance,
       breakdown under base drive found from the Thevenin equivalent of the
       shared base network (case 13).
     - ``breakdown`` bench, ``swing_ratio`` at every corner, at the
       saturating drive since case 25.
   * - 3
     - Calibration window too short. With a two-flop synchroniser sampling at
       edge 2 the analog path had 40 ns against about 46 ns needed, and the
       first trial fell on the edge that switched the comparators on.
     - high
     - Four cycles a bit, first synchroniser flop on the fourth edge of a
       bit, SAR register as second flop, four idle cycles after
       ``cal_active``: 54 cycles, 58 with the check window of case 18.
     - ``top`` bench at every corner (codes against the replica check of
       case 18); ``rtl`` bench checks the idle gap and the bit timing.
   * - 4
     - Peak trim out of reach. A fixed calibration voltage set at 27 C sits
       55 mV off the rectifier junction at -20 C and 85 C, so the peak
       searches end at 0 or 63 and peak-1 turns on 3 dB early or late. An
       NMOS hold switch never closes at ss_cold.
     - high
     - Calibration level applied as a current (``ical``), PMOS hold switches,
       ``cal_error`` when a search ends at 0 or 63; the linear lever of
       case 9.
     - ``power_sweep`` rows ``peak1_code``, ``peak2_code``,
       ``peak1_turnon`` and ``peak2_turnon`` at every corner; ``top``
       withholds output power when ``cal_error`` is high.
   * - 5
     - Systematic trim error. A PMOS mirror held the replica collector near
       0.66 V, so the replica ran cooler and read 3.6% low, and only about
       35 of 40 runs passed.
     - high
     - Replica collector within 100 mV of VCC through a sense rppd, NMOS
       comparator against ``iref_main`` through a ratioed rppd, replica base
       resistors scaled by K/R.
     - ``trim_mismatch`` prints the signed error beside the yield
       (39 of 40 within 8%, mean error -0.42%); ``core_ratio`` holds the replica-to-stage ratio of the
       drawn core within 1% (``signoff/core.toml``).
   * - 6
     - CPU time three times the plan: about 270 CPU minutes for a whole run.
     - high
     - MOS DAC cells grouped with m, HBT units separate, trims by
       operating-point loops outside the top bench, one transient for the
       drive sweep; see case 14.
     - The README's bench-time table.
   * - 7
     - Stability never seen with the peaks on, and a fixed series loss gives
       inductor Q near 1.7 at 3 GHz, which overstates low-frequency damping.
     - medium
     - mu in three held states, and with a second inductor loss model (DC
       plus skin effect, Q 15 at 26 GHz).
     - ``small_signal`` bench: trimmed, codes at 0 and 63, peaks held on at
       two levels, and the trimmed and held-on states again with the skin
       loss model, at both supply ends and every corner; it prints where
       the lowest mu lies (``mu_min_ghz``, ``mu_min_state``).
   * - 8
     - Envelope filtered by the calibration line. Through a 5 ns bias line a
       200 MHz envelope component is 16 dB down and 81 degrees late.
     - medium
     - The rectifier reaches the peak line through the lift node of the bias
       loop, apart from the slow DAC side.
     - ``bias`` bench (lift-to-line bandwidth, row ``bias_lift_bandwidth``)
       and ``rectifier`` bench (row ``rectifier_envelope_bandwidth``) at
       every corner. The two-tone run of a peak stage is pending
       (``two-tone``).
   * - 9
     - Peak trim out of range over temperature, and never run with mismatch.
       The peak DAC moved its line by about 29 mV over all 64 codes and the
       held level was fixed in volts, so at ss_cold both searches ended at
       code 0, and at ss_hot and ff_cold at 59 and 4.
     - high
     - The peak DAC pushes its current into the lift resistor of the new
       diode rectifier, a linear lever of about 1.2 mV a code (about
       plus or minus 38 mV), against a fixed-current reference
       (``bias_peak``). The rectifying diodes themselves carry ``ical``
       while held, so the held level does not move with Vt. Codes land at 33 and 32 at tt, 32 and 31 at ss_hot, 19 and 18 at ss_cold and 27 and 26 at ff_cold, and the peaks turn on at 0.313 to 0.375 and 0.466 to 0.539 of the saturating drive; peak-1 misses its row at ss_cold (case 22).
     - ``power_sweep`` rows ``peak1_code`` and ``peak2_code`` (4 to 59) at
       every corner; ``make peak-mismatch`` runs both searches over 40
       seeds at ss_cold and ss_hot; its 80 searches end at codes 12 to 38, none at an end (doc/peak_mismatch.md).
   * - 10
     - Stability row set by the combiner, not the transistors. mu between the
       50 ohm ports is about 1/abs(S22), 1.104 in every state and corner,
       and a stage that oscillates inside the chip still gives finite
       S-parameters.
     - high
     - Each stage is judged alone as a differential two-port between its
       stage balun and its combiner primary, the main stage of the extracted
       core. It is only potentially stable (mu 0.27 to 0.77), and a damping
       block beside the core on the schematic
       that fixed it cost 3.8 dB of stage gain and most of the efficiency
       margin, so it was not adopted (doc/design_notes.md).
     - ``stage_stability`` bench and its project row, unmet; pending
       ``zebda:spec:stage_stability``. The planted over-neutralization
       (both capacitors 1.3 times) is a listed miss while the clean stage
       fails the row.
   * - 11
     - Efficiency from a supply current taken outside the bond wire, in
       0.7 ns steps, while the bond wire rings near 1 GHz for longer than a
       step.
     - medium
     - The collectors' DC current is read in the combiner primaries' half
       windings, and the steps are 0.9 ns long. A level held 3 ns gives the
       same DC power as the step within 0.3% (bond wire: 7%).
     - ``power_sweep`` at every corner; the recorded run is in
       doc/design_notes.md (Efficiency measurement).
   * - 12
     - Block bench measures another circuit: the rectifier bench ran the
       rectifier and the bias block with other values than the top level.
     - high
     - Every instance value lives in ``blocks/values.inc``, which
       ``zebda.sp`` and every block bench include.
     - ``rectifier``, ``bias``, ``idac6``, ``comparator``, ``peak_trim``
       and ``trim_mismatch`` benches, run at every corner.
   * - 13
     - Breakdown row never measured: the whole-stage supply sweep did not
       finish, and open-base breakdown is exceeded, so the base network
       decides.
     - high
     - One unit swept from the Thevenin equivalent of its shared base network
       at code 63 and the full-drive lift, to where its current doubles from
       its value at 1.2 V; the driver likewise. A tenfold line resistance
       lowers every breakdown found.
     - ``breakdown`` bench, ``swing_ratio`` at every corner. At full drive
       it missed at ff_cold (1.022, the CI run of commit a448b54); judged at
       the saturating drive on the redrawn core it is met at every corner
       (case 25).
   * - 14
     - CPU time: a whole run of about 245 CPU-minutes, 56 minutes on 8
       cores.
     - high
     - The searches run both peaks side by side and take the logic level from
       a parameter; the top bench's time step is capped at 1 ns instead of
       200 ps; the long transients and the stage bench run on KLU, and the
       top bench's full drive is 2.5 ns long. Skipping the failed direct
       attempt at each operating point (``noopiter``) and trapezoidal
       integration were tried and not kept. Met on the redrawn core in the
       CI runs of commits ad2b5eb, 91fd4dc and bfb460e (99 to 119 user
       CPU-minutes, 20 to 23 minutes); missed in the four runs since (186
       to 217, 34.5 to 41.0 minutes), where untouched benches took 1.5 to
       2 times their time (``cpu-budget`` in ``signoff/pending``).
     - The README's bench-time paragraph.
   * - 15
     - Two blocks differ from the specification's list: the comparator and
       the rectifier.
     - medium
     - The rectifier is now the specified diode-connected HBT pair with an
       rppd and cap_cmim filter. The comparator keeps four gain stages,
       because two stages cannot give the gain or the 0.25 LSB offset with
       its inputs 90 mV under VCC; it now meets both budgets (0.231 LSB
       sigma, 9.7 to 11.7 ns), and with more headroom in its input pair
       it decides within 15 ns at every crossed corner as well.
     - ``comparator`` and ``comparator_offset`` benches and rows; the
       deviation is listed in the README and as ``comparator-topology`` in
       ``signoff/pending``.
   * - 16
     - Layout will upset two balances: the combiner primaries keep only
       about 3 fF of tuning capacitance, and the neutralization ratio moves
       4.6% for each fF of extracted coupling. The sense strings hold about
       2,000 rppd units.
     - medium
     - Floor plan first (doc/core_layout.md), mirrored crossings, replica
       units at the row ends; the sense strings are down to 56 units. The
       combiner's primaries are 0.62 nH and keep at least 21.6 fF of their
       own tuning beside the stage capacitance read from the extracted
       core.
     - ``signoff/core.toml``: DRC, LVS, extraction and ``replica_ratio`` on
       the extracted core; every amplifier bench of ``signoff/zebda.toml``
       simulates the extracted core.
   * - 17
     - The rectifier could not lift a peak line that the bias block holds at
       40 ohm.
     - high
     - The bias block drives each line from a flipped-follower loop around its
       reference HBTs, and the lift enters at their emitters.
     - ``bias`` bench rows at every corner; ``power_sweep`` turn-on drives.
   * - 18
     - No figure noticed a calibration that ends on wrong codes.
     - high
     - The logic keeps the final codes applied for one more bit time with
       ``cal_active`` high, and the top bench withholds ``pout_dbm`` if any
       replica is more than 2 codes from its reference or ``cal_error`` is
       high.
     - ``top`` bench at every corner; the planted fault
       ``comparator_inputs_swapped_at_top``.
   * - 19
     - The common-mode kick belonged to no bench.
     - medium
     - A supply and bias kick in ``small_signal`` at both supply ends, peaks off
       and on; ``mu_min`` is withheld if a common-mode response does not die
       away.
     - ``small_signal`` bench (``cm_decay_worst``).
   * - 20
     - The core's base wiring was four times its estimate: 47 fF on each
       base feed in the extraction against 10 fF in the schematic's wire
       loads, so the stage balun matched the stage at only -10.7 dB and both
       peaks turned on late at every corner.
     - high
     - Stage balun fitted again for the extracted load; 92 ohm load line;
       peak-1 calibration level 39 uA, later 34 uA (case 22).
     - ``power_sweep`` turn-on rows at every corner on the extracted core.
   * - 21
     - A planted fault stopped applying once its block changed (the
       comparator's input pair), and the run that should have caught it
       ended in an error.
     - medium
     - Patch regenerated; a test applies every planted patch to the tree.
     - ``tests/test_fault_patches.py``.
   * - 22
     - The drive sweep integrated the 26 GHz carrier by Gear at 19 points a
       period, whose numerical damping read the small-signal gain 1.7 dB low
       and put both peaks' turn-on early (tt); the breakdown bench read the
       swing ratio 1.016 against 1.021 at ff_cold.
     - high
     - Both benches cap the step at 1 ps; peak calibration levels set again
       on the corrected sweep (34 and 37 uA). No level holds peak-1 in its
       row at both slow corners: it turns on at 0.375 at ss_cold.
     - ``power_sweep`` and ``breakdown`` rows at every corner; pending
       ``zebda:spec:peak1_turnon``.
   * - 23
     - The core's power wiring was far too resistive and no simulation saw
       it: one Metal2 emitter band a row grounded at its ends, 0.5 um Metal3
       collectors fed from one end, one gnd label on a thin tie. By hand the
       stage units sat about 2 mV above the replica units (iq_trim near 29
       of 40), each collector saw 5.5 ohm, and peak-2's spines were 29 ohm
       from the label.
     - high
     - Core redrawn: every unit, replica or stage, has the same Metal2 to
       Metal5 ground pad and Metal5 strap to a ground bus along each long
       edge, the whole bus labelled gnd; collectors on 2 um TopMetal1 and
       TopMetal2 bands fed from the middle; decoupling between the stages.
       Reckoned in ``doc/core_layout.md``, "Power paths": replica against
       stage 0.010 mV (budget 0.25 mV), spread collector resistance
       0.235 ohm a side (0.5 ohm), a stage's common ground 0.029 ohm
       (0.2 ohm), every track and via array within the kit's current
       density. Every primary at 0.5 nH keeps 23.3 fF or more of its own
       tuning; the stage balun fitted again for the heavier base wiring.
     - ``signoff/core.toml`` (DRC, LVS, ``replica_ratio``, the planted
       layout fault); every amplifier bench on the redrawn extraction.
   * - 24
     - Internal stability was shown nowhere: the stage's two-port mu is
       0.27 to 0.77, the amplifier's 1.083 is the combiner's at 1 GHz, the
       amplifier's kicks were common mode only, and mu was taken on 60
       linear points.
     - high
     - ``internal_stability`` bench: the whole amplifier with supplies and
       ground through bond wires, differential and common-mode current
       injected at the driver's and each stage's bases, quiescent and held
       on, 403 log points from 0.1 to 100 GHz, poles identified by vector
       fitting at two orders with unstable poles kept. mu on 201 log points.
       A transient kick at tt as a cross-check.
     - Project row ``internal_stability`` at every corner; fault entry
       ``over_neutralization_internal`` (a listed miss: the pole near
       30 GHz loses most of its damping but stays stable);
       ``make internal-kick``.
   * - 25
     - Breakdown was judged at full drive, below the drive at which Psat is
       reached (8 dB below it at ss_hot), where the peak lines lift further.
     - high
     - The breakdown bench trims the amplifier at 1.32 V, finds the drive
       that saturates it by the power sweep's staircase and 3 dB rule, and
       holds that drive at code 63 for the collector peaks and the line
       levels of the breakdown sweep. Each stage's crest is held against
       the breakdown under its own line's drive, as the row reads; against
       the lowest line, as before, ss_hot reads 1.018 (printed as
       ``ratio_lowest_line``).
     - ``breakdown`` row at every corner.
   * - 26
     - The envelope-bandwidth rows divided out the lift node's own pole:
       the rectifier bench timed the cathode current and the bias bench
       v(line)/v(lift).
     - medium
     - The rectifier row is measured from a current step into the lift
       node, beside the rectifier, to the line, under steady drives of 1
       and 1.2 of full drive. It first read 0.23 to 0.46 GHz: the lift
       node's 400 ohm saw about 620 fF, not the 150 fF reckoned. The path
       was rebuilt around a 200 ohm lift with a denser reference, a
       narrower follower, a smaller rectifier and filter and a one-LSB fixed part
       on the peak DACs (a deviation, ``peak-dac-span``): 1.10 to 1.68 GHz
       in the CI run of commit 91fd4dc.
     - ``rectifier`` row at every corner; ``bias`` rows; the turn-on rows
       of ``power_sweep``.
   * - 27
     - The driver-compression row measured the splitter's load, not the
       driver, and passed only by being negative.
     - medium
     - The row takes the driver's delivered power, 0.5 Re(V I*) at
       drv_out with the current read by KCL in the balun_drv secondary,
       over the available input power. The driver itself expands by 0.3 to
       2.5 dB up to the saturating drive (the CI run of commit 91fd4dc), so
       the figure stays negative and is judged as printed.
     - ``driver_compression`` row at every corner.
   * - 28
     - ``cal_en`` raised as the supply comes up: the first main decision
       precedes bias settling, and the search ends at code 32.
     - low
     - README: raise ``cal_en`` at least 350 ns after the supply is up.
     - None; ``top`` enables 350 ns after its ramp.
   * - 29
     - Combiner all low-pass, against the specified mix of low-pass and
       high-pass lines, and not listed as a deviation.
     - low
     - z34 made a high-pass tee, both peak secondaries reversed.
     - ``power_sweep``, ``small_signal``, ``breakdown`` and
       ``internal_stability`` at every corner.
