Design review
=============

The first table lists the findings of *Design review of the architecture*, the
review of *Vitrik architecture*, with the fix for each and the test or run that
covers it. The second table lists the cases of a second review of the plan. The
figures in a failing case are the reviewer's own unless the cover column names a
project run. The clock driver (``chopper_in``, ``chopper_out``, ``clkgen``,
``levelshift``) with its sizer and benches, the device tables and fits, and the
preamplifier with its sizer, schematic and layout are built, and so is the
layout of the top cell ``chopamp``; every cell is signed off on the project's
own R and C extraction, and the preamplifier is held by the ``devices``,
``tone``, ``step`` and ``noise_static`` benches. The chopped noise, offset and
rejection benches on the top cell are not built yet, so their covers are work
to come and their rows remain in the pending list. The last table lists the findings of the review of the cost,
area and extraction plan.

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
     - The follower is now folded (second review, C3), so the loop term
       becomes Rx = 1/(gm5*gm1*Zz), a few ohms against 1.8 kOhm for RS/2.
       The sizer predicts the gain with Meff at the drain voltages of M5 and
       M7 from the device tables (Meff/M of 1.012 to 1.028), and the chopped
       gain with the settling of the follower loop in each half period, and
       holds the chopped gain within 0.3 dB of 34 dB at every corner.
       ``tests/test_size_preamp.py`` holds the static expression to an AC
       run of the sized schematic within 0.3 dB at tt, fs_hot and ss_cold
       (-0.02, -0.06 and 0.00 dB). The chopped ``tone`` bench meets
       ``gain`` (33.77 to 34.16 dB) and ``gain_prediction`` (at most 0.25
       dB) on the extracted cell at every corner in CI at commit 19bc8bf
       (*Preamplifier*, Chopped gain and distortion).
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
     - The sizer predicts the chopped density as the white floor plus the
       flicker folded over the odd harmonics with weights 8/(pi*k)^2, and
       ``tests/test_size_preamp.py`` holds the sum for a pure 1/f density to
       7*zeta(3)/(pi^2*fchop) times its coefficient. The sizer holds 1.2
       uVrms at the worst corner (Q4) and predicts 0.471 to 0.726 uVrms. The
       ``chop`` bench comes with the top cell.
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
       sizer's expression takes the RS/2 weights and gamma_kit.
       ``tests/test_size_preamp.py`` holds it against ``.noise`` of the
       starting point at tt (a 4kT/R element across every resistor) within
       1 dB; it read 0.56, 0.46, 0.09 and -0.04 dB at 100 Hz, 1 kHz, 20 kHz
       and the white floor, and -1.82 dB at 20 kHz with MB left out. The
       ``noise_static`` bench holds the sized point at every corner
       (*Preamplifier*, Schematic-level figures). A test that injects a
       current at each device of a linear netlist was not written.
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
     - Each input device of ``preamp`` has its body on its own source X. The
       sizer holds at least 100 mV of VDS - VDSAT on every signal-path device
       at every corner and predicts at least 118 mV (MK at sf_cold), and
       ``tests/test_size_preamp.py`` holds that target just past 100 mV in
       both directions. The ``devices`` bench runs ``.op`` of the schematic at
       every corner.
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
       ``taskset -c 0,1`` on a clean clone at commit 19bc8bf took 26.8
       minutes, recorded in the README (Q1).
   * - B2
     - On flicker-dominated noise the band power of a 40 ms record spreads by
       0.9 to 1.2 dB (one sigma). One of the nine corners would then fail the
       2 dB trnoise check in 25 to 55 % of runs with correct sources.
     - major
     - The static transient runs at least 200 ms at NT about 20 us without a
       clock, compares band-integrated power only and prints its one-sigma
       spread of about 0.4 dB (*Vitrik architecture*, Noise in the chopped
       bench).
     - ``noise_static`` runs 200 ms at NT 40 us (Q3) and prints a spread of
       0.40 dB; ten runs at tt outside CI at NT 40 us spread by 0.46 dB in
       that band, and ten at NT 20 us by 0.21 dB (*Preamplifier*, Transient
       noise).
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

