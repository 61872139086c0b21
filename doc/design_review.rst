Design review
=============

The plan was read before design work against the specification alone.
Concrete cases were worked through it by hand, and each fault found was
written down with a failing case. A second reading of the plan
added cases 9 to 11. The table keeps each case, how severe it is, what was
done, and which testbench or run in this project covers it. A row that names
a pending item is not covered yet, and stays in ``signoff/pending`` until it
is.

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
       every corner; ``driver`` bench into the splitter at ss_hot and
       ss_cold.
   * - 2
     - Breakdown under shared base drive. All units of a side share one bias
       source, so avalanche current through the bases lowers the breakdown
       of a whole side to near its 2.4 V peak swing at 1.32 V. A one-unit
       sweep reports about 3.5 V and passes falsely.
     - high
     - Bias line driven from at most 40 ohm, small DC base resistance,
       breakdown found by sweeping a whole stage on its real bias network.
     - ``breakdown`` bench prints the peak collector voltage of every stage
       and the driver at full drive and 1.32 V at every corner. The
       whole-stage breakdown search is pending: it ran too long.
   * - 3
     - Calibration window too short. With a two-flop synchroniser sampling at
       edge 2 the analog path had 40 ns against about 46 ns needed, and the
       first trial fell on the edge that switched the comparators on.
     - high
     - Four cycles a bit, first synchroniser flop on the fourth edge of a
       bit, SAR register as second flop, four idle cycles after
       ``cal_active``: 54 cycles, 58 with the check window of case 10.
     - ``top`` bench at every corner (codes against the replica check of
       case 10); ``rtl`` bench checks the idle gap and the bit timing.
   * - 4
     - Peak trim out of reach. A fixed calibration voltage set at 27 C sits
       55 mV off the rectifier junction at -20 C and 85 C, so the peak
       searches end at 0 or 63 and peak-1 turns on 3 dB early or late. An
       NMOS hold switch never closes at ss_cold.
     - high
     - Calibration level applied as a current (``ical``) above the
       rectifier's own quiescent level, transmission-gate hold,
       ``cal_error`` when a search ends at 0 or 63.
     - ``power_sweep`` prints each peak's turn-on drive and final code at
       every corner; ``top`` withholds output power when ``cal_error`` is
       high. Not closed: at ss_cold both peak searches still end at code 0,
       and at ss_hot and ff_cold they end at 59 and 4 (schematic, CI run of
       commit 19a98d1); pending ``zebda:spec:function``.
   * - 5
     - Systematic trim error. A PMOS mirror held the replica collector near
       0.66 V, so the replica ran cooler and read 3.6% low, and only about
       35 of 40 runs passed.
     - high
     - Replica collector within 100 mV of VCC through a sense rppd, NMOS
       comparator against ``iref_main`` through a ratioed rppd, replica base
       resistors scaled by K/R.
     - ``trim_mismatch`` prints the signed error beside the yield; a run
       without mismatch at tt and at 1.08 V, 85 C.
   * - 6
     - CPU time three times the plan: about 270 CPU minutes for a whole run.
     - high
     - MOS DAC cells grouped with m, HBT units separate, trims by
       operating-point loops outside the top bench, one transient for the
       drive sweep, print step of 20 ps or more during calibration.
     - CI prints each bench's time; the README table gives the measured
       times.
   * - 7
     - Stability never seen with the peaks on, and a fixed series loss gives
       inductor Q near 1.7 at 3 GHz, which overstates low-frequency damping.
     - medium
     - mu in three held states, and with a second inductor loss model (DC
       plus skin effect, Q 15 at 26 GHz).
     - ``small_signal`` bench: trimmed, codes at 0 and 63, peaks held on at
       two levels, and the trimmed and held-on states again with the skin
       loss model (``inductor_skin``), at both supply ends and every corner.
   * - 8
     - Envelope filtered by the calibration line. Through a 5 ns bias line a
       200 MHz envelope component is 16 dB down and 81 degrees late.
     - medium
     - Rectifier reaches the peak base through a path of at least 1 GHz,
       apart from the slow DAC side.
     - ``bias`` bench prints the lift-to-line bandwidth and ``rectifier``
       bench its envelope bandwidth, both held to 1 GHz by project rows of
       ``signoff/zebda.toml`` at every corner. The two-tone run of a peak stage is pending.
   * - 9
     - The rectifier cannot lift a peak line that the bias block holds at
       40 ohm: a 90 mV lift needs 2.3 mA from a linear source, or 27 mA
       through a diode at 0.8 mA, against about 0.2 mA from the rectifier.
     - high
     - The bias block drives each line from a flipped-follower loop around
       its reference HBTs. The rectifier pushes current into the reference
       emitters (``lift``), so the line rises by the lift current times
       200 ohm with 1.3 to 1.8 GHz of bandwidth while the loop holds the
       line at 0.05 to 0.47 ohm at low frequency (schematic, CI run of
       commit 19a98d1, every corner).
     - ``bias`` bench (output resistance, lift bandwidth, project rows at
       every corner); ``power_sweep`` turn-on drives.
   * - 10
     - No figure notices a calibration that ends on wrong codes. With
       ``cmp_p1`` and ``cmp_p2`` swapped the peak codes end at 63 and 0,
       ``cal_error`` rises unread, and output power still passes.
     - high
     - The logic keeps the final codes applied for one more bit time with
       ``cal_active`` high (done at 58 cycles). The top bench measures each
       replica against its reference in that window, and withholds
       ``pout_dbm`` if any is more than 2 LSB away or ``cal_error`` is high.
     - ``top`` bench at every corner; the planted fault
       ``comparator_inputs_swapped_at_top`` (comparator inputs swapped)
       must fail its typical row.
   * - 11
     - The common-mode kick was promised but belonged to no bench. Cross
       neutralization adds common-mode feedback, and the S-parameter ports
       see only the differential mode.
     - medium
     - A supply and bias kick in ``small_signal`` at both supply ends, peaks
       off and on; ``mu_min`` is withheld if any common-mode response does
       not die away.
     - ``small_signal`` bench (``cm_decay_worst``).
