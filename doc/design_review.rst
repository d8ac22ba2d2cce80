Design review
=============

The plan was reviewed before any circuit was drawn, by readers who saw only the
requirements and the plan and worked concrete cases through it. A second
reading of the revised plan added cases S1 and S2. Each row gives the failing
case, its severity, what was done and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A 1.5-bit residue swings to +-250 mV per half at full scale. With a 0.6 V
       common mode and 15 mV of drift per stage, stage 1 reaches 0.865 V at
       ss_cold, above the 0.84 V ceiling of the cascoded amplifier.
     - serious
     - Common mode 0.55 V (references 0.80 and 0.30 V), output window 0.27 to
       0.83 V at ss_cold, 40 dB of gain over the window.
     - ``tb/amp_window.sp`` at ss_cold; ``mdac1_gain`` with its ramp ending
       at exactly +-full scale; ``make ramp-peaks``, which records each
       stage's peak output in a full-scale ramp at ss_cold
       (``doc/ramp_peaks.md``). That run shows stages 3 to 6 below the
       window, which stands in ``signoff/pending``.
   * - R2
     - The predictive phase has less time and more load than the main phase,
       and C1 copies its settling error into the main residue, 0.8% at ss_hot
       against a 0.4% row.
     - serious
     - Stages 1 and 2 sized for the predictive phase (gm 1.4 mS at ss_hot,
       240 uA for every amplifier).
     - ``mdac1_gain`` loaded by stage 2 and its comparators at every corner;
       ``make mdac1-predictive-cut`` reruns it at ss_hot with phase 2 cut by
       2 ns. On commit 968da08 the cut raised the gain error at ss_hot from
       0.22% in the sign-off run to 0.25% (codes +1 and -1), so the predictive phase has margin.
       On the netlists of this landing the cut took ss_hot from 0.332% to
       0.399%. The model gave 0.202% and 0.237%, 39 to 41% low, and half of
       the cut's effect, so it misses the 20% agreement; the likely cause is
       a DAC step that the characterisation deck does not reproduce
       (``doc/failures/model_predictive_cut.md``), listed in ``signoff/pending``.
   * - R3
     - Data-valid stays high over codes lost at power-down entry, has no reset
       at power-up, and a 40-cycle count lands past 1 us.
     - serious
     - Logic on the free-running clk, count and valid cleared by pd, release
       through two flip-flops, count at most 37.
     - The logic bench ``logic`` (the model drives the RTL; pd at four offsets
       in a cycle, valid between 24 and 40 cycles after each release, pd high
       through power-up) and the reset test, rows ``logic_bench_failures``
       and ``logic_reset_unknowns``; the planted fault
       ``logic_stage3_delay``; on transistors the wake bench's
       ``valid_errors`` at every corner (row ``wake_valid_errors``) and
       ``make wake-valid`` with 200 ns of power-down, run at tt only
       (``doc/logic.md``).
   * - R4
     - The bench list came to about 1,000 CPU-minutes, past the CI time-out.
     - serious
     - Mismatch rows at the typical corner only, comparator threshold by
       bisection in one run, stage-1 offset in 6 cycles.
     - CPU time of each bench at tt and ss_cold and the time of the whole
       ``.ci/run`` (about 89 minutes on 8 cores) in ``doc/cpu_time.md``.
   * - R5
     - A wake bench that takes steady state from its own last codes passes a
       slow tail.
     - moderate
     - Reference code from the steady codes before power-down is asserted, in
       the same transient (a second transient after a reset of d_cosim hung
       ngspice), release mid-phase, 1,344 ns of record after it, full window
       when the last 8 codes miss.
     - ``tests/test_wake.py`` (400 ns tail, truncated record).
   * - R6
     - Signed figures meet a lone max by being negative, and a signed worst hides
       a larger negative region.
     - moderate
     - Every post script prints magnitudes and picks its worst by magnitude.
     - Unit tests of each post script.
   * - R7
     - The offset difference of the two stage-1 main sets makes a tone at fs/2
       that no bench saw.
     - moderate
     - ``mdac1_offset`` prints ``set_difference_mv``; the model carries both
       sets.
     - ``mdac1_offset`` over 30 samples. The model at tt with a set offset
       difference of 1.35 mV, the worst sample of that run, gave the fs/2 tone
       at -62.8 dBFS and 46.94 dB SNDR (``doc/model.md``).
   * - R8
     - Taking the clock edge as the sampling instant costs 2 LSB of code error
       at 3.75 MHz.
     - moderate
     - The sine bench takes one instant for both main sets, the mean delay of
       their top-plate switches after the falling clk edge, less the lag of
       the voltage across Cs behind the input pins, measured in the same run.
       A skew between the sets shows as code error and is printed. The case
       holds: the master-switch gate alone gave 3 LSB at tt, see
       ``doc/sine_timing.md``.
     - ``tests/test_sine.py`` (0.3, 0.8 and 1.6 ns lags, codes later than the
       capacitors, 50 ps of skew in either set, swapped main sets, missing
       probe); ``sine`` at every corner.
   * - R9
     - The logic draws nothing from VDDD inside ngspice, and the comparator
       outputs drive it unloaded.
     - moderate
     - Each decision is loaded with a logic input pin in the benches. The
       logic's power comes from the flow.
     - The goal ``power_with_logic_mw`` adds the flow's ``logic_power``
       (0.254 mW at the typical Liberty corner, ``doc/flow.md``) to the
       ``power`` row at tt, against 6 mW; ``tests/test_flow_figures.py``
       reads known and garbled reports.
   * - R10
     - Stage 6 driving the flash is the widest loop and was not benched.
     - moderate
     - Stage 6 into the flash is a replica of the ``loop`` bench.
     - ``loop`` at every corner.
   * - S1
     - The 32 ramp levels alternate between the two ends and the main sets
       alternate every sample, so set A saw only negative inputs and set B
       only positive ones. A slow reference path for code +1 in set A would
       pass unseen.
     - serious
     - ``mdac1_gain`` sends the 32 levels once, in pairs taken from
       alternate ends with every other pair swapped, so that each main set
       receives levels from both ends and at least 4 in each decision region.
       The post script fails when a set and region has fewer than 4 points.
     - ``mdac1_gain`` at every corner; ``tests/test_mdac1_gain.py``.
   * - S2
     - The loop bench omitted the least stable loops: the common mode at
       code 0, where the shorted Cs bottom plates no longer load the input,
       and stage 2 amplifying its predictive residue into the light load of
       stage 3, which is not sampling then.
     - serious
     - ``loop`` has both halves in every replica, injects differentially and
       in common mode, in common mode at code 0 too, and has a stage-2
       predictive replica without stage 3's capacitors. It prints the least
       margin. The case holds: the stage-2 predictive loop at code 0 is the
       least stable one, and the row is missed at ss_cold and ss_hot.
     - ``loop`` at every corner; the row stands in ``signoff/pending``.

