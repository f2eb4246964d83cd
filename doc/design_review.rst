Design review
=============

The first table lists the findings of *Design review of the architecture*, the
review of *Vitrik architecture*, with the fix for each and the test or run that
covers it. The second table lists the cases of a second review of the plan. The
figures in a failing case are the reviewer's own unless the cover column names a
project run. So far the clock driver (``chopper_in``, ``chopper_out``,
``clkgen``, ``levelshift``), its sizer and the clock benches are built. The
preamplifier, its sizer, the noise benches, the device tables and the top cell
are not built yet, so their covers are work to come and their rows remain in
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - O1, L1
     - The gain expression had no follower loop term, although gm5*RS/2 is
       only 0.025 to 0.037 with M5 at 0.5 V overdrive. The starting point gave
       29.6 dB at fs_hot and 33.4 dB at ss_cold where 33.6 dB was predicted at
       every corner, so the gain row and the gain prediction row both fail.
     - critical
     - The gain carries the loop term with k = 2/(gm5*RS), and Meff is taken
       at the real drain voltages of M5 and M7. The sizer holds the gain
       spread over the nine corners, a loop gain above 50 and at least 0.4 V
       across M1 at fs_hot (*Vitrik architecture*, Preamplifier). Case 3 of
       the second review applies.
     - Work to come, with the preamplifier sizing and the tone bench at all
       nine corners. The rows ``gain`` and ``gain_prediction`` are pending.
   * - O2, B4
     - The noise budget counted only the white floor, but the flicker corner
       of the follower sink MB lies near 20 kHz. Folding over the odd
       harmonics gives 1.13 uVrms at 27 C and 1.35 uVrms at 125 C instead of
       0.8 and 1.0 uVrms, and minimum-area sinks reach 3.3 to 3.7 uVrms
       against the 2 uVrms limit.
     - major
     - Chopped noise is predicted as the white floor plus the flicker density
       folded over the odd harmonics of the chopper frequency. Length and
       area of MB, M5 and M7 are sizing variables, and the budget holds the
       review's figures (*Vitrik architecture*, Budgets of the first
       specification point).
     - Work to come, with the preamplifier sizing (folded chopped noise) and
       the ``chop`` bench.
   * - B3
     - The noise expression weighted M5, M7 and MC by RS and MB by RS + 1/gm1,
       whereas a current in one half reaches the differential output at half
       weight. At RS = 20 kOhm the prediction is 2.4 dB high and fails the
       noise prediction row, and the kit's thermal factor departs from
       gamma(IC) (0.35 against 0.5 for the input PMOS, 1.34 against 0.65 for
       a long NMOS sink).
     - major
     - The weights are RS/2, RS/(2M) and RS/2 + 1/gm1. The model keeps
       gamma(IC), while the prediction uses the thermal factor extracted from
       ``.noise`` at each table point, and both are printed (*Vitrik
       architecture*, Preamplifier).
     - The kit's thermal factor is extracted from ``.noise`` of single
       transistors at every corner and printed beside gamma(IC) in
       ``build/noise/noise_report.txt``. At tt and L = 8 um it reads 0.32 to
       0.60 for pfet_g5v0d10v5 against 0.51 to 0.64, and 1.04 to 1.49 for
       nfet_g5v0d10v5 against 0.52 to 0.66, so the finding holds. One thermal
       factor is held to a hand calculation in ``tests/test_flicker.py``. The
       RS/2 weights wait for the noise model and the ``noise_static`` bench.
   * - O3, L2
     - In the kit's combined models the section sf has the faster NMOS
       (nfet_g5v0d10v5 gives 1.20 mA at sf and 0.88 mA at fs for the same
       bias), so the worst level shifter corner is fs_cold and not sf_cold.
       Sizing at sf_cold leaves a ratio of only 1.9 at fs_cold where 3 is
       required.
     - major
     - The worst corner is fs_cold and the best is sf_hot (*Vitrik
       architecture*, Clock driver).
     - The sizer measures pull-down and load current per unit width at all
       nine corners, with the pull-down at VGS = vddl and its drain at vdd and
       the load fully on with half the supply across it. It measures again at
       the sized widths, because the per-width current moves with the width
       bin, and finds fs_cold worst (0.603) and sf_hot best (1.028).
       ``tests/test_size_clock.py::test_shifter_held_at_fs_cold`` holds the
       pick to these corners, and the ``swapped_worst_corner`` fault makes it
       fail with "level shifter held at sf_hot". The ``clock`` bench runs at
       fs_cold among the nine corners. With half the supply across both
       devices, sf_cold would be best by under 1 %, so the best corner depends
       on the bias point, and the sizer records the bias it uses.
   * - O4
     - The locked pending list held the three faults under the project's own
       keys only. A fault whose target row is not met yet reports under
       ``chopamp:faults:NAME``, so its open entry turned into a failure.
     - major
     - The locked pending list carries both kinds of key,
       ``vitrik:fault:NAME`` and ``chopamp:faults:NAME``.
     - The whole sign-off run in CI. The two faults built so far
       (``weak_shifter_pulldown`` and ``swapped_worst_corner``) run there and
       their target rows are met, so their ``chopamp:faults`` entries are
       gone. The fault ``halved_degeneration`` is still pending under both
       keys.
   * - O5
     - The input common-mode margin at 1.65 V is about 65 mV at sf_cold and
       94 mV at ss_cold, not 150 mV. With both input devices in one well on
       ``vdd``, the body effect raises \|VGS1\| by about 120 mV and drives M5
       into triode at sf_cold.
     - major
     - Each input device sits in its own n-well tied to its source, and the
       sizer holds at least 50 mV on both headroom bounds at every corner
       (*Vitrik architecture*, Preamplifier).
     - Work to come, with the preamplifier and its sizing.
   * - B1
     - CI could not finish within 60 minutes on 2 cores, because sign-off
       alone took about 200 core-minutes and the plan had costed it for 8
       cores. A 10 ms chopped transient of the schematic took 28 s without
       noise and 73 s with 13 trnoise sources at NT 0.5 us.
     - critical
     - Every step has a budget in core-minutes, the whole CI is held to 90
       core-minutes (45 minutes on 2 cores) and the CI forms of the benches
       are shortened (*Vitrik architecture*, Flow and CI).
     - Each step of ``.ci/run`` prints its wall and CPU time. A run under
       ``taskset -c 0,1`` is recorded in the README.
   * - B2
     - On flicker-dominated noise the band power of a 40 ms record spreads by
       0.9 to 1.2 dB (one sigma). One of the nine corners would then fail the
       2 dB trnoise check in 25 to 55 % of runs with correct sources.
     - major
     - The static transient runs at least 200 ms at NT about 20 us without a
       clock, compares band-integrated power only and prints its one-sigma
       spread of about 0.4 dB (*Vitrik architecture*, Noise in the chopped
       bench).
     - Work to come, with the ``noise_static`` bench.
   * - B5
     - The gm/ID prediction row took in switches and logic, which are not in
       saturation. An input switch at its on point shows 1.7 /V where the
       model gives about 20 /V, so the row fails whatever the fit.
     - major
     - The row holds only devices biased in saturation. Switches are held to
       their predicted on-resistance and the level shifter to its predicted
       current ratio, and the ``devices`` bench reads ``$SIGNOFF_NETLIST``
       (*Vitrik architecture*, Device characterisation).
     - The ``devices`` bench holds only devices in saturation, with the gate
       at least 0.1 V from the source, and ``tests/test_devices_bench.py``
       holds those bounds. It runs on ``levelshift`` until the preamplifier
       exists, finds no device of the clock driver in saturation and fails
       plainly at every corner, so ``gmid_prediction`` stays pending. The
       switch and shifter figures of their own are the sizer's on-resistance
       and current ratio, held in ``tests/test_size_clock.py``.
   * - B6, L3
     - A stalled level shifter leaves no edges, so the gap measurement fails
       and voids the run, and sign-off counts a crash as no catch. A weaker
       pull-down also widens the gap until it stalls (Wn/Wp = 1 gave 116 ns at
       ss_cold and 0.8 gave no edges), so the gap row misses a weak shifter
       that still flips.
     - major
     - The ``clock`` bench prints a gap of 0 and names each missing edge,
       with the per-edge measures in its may_fail. The fault weakens the
       pull-down below its stall point at the slow corners (*Vitrik
       architecture*, Clock driver and Faults).
     - The post script of the ``clock`` bench prints ``gap_ns = 0`` and a
       ``missing edge:`` line naming the signal, sense and hand-over.
       ``tests/test_gap.py`` holds a stalled phi2 and a stalled shifter to a
       gap of 0. The ``weak_shifter_pulldown`` fault draws the pull-downs at
       the load width and twice the length, about half the load drive. At
       schematic level it gives a gap of 0 at tt and at every cold corner and
       0.1 to 4.7 us at the hot corners, so the row fails.
   * - L4
     - The trnoise source does not repeat in this ngspice. Two runs with the
       same rndseed (in the deck, in ``.spiceinit`` or by setseed) gave
       different waveforms, and a 40 ms record judged bin by bin was off by
       more than 2 dB in 89 % of runs.
     - major
     - Noise rows are judged on band-integrated power only, and each noise
       bench is long enough that its printed spread stays under a fifth of
       the margin to the limit. The spread is measured at reviews by repeated
       runs (*Vitrik architecture*, Noise in the chopped bench).
     - Work to come, with the ``chop`` and ``noise_static`` benches.