The cases of the second review (C1 to C5) were found by reading *Vitrik
architecture*. The reviewer simulated none of them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 22 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
     - Status
   * - C1
     - The sizer may choose a 50 kHz chopper clock, although the block
       operates at 20 kHz. A block that meets 2 uVrms at 50 kHz can miss it
       at 20 kHz.
     - major
     - The specification fixes ``chopper_frequency`` at 20 kHz and
       ``clock_frequency`` at 40 kHz. The clock driver, its benches and the
       preamplifier sizer take both from there, and the sizer's search has
       no chopper frequency among its variables.
     - ``tests/test_size_preamp.py::test_prediction_follows_the_chopper_frequency``
       sizes from a copy of the specification at 40 kHz and finds the folded
       flicker part 2^0.885 times lower at every corner, the ratio that the
       extracted flicker exponents give.
     - Fixed.
   * - C2
     - The trnoise check cannot see white noise, which dominates the chopped
       figure. Unchopped noise from 100 Hz to 1 kHz is 98 % flicker, and NT
       20 us against the 2 us of the ``chop`` bench rescales white amplitudes
       by sqrt(10).
     - major
     - The ``noise_static`` bench also compares transient noise with
       ``.noise`` from 10 kHz to 60 kHz, using the sources of the ``chop``
       bench at NT 2 us, and prints the worse of the two bands as
       ``trnoise_err_db``.
     - ``noise_static`` prints the worse of the two bands at every corner
       on the extracted preamplifier, and ``tests/test_trnoise.py`` holds the
       white amplitude to a hand figure that a wrong NT misses by sqrt(10)
       (*Preamplifier*, Transient noise).
     - Fixed.
   * - C3
     - The plain follower cannot meet its loop-gain floor and the headroom
       bounds together. At fs_hot the loop gain gm1*ro1*gm5*RS/2 is about 1.4
       against a floor of 50, and neither a cascode on the drain of M1 nor a
       larger \|VGS5\| fits in the 65 mV of headroom at sf_cold.
     - critical
     - The preamplifier is a folded flipped voltage follower: the drain of M1
       folds through the cascode MK to Z, where MP sources the fold current,
       and Z drives M5. M1 keeps 0.6 to 1.2 V across it.
     - The sizer predicts 34.30 to 34.42 dB static, 33.99 to 34.29 dB
       chopped, and at least 118 mV of VDS - VDSAT at the nine corners, and
       the ``devices`` bench holds every device of the schematic in
       saturation against the fit (*Preamplifier*, Predicted figures and
       Extracted figures). The chopped ``tone`` bench gives 33.77 to 34.16 dB
       at all nine corners on the extracted cell in CI at commit 19bc8bf, and
       ``step`` reads a static gain of 34.23 to 34.39 dB.
     - Fixed.
   * - C4
     - The offset budget needs a clock duty error under 0.1 %, which the port
       table never states. A clk at 51 % duty cycle with 3 mV of preamplifier
       offset leaves 60 uV.
     - major
     - The ``clkgen`` cell divides clk by two with an edge-triggered six-gate
       flip-flop. The phases take their timing from the rising edges of clk
       only, so clk runs at 40 kHz with any duty cycle.
     - The project's row ``duty`` (figure ``clock_uneven.duty_error_pct``, at
       most 0.1 %) runs the ``clock`` bench with clk at 30 % duty cycle at all
       nine corners and reads at most 0.00086 % extracted. The offset bench,
       when built, also runs with an uneven clk.
     - Fixed.
   * - C5
     - Nothing reduces the chopping ripple, which is about 75 times its limit.
       A 3 mV offset gives 3.8 mV of fundamental at the input, and RL with the
       2 pF loads filters none of it.
     - major
     - The top cell keeps a 15000 um2 slot, 2 uA and a noise share for the
       Gm-C ripple filter after ``chopper_out``. The sizer holds the block
       with the clock driver at 25 uA, inside the 30 uA row with that reserve.
     - The ripple row is a stretch row of this point, and its pending row
       holds up a release. The case is recorded in the pending row
       ``vitrik:cell:gmc_ripple_filter``.
     - Open and listed.

Review of the folded follower
-----------------------------