Review of the first whole converter
-----------------------------------

The first converter that converted a sine at tt was read as a designer reads a
netlist, with runs of ``loop``, ``mdac1_gain``, ``ramp_peaks``, ``amp_window``
and the sine bench at ss_cold and tt. The rows below give what was found and
where each case stands on this netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Cs sampled against ``vx`` and gave the common mode a gain of two at
       codes +1 and -1. ``make ramp-peaks`` at ss_cold took stages 3 to 6
       below 0.27 V, stage 6 to 0.029 V.
     - serious
     - Float sampling in ``mdac``: Cs has its own top node, joined to the
       other half's while sampling, and is split in two halves that go to
       opposite references at code 0. The common-mode gain of the plain
       stages is one. The code-independent shift of +20 mV (tt) and +8 mV
       (ss_cold) a stage fell to 1.3 mV and 4.0 mV once the reset PMOS
       opened one inverter after the reset NMOS, see
       ``doc/failures/mdac_common_mode_gain.md``. Stages 1 and 2 keep the
       first structure, because float sampling there raised the gain error
       at tt from 0.38% to 1.55%, see
       ``doc/failures/mdac_cds_float_sampling.md``.
     - Rows ``stage_window_low`` and ``stage_window_high`` on the sine at
       every corner (0.329 to 0.783 V over the four corners in the CI run
       of commit c1aacda); ``mdac1_gain`` prints stage 1's extremes, which
       reach 0.865 V at tt at full scale; ``make stage-check`` (stage 3
       loaded by stage 4) at every corner; ``make ramp-peaks`` at ss_cold,
       where stages 3 to 6 now pass the common mode on unchanged but stage
       2 reaches 0.222 V at the full-scale ends (``doc/ramp_peaks.md``).
       Stages 1 and 2 stand in ``signoff/pending``.
   * - V2
     - The DAC switches followed the SR latches, which hold the previous
       decision until the StrongARM resolves.
     - serious
     - Each comparator has a ``done`` output (the XOR of its latch inputs,
       delayed). The plain stages enable their reference switches on the
       amplify phase and both ``done``. On the float-sampling copy of
       ``mdac_cds``, gating the predictive set on ``done`` moved the main
       residue by under 0.1 mV at tt. The committed ``mdac_cds`` is not yet
       gated.
     - ``stage_check`` puts every sample after the opposite code;
       ``mdac1_gain`` with its alternating ramp; the monotonic ramp
       (``--at monotonic=1``) at ss_cold on commit fe9cb20 gave 1.33%
       (set B, code 0), against 1.24% with the alternating ramp in the CI
       run of commit c1aacda, whose worst was also at ss_cold.
   * - V3
     - In-loop transmission gates near mid-rail have about 0.1 V of
       overdrive at ss_cold, which holds the least loop margin at 20.9 deg.
     - serious
     - A bootstrap cell of 11 transistors was tried alone, on a copy, with a
       4 um switch at a 0.83 V channel (1.03 V of gate drive and 280 ohm at
       ss_cold). It exceeds VDD across several devices at ff_hot (up to
       1.94 V gate to bulk), and a boosted NMOS at the summing node would
       carry about 6 fC of channel charge, so no stage uses it yet. A
       second booster of 14 transistors with a 96 fF capacitor gives 0.91 V
       of drive at ss_cold. In a copy of ``mdac_cds`` it raised the
       stage-1 gain error at ss_cold to 6.0%, because each booster draws
       55 fC from ``vx`` when it turns on. A third booster of 12
       transistors, stacked on a gate level of its own (``vxb``) for the
       switches at ``vx``, gives the loops 68.2 to 80.5 deg at the four
       corners, but raises ``mdac1_gain`` at ss_cold to 2.54%, for a cause
       not yet found, so it is not in the netlist, see
       ``doc/failures/boosted_switch_trial.md``.
     - ``loop`` at every corner; ``amplifier_phase_margin`` stands in
       ``signoff/pending``.
   * - V4
     - The amplifier's least gain over the window was 30.2 dB at ff_hot.
     - serious
     - Wider NMOS cascode, wider PMOS source, and a cascode bias
       that tracks the cascode. The least gain rose at every corner, to
       39.8, 43.5, 37.3 and 36.2 dB (tt, ss_cold, ss_hot, ff_hot), see
       ``doc/failures/amp_window_ends.md``.
     - ``amp_window`` at every corner, row ``amplifier_gain``, which stands
       in ``signoff/pending``.
   * - V5
     - ``fitted_error`` dropped codes 0 and 255.
     - serious
     - All 32 samples count.
     - ``tests/test_sine.py`` (one sample forced to 0).
   * - V6
     - An unsettled bias output scored exactly the 500 ns limit, and the
       supply-ramp case was not judged.
     - serious
     - ``settle_ns`` is the worse of both cases, an unsettled output fails,
       and final values come from at least 2 us after the release.
     - ``tests/test_bias_start.py``; ``bias_start`` at every corner.
   * - V7
     - A slope fit with a free intercept hides a reference step and end
       compression.
     - serious
     - ``gain_error_pct`` is the larger of the slope error and the worst
       deviation from 2 Vin - 0.5 V x code after one offset per main set.
     - ``tests/test_mdac1_gain.py`` (0.496 V step, 5 mV compression).
   * - V8
     - The d_cosim wrapper held every unknown bit at its old level.
     - moderate
     - Only clk is held. The sine deck writes each code bit, and a bit at
       mid-rail in a judged code fails the post script.
     - ``tests/test_sine.py``.
   * - V9
     - The comparator's bias follows the input common mode, and it was run
       only at 0.55 V.
     - moderate
     - ``make crossings`` runs the comparator at ss_cold at input common
       modes of 0.45, 0.55 and 0.65 V. The thresholds stay at 125.2 to
       125.7 mV, and the decision time grows from 1.19 ns at 0.65 V to
       1.50 ns at 0.45 V, see ``doc/crossings.md``. No row covers the
       decision time.
     - ``make crossings``, recorded in ``doc/crossings.md``.
   * - V10
     - Each code was judged at its own set's instant, which hid the skew
       between the main sets.
     - moderate
     - One instant for both sets, and ``skew_ps`` printed.
     - ``tests/test_sine.py``; ``sine`` at every corner.
   * - V11
     - The converter bench decoupled its references at the ideal source.
     - moderate
     - ``tb/references.sp`` in every bench except ``loop``, which still has
       its own copy of the same network.
     - Reading the decks.
   * - V12
     - The loop replicas were hand copies with stale switch sizes.
     - moderate
     - Every replica is built from the cells' own subcircuits: the plain
       one from ``mdac_network``, the stage-1 and stage-2 ones from three
       ``mdac_set`` instances with C1, its switches and the cell's wire
       loads. The least margin moved from 71.7 to 71.4 deg at tt and from
       23.9 to 23.2 deg at ss_cold.
     - ``loop`` at every corner.
   * - V13
     - The first full run took 630 CPU-minutes and 89 minutes of wall time.
     - serious
     - ``mdac1_gain`` in one pass (22 to 25 min a run against 42). The wake
       bench did not get faster, and the new cells made the whole-converter
       benches slower. KLU, a shorter wake record and a preset start of
       ``mdac1_offset`` (2.4 to 3.0 min a sample against 3.6 to 4.6) cut
       the run-minutes from about 600 to 560, but the CI run of commit
       e2812a6 still took 83 minutes on 8 cores. The wake bench now reads
       its steady state at the end of a 1,260 ns record, the sine record is
       75 ns shorter and the analog configuration runs beside the
       converter's, and the CI run of commit 59b857b took 62.4 minutes
       (about 480 run-minutes), within the 65-minute aim on 8 cores. The
       CI run of commit 5069bf7, with the model, the logic, the flow and
       their faults, took 39.9 minutes (about 280 run-minutes) on a machine
       that ran the same benches twice as fast. On 2 cores it would take
       about 140 minutes, past the 120-minute limit, see
       ``doc/cpu_time.md``.
     - ``doc/cpu_time.md``, with each landing.
   * - V14
     - ``make sine`` failed at the end on a fresh machine for lack of
       matplotlib.
     - moderate
     - ``make sine`` checks the tools and installs its packages first.
     - Running ``make sine`` first on a fresh machine.
   * - V15
     - Clock-generator margins were measured at tt only.
     - minor
     - ``clockgen_check`` drives the real stage-1 cell and measures the
       master switch's lead on p1 at nine corners (192 ps at least, at
       ss_cold with 1.26 V). Releases of pd within 100 ps of each clk edge,
       and at the exact decision point of the release latches, give no
       runt at any locked corner.
     - ``make crossings``, recorded in ``doc/crossings.md``.

