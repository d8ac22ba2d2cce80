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
       The comparison with the model comes with the model.
   * - R3
     - Data-valid stays high over codes lost at power-down entry, has no reset
       at power-up, and a 40-cycle count lands past 1 us.
     - serious
     - Logic on the free-running clk, count and valid cleared by pd, release
       through two flip-flops, count at most 37.
     - Comes with the data-valid logic and its bench, both listed in
       ``signoff/pending``.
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
     - ``mdac1_offset`` over 30 samples; the model run comes with the model.
   * - R8
     - Taking the clock edge as the sampling instant costs 2 LSB of code error
       at 3.75 MHz.
     - moderate
     - The sine bench takes the instant at which the top-plate switch of the
       sampling main set opens, less the lag of the voltage across Cs behind
       the input pins, measured in the same run. The case holds: the
       master-switch gate alone gave 3 LSB at tt, see ``doc/sine_timing.md``.
     - ``tests/test_sine.py`` (0.3, 0.8 and 1.6 ns lags, codes later than the
       capacitors, swapped main sets, missing probe); ``sine`` at every
       corner.
   * - R9
     - The logic draws nothing from VDDD inside ngspice, and the comparator
       outputs drive it unloaded.
     - moderate
     - Each decision is loaded with a logic input pin in the benches. The
       logic's power comes from the flow.
     - The power goal comes with the flow and is listed in ``signoff/pending``.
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
     - ``mdac1_gain`` runs the 32-level order twice, with one extra sample
       between the passes, so that each main set receives every level. The
       post script fails when a set and region has fewer than 4 points.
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