The findings P1 to P5 come from a reviewer's schematic-level runs of the
changed plan, R1 from the lead's transient runs of the second study's point,
and S1 from a third reviewer's runs. The failing cases are theirs. The covers
name the project's own runs or tests, or the issue that will hold them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 27 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - A differential step cannot see the loop that the n-well of M1 loads.
       In common mode X sees about 1/gm1, so 60 fF at X leaves the
       common-mode loop 47 to 50 degrees of phase margin and 1 pF 25 to 27
       degrees, while a differential step shows no overshoot.
     - major
     - The ``step`` bench applies a common-mode step too and reads overshoot
       at X, and the compensation at Z is sized on the common-mode loop.
     - The sizer sizes CZ for a crossover gm5/CZ at a quarter of the pole
       gm1/CX, with 400 fF of n-well and wiring at X. The ``step`` bench
       applies a 1 mV common-mode step and reads X at the nine corners: 7.2
       to 9.6 % on the schematic (ff_hot), against no overshoot for the
       differential step (*Preamplifier*, Step response). The margin is
       thin and the rule misses a pole of the common-mode loop; the bench
       holds it after extraction with the next issue.
   * - P2
     - Settling read at the outputs is set by RL and the 2 pF loads. 0.1 %
       takes 2.11 to 2.31 us at the hot corners, so a 2 us row fails on a
       sound design.
     - major
     - The settling row is 0.1 % within 5 us at the outputs, and overshoot is
       read at X.
     - The sizer predicts the 0.1 % settling of a differential step (the loop
       at Z behind the output pole) and holds it at 4 us; it predicts 2.58 to
       3.88 us. The ``step`` bench reads 2.55 to 3.98 us at the outputs on
       the schematic (ss_hot), row ``settle``.
   * - P3
     - The sign-off netlist is flat, so the chopped bench can neither run
       ``.noise`` on a ``preamp`` subcircuit nor cut a gate net for a source,
       and ``.noise`` of the top with the input modulator on reads low
       through the kit's negative NMOS switch noise.
     - major
     - The preamplifier's noise is one trnoise current across RS between the
       labelled X nodes, fitted to ``.noise`` with an AC current source
       across RS, every NMOS switch held off.
     - ``noise_static`` fits the source to ``.noise`` with an AC current
       between ``xdut.xp`` and ``xdut.xn`` on the flat extracted netlist and
       holds it within 2 dB at every corner. ``chop`` with the top cell is
       work to come.
   * - P4
     - The noise spread, its margin rule and the CI budget disagreed: a 20 ms
       record spreads 1.0 to 1.2 dB, and a sizer with a small margin fails a
       hot corner in about 21 % of CI runs at 1.8 uVrms.
     - major
     - The CI form of ``chop`` stays at 20 ms, and the sizer holds the
       predicted chopped noise 3.5 times that spread below the limit, 1.29
       uVrms at the worst corner. The CI form is now 4 ms of 1.2 dB spread,
       and the target 1.2 uVrms (Q4).
     - ``noise_target: 1.2 uVrms`` in the specification file, held at the
       worst corner by the sizer; the prediction is 0.726 uVrms at ss_hot.
       The spread itself is measured when ``chop`` exists.
   * - P5
     - Resistor noise was counted twice, once in the fitted lumped sources and
       again per resistor, which the 2 dB check cannot see.
     - major
     - Transients take resistor noise only through the lumped source;
       per-resistor elements stay in ``.noise`` runs and the single-resistor
       hand test.
     - The ``.noise`` half of ``noise_static`` adds one 4kT/R element across
       every kit resistor, sized from a probe of its geometry at the corner
       (``tests/test_noise_static.py`` holds the count and one unit against
       4kT*R within 0.5 dB). Its transients carry no noise element and take
       resistor noise only through the fitted source across RS.
   * - R1
     - The second study's point was judged on gain, noise and headroom only.
       Its common-mode follower loop oscillates: 660 mV peak to peak at X
       after a 1 mV common-mode step at tt with 60 fF at X, because the wide
       M1 loads X while 1/gm1 is only 8 kOhm.
     - critical
     - Each Z carries a compensation capacitor to ``vdd``, sized on the
       common-mode loop; ``step`` runs at schematic level as soon as the
       preamplifier exists.
     - The cell has a MIM capacitor from each Z to ``vdd``, 2.0 pF from the
       sizer's rule (held at ff_hot). A first sizing without the 400 fF
       allowance at X chose 1.5 pF, and transient runs outside CI showed a
       sustained oscillation at ff_hot and fs_hot, so the allowance stays in
       the rule. The ``step`` bench read at most 9.6 % at X on the schematic
       with that allowance, and reads at most 2.0 % on the extracted cell,
       whose X holds about 300 fF (*Preamplifier*, Step response).
   * - S1
     - The common-mode feedback as first planned, a 10/2 PMOS pair on a 2 uA
       tail with diode loads driving long MC gates, rings by 14 to 25 % on
       the 2 pF loads, and a diode-connected MB replica for ``vbc`` asks for
       more than ``vdd``.
     - major
     - The feedback is compensated explicitly, with its crossover at or below
       half of the pole at the MC gates, ``step`` adds an output common-mode
       current step, and ``vbc`` comes from a gated replica.
     - The pair steers only a third of each output sink (three short units),
       the rest being a fixed stack from the MB line, so the steered gates
       form a small node. The sizer holds the crossover at most half the
       pole at those gates and predicts at most 0.087 of it. ``vbc`` comes
       from MK's replica on a stack gated from the MB line, and the sizer
       and the ``devices`` bench find MB saturated. The ``step`` bench steps
       100 nA into both outputs and reads ``cm``: no overshoot at any corner
       and 0.1 % settling in 1.53 to 1.99 us on the schematic. A
       first sizing with a 2 uA tail and a stack count that left the pair at
       the edge of its range held the output common mode 0.15 to 0.37 V high
       at schematic level, so the sizer now also holds the steered current
       within a quarter of the tail of the pair's balance.