Review of the second-cut stage plan
-----------------------------------

The plan for the stage structure was read before its circuits changed, by a
reader who had no part in it and saw only the specification, the architecture
and the plan, and who worked each case with numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - With the input common mode at 0.575 V the outputs must span 0.245 to
       0.855 V, while four saturation voltages at ss_hot leave about 0.34 to
       0.75 V.
     - serious
     - The amplifier now holds its NMOS pair in saturation at 0.27 V at every
       corner. The saturation voltages asked for (110 and 130 mV at 85 C)
       are below what the devices give at 240 uA (161 to 175 mV for the
       input).
     - ``amp_window`` prints the least gain for input common modes of 0.525
       and 0.575 V as well; ``amplifier_gain`` stands in ``signoff/pending``.
   * - N2
     - Shorted floating Cs bottoms at code 0 make the T pair a leaky
       integrator, 23 mV of shift after 40 code-0 samples.
     - serious
     - Each Cs is split in two halves that go to opposite references at
       code 0, so the mean of the bottoms is 0.55 V at every code.
     - ``make stage-check`` shows the shift the same at every code. The
       40-sample case has not been run.
   * - N3
     - A booster shared by many switches loses its boost to their gates.
     - serious
     - One booster per switch or pair, with the boost capacitor at least nine
       times its load. The trial booster has about five times its load and
       still gives 0.91 V of drive at ss_cold.
     - Comes with the boosted switches, listed under ``boosted_switches``.
   * - N4
     - Booster devices see more than VDD.
     - moderate
     - The cell tested alone exceeds VDD at ff_hot, see V3. The second
       trial booster sees up to 1.49 V, across the pull-down cascode at
       turn-off and across the pass gate's hold-off PMOS while the bottom
       plate undershoots at turn-on.
     - Comes with the boosted switches.
   * - N5
     - Each switch pole at five times the crossing costs about 11 deg, and
       before ``done`` the floating Cs raises the feedback factor.
     - moderate
     - The stage-6 replica uses the cell's own network. The case with Cs
       floating is not in the replicas yet.
     - ``loop`` at every corner.
   * - N6
     - An AC loop bench cannot linearise a boosted switch.
     - moderate
     - A 1 MH inductor to the boosted gate was tried on a copy, and a
       controlled source holding each gate 0.93 V above its channel on
       another (77.8 deg for the stage-2 predictive loop at ss_cold). The
       loop bench takes one of them with the boosted switches.
     - Comes with the boosted switches.
   * - N7
     - A NAND ``done`` rises on the common rise of both StrongARM outputs,
       and a comparator that never decides leaves the Cs bottoms floating.
     - moderate
     - ``done`` is the XOR. The deadline that forces code 0 is not built.
     - The deadline is listed in ``signoff/pending`` under
       ``decision_deadline``.
   * - N8
     - With boosters the ledger would reach about 727 CPU-minutes against
       487.
     - serious
     - No boosters yet. ``mdac1_gain`` runs one pass. The measured time of
       every bench and of the whole run is in ``doc/cpu_time.md``.
     - ``doc/cpu_time.md``, with each landing.