Second review
-------------

The cases of the second review were found by reading *Vitrik architecture*.
The reviewer simulated none of them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - 1
     - The sizer may choose a 50 kHz chopper clock, although the block
       operates at 20 kHz. A block that meets 2 uVrms at 50 kHz can miss it
       at 20 kHz.
     - not graded
     - The specification fixes ``chopper_frequency`` at 20 kHz and
       ``clock_frequency`` at 40 kHz. The clock driver and its benches take
       both from there, and the preamplifier sizer will take the chopper
       frequency from the specification without searching it.
     - The rule is recorded in the pending row ``vitrik:flow:preamp_sizing``.
     - Not built yet.
   * - 2
     - The trnoise check cannot see white noise, which dominates the chopped
       figure. Unchopped noise from 100 Hz to 1 kHz is 98 % flicker, and NT
       20 us against the 2 us of the ``chop`` bench rescales white amplitudes
       by sqrt(10).
     - not graded
     - The ``noise_static`` bench also compares transient noise with
       ``.noise`` from 10 kHz to 60 kHz, using the sources of the ``chop``
       bench at NT 2 us, and prints the worse of the two bands as
       ``trnoise_err_db``.
     - The rule is recorded in the pending row
       ``chopamp:spec:trnoise_check``.
     - Not built yet.
   * - 3
     - The follower cannot meet its loop-gain floor and the headroom bounds
       together. At fs_hot the loop gain gm1*ro1*gm5*RS/2 is about 1.4
       against a floor of 50, and neither a cascode on the drain of M1 nor a
       larger \|VGS5\| fits in the 65 mV of headroom at sf_cold.
     - not graded
     - The suggested remedy folds the drain current of M1 through an NMOS
       cascode to the gate of M5 with a PMOS current source, and derives the
       loop-gain floor from the gain window. It is to be judged when the
       preamplifier is sized.
     - The case is recorded in the pending row ``vitrik:cell:preamp``.
     - Open and listed. The preamplifier is not built yet.
   * - 4
     - The offset budget needs a clock duty error under 0.1 %, which the port
       table never states. A clk at 51 % duty cycle with 3 mV of preamplifier
       offset leaves 60 uV.
     - not graded
     - The ``clkgen`` cell divides clk by two with an edge-triggered six-gate
       flip-flop. The phases take their timing from the rising edges of clk
       only, so clk runs at 40 kHz with any duty cycle.
     - The project's row ``duty`` (figure ``clock_uneven.duty_error_pct``, at
       most 0.1 %) runs the ``clock`` bench with clk at 30 % duty cycle at all
       nine corners and reads at most 5e-5 % at schematic level. The offset
       bench, when built, also runs with an uneven clk.
     - Fixed.
   * - 5
     - Nothing reduces the chopping ripple, which is about 75 times its limit.
       A 3 mV offset gives 3.8 mV of fundamental at the input, and RL with the
       2 pF loads filters none of it.
     - not graded
     - A ripple filter or an offset-cancelling loop must enter the top cell
       of this point and be budgeted for noise, current and area before the
       top layout starts.
     - The ripple row is a stretch row of this point, and its pending row
       holds up a release. The case is recorded in the pending row
       ``vitrik:cell:gmc_ripple_filter``.
     - Open and listed.