Review of the cost, area and extraction plan
--------------------------------------------

The findings F1 and Q1 to Q4 come from the review that followed the first
layout of ``preamp``: F1 from the lead's hand runs of the CI decks, Q1 to Q4
from a reviewer who read the changed plan against the sign-off command's
manual and the kit's rules. The covers name the project's own runs or tests,
or the issue that will hold them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 27 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - The extracted ``tone`` run at fs_cold jumped at a ``clk`` edge to a
       state with the midpoint of RL at -35 V and both outputs at -0.93 V,
       and stayed there until the time step collapsed. A false solution can
       read as a figure.
     - critical
     - Every chopped bench fails a run in which an output, X or the
       midpoint of RL leaves the rails by more than 0.3 V, naming the node
       and the time. The recipe that keeps the run sound is found by
       reducing the failing deck and shown at all nine corners.
     - ``benches/tone.py`` holds both outputs of the preamplifier and of the
       demodulator, both X nodes and ``cm`` within 0.3 V of the rails
       (``vitrik.waveform.within_rails``), and its tests give it a record
       with the midpoint at -35 V and records 10 mV inside and outside the
       bound at either rail. The reduced decks put the jump in the
       res_xhigh_po bodies of RL: with linear bodies of the same value the
       failing deck is sound, and the jump moves with the tolerances, so it
       is numerical. The bench puts a time point 50 ns ahead of every
       ``clk`` edge and runs at ``trtol=3``, which was sound at all nine
       corners over the CI record and over a record of 8.25 ms
       (*Preamplifier*, Soundness of the chopped run).
   * - Q1
     - At 38 s of CPU per chopped millisecond the sign-off rows cost about
       76 core-minutes, and nine chopped ``tone`` runs in the
       ``halved_degeneration`` copy made a serial tail of 13 to 20 minutes
       on two cores, so CI would take 50 to 64 minutes.
     - blocker
     - ``tone`` runs its short form of 2.25 ms, ``halved_degeneration`` is
       caught by the own row ``static_gain`` of ``step``, and the cost of a
       chopped millisecond is measured and recorded.
     - ``step`` prints ``static_gain_db``, the settled differential output
       over the recorded input step (tests hold it to a second-order
       response of known gain, and a hand run at tt agreed with ``.ac`` and
       ``.op`` of the extracted cell to 0.0001 dB). The fault entry names
       ``spec:static_gain``. The CPU per chopped millisecond of the ``tone``
       deck at tt before and after stands in *Preamplifier*, Cost of the
       chopped run, and the two-core CI time in the README.
   * - Q2
     - A MIM capacitor over a transistor array would straddle the diffusion
       or the metal 1 below it, against rule capm.10, which neither the
       kit's KLayout deck nor Magic checks.
     - major
     - A MIM sits over an array only where its edge crosses nothing below
       metal 2, and a short KLayout script of the project checks capm.10 on
       every built layout.
     - ``make layout`` runs ``vitrik/layout/capm.py`` on every built
       layout: a shape of nwell, diff, tap, poly, li1 or met1 that touches a
       MIM plate without lying wholly under it fails the step.
       ``tests/test_capm.py`` holds a planted straddle of each of the six
       layers, a device 5 nm and 1 um clear of the plate, a device wholly
       under it, and a missing and a garbled file. The dense ``preamp``
       places its four MIM units over the resistor row, each plate edge in
       a gap between segments and the head jumpers on metal 2, and the
       check finds four plates and no straddle (*Preamplifier*, Layout).
   * - Q3
     - ``noise_static`` with its low band cut to 100 ms at NT 20 us would
       spread 0.57 to 0.76 dB and fail a sound design in 0.6 to 28 % of CI
       runs over nine corners.
     - major
     - The low band runs 200 ms at NT 40 us, the same 5000 noise samples as
       100 ms at 20 us, with about 0.4 dB of spread.
     - ``noise_static`` runs its low band over 200 ms at NT 40 us and prints
       the spread of the worse band beside the figure. Its tests hold the
       degrees of freedom of a flat band to a hand figure from the Hann
       correlations (312 for the low band, 849 for the high band).
   * - Q4
     - The sizer's noise target of 1.29 uVrms lies 3.8 dB below the limit,
       which is 3.2 times the 1.2 dB spread of the CI form of ``chop``, not
       3.5 times.
     - minor
     - The target is 1.2 uVrms, 4.4 dB below the limit.
     - ``noise_target: 1.2 uVrms`` in the specification file. The sized
       point does not move: the NEF target binds first (3.89 at ss_cold
       against 4.0), and the worst predicted chopped noise is 0.726 uVrms
       at ss_hot. The spread of ``chop`` is measured when that bench exists.