Drawn stage-1 MDAC
------------------

``mdac_cds`` is drawn by ``layout/mdac_cds.tcl`` and passes DRC, LVS and its
residue row at every corner in ``signoff/mdac_cds.toml``. Its extraction gives
the stage-1 offset a systematic part that the schematic lacks, so every figure
in the tables above, and every row of ``signoff/foupipe.toml``, still comes
from schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The extracted core of the second layout gave 43.5 mV of main-residue
       error at ss_cold against 3.85 mV on the schematic. 170 to 342 fF of
       wiring on the phase lines and the DAC gating delayed the code-0 and
       loop switches by up to 3.6 ns, and the loop-node wiring lowered the
       feedback factor at the same time.
     - serious
     - Fixed in the third layout: the gating sits beside the reference
       switches, trunks stand left of the rows and the C1 tracks are
       shielded. The row gives 4.55, 4.99 and 4.66 mV at tt, ss_cold and
       ff_hot, see ``doc/failures/mdac_cds_extracted_ss_cold.md``.
     - Row ``main_residue_error`` of ``signoff/mdac_cds.toml``.
   * - L2
     - A Cf unit wired into Cs in the layout script.
     - serious
     - Planted as a patch on a copy of the script.
     - LVS in ``signoff/mdac_cds.toml`` refuses it (fault
       ``cf_unit_into_cs``).
   * - L3
     - Without mismatch, ``mdac1_offset`` on the extracted third layout gives
       3.28 mV at tt (set A) against 0.0008 mV on the schematic, past the
       3 mV that the mismatch run allows. The p and n halves are not mirror
       images, so twin nodes see couplings that differ by up to 1.7 fF.
     - serious
     - The layout of the boosters keeps the phase risers off one half's
       top-plate switches and C1 off set B's top plates. A scratch run with
       a layout key gave 0.35 mV without mismatch and 1.98 mV over 30
       samples, see ``doc/failures/sine_drawn_tracking.md``.
     - ``mdac_cds_layout`` in ``signoff/pending``: the converter's rows
       still run the schematic.
   * - L4
     - The extracted core coded the sine 4 LSB off at ss_cold: its wiring
       made the master and input gates lag up to 3.5 ns near mid-scale.
     - serious
     - Bootstrapped master NMOS, input switches doubled: 2 LSB.
     - ``signoff/foupipe_drawn.toml``.
