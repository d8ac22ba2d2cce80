# Float sampling in stage 1 raised the gain error

## First attempt

### What failed

We built the float-sampling structure of the stage plan into a copy of `mdac_cds`, with the three capacitor sets as one subcircuit used three times. In each set and half, Cf kept the summing node (reset to `vx` while sampling), Cs got a top node of its own, joined to the other half's while sampling and to the summing node while amplifying, and each Cs was split into two halves that go to opposite references at code 0. The predictive set's reference switches waited for both comparators' `done`.

`mdac1_gain` at tt, on the one-pass ramp with 32 uniform levels, gave these figures. Each run is one `signoff sim` of that bench on copies of the cells.

| netlist | gain_error_pct | code 0, set A / B | codes -1 and +1, worst |
|---|---|---|---|
| committed `mdac_cds` | 0.379 | 0.365 / 0.345 | 0.319 |
| set subcircuit, Cs on the Cf top (no float sampling) | 0.456 | 0.397 / 0.456 | 0.388 |
| set subcircuit with float sampling, DAC on the amplify phase | 1.549 | 1.483 / 1.549 | 0.190 |
| set subcircuit with float sampling, DAC on `done` | 1.556 | 1.473 / 1.540 | 0.219 |

The same float-sampling netlist at ss_cold gave no figure, because a comparator threshold moved one level out of code 0 and set A kept only 3 points there. The ramp now has twelve levels within +-90 mV for that reason.

### What we know

- The predictive residue is the same with and without float sampling. Fitted per region, its slope is 1.918 to 1.922 in both, 4% below two, which is the finite gain of the amplifier against a feedback factor near 0.27.
- The main residue is where they differ. With Cs on the Cf top its slope is 2.009 in code 0 and 1.995 in codes +1 and -1, with intercepts of -+496.8 mV. With float sampling it is 2.030 in code 0 and 2.000 in the outer regions, with intercepts of -+493 mV. The correction through C1 overshoots in code 0 and the reference step comes out 3 mV short.
- The output common mode is steady in both (0.561 V main and 0.578 V predictive with float sampling at an input common mode of 0.55 V), so the common-mode gain of one is reached.
- Gating the predictive DAC on `done` changed the main residue by less than 0.1 mV at tt, so in stage 1 the previous decision acts only briefly.

### Cause

Not found in that attempt. By charge conservation the differential main residue should not depend on where Cs's top sits while it samples, because that node carries only common mode. The next runs compare the main residue with the switch between T and the summing node replaced by a direct connection in the main sets only, and with the T nodes' parasitic capacitance removed.


## Second attempt

### Design

This attempt gave `mdac_set` float sampling, in the same form as the plain stages. Its netlist is on the branch wip_float of the repository (commit fdc6029), not in `ip/mdac_cds.sp`.

- Cf keeps `top_p` and `top_n`, which `XST*` still reset to `vx` while the set samples.
- The two 75.7 fF units of each Cs share a top node of their own (`tops_p`, `tops_n`). `XSTJ*` joins the two top nodes on the early phase, and `XSGT*` connects each to the summing node on the amplify phase, like `XSG*` for Cf.
- The two units have separate bottoms (`bots_p` and `botsb_p` in the p half) with half-size input and reference switches. Unit a goes to `vrefp` at codes 0 and +1 (gated by `lo`), unit b only at code +1 (gated by `hi`), and the n half takes the opposite reference. At code 0 the two units of each half go to opposite references, so the mean of the Cs bottoms is 0.55 V at every code. The bottom short `XSZ*` and its gating are gone.
- The top nodes carry a 3 fF wire load each, in a wire-load section of the set, so the loop replicas get it too.

Every port of `mdac_set` and `mdac_cds` is unchanged. `bots_p` and `bots_n` are now the bottoms of unit a.

### Cause

Most of the extra gain error comes from the switch that joins the two Cs top nodes. When it opens at the end of sampling, its channel charge goes to the two top nodes. Each top node reaches its input through Cs and the input switches of its half, whose resistance depends on that half's input level. The charge therefore splits unequally between the halves, and the difference stays on Cs as differential charge. The split changes fastest near a differential input of zero, where both input switches sit in their weak zone near mid-rail, and saturates toward full scale, where one switch of each pair is strong. Inside code 0 this shows as a slope error. In the outer regions it is nearly constant, so the fit reads it as a reference step that is a few millivolts short. In the committed cell the Cf and Cs of each half share one top and one reset switch to `vx`, whose other side is a fixed level, so this term is absent. The split itself was not measured; this reading rests on the runs below, chiefly that halving the join halved the error on the converter front end.

The suspects of the first attempt were ruled out on a scratch bench (stage 1 alone with ideal phases, bias and references, 24 DC levels in the three decision regions, about 4 minutes of CPU a run):

| run at tt | code-0 slope, set A / B | outer slopes | intercepts |
|---|---|---|---|
| committed netlist | 1.999 / 2.001 | 1.998 to 1.999 | +-498.4 mV |
| float sampling, join 4 um / 8 um | 2.004 / 2.006 | 1.994 to 1.997 | +-496.5 mV |
| same, no wire load on the top nodes | 2.005 / 2.007 | 1.994 to 1.997 | +-496.7 mV |
| same, ideal switch from the top node to the summing node | 2.013 / 2.014 | 2.000 to 2.004 | +-498.5 mV |
| same, ideal join | 2.003 / 2.004 | 2.002 to 2.006 | +-498.0 mV |

- The parasitic capacitance of the top nodes does not matter, and an ideal switch to the summing node makes code 0 worse, not better.
- With an ideal amplifier (4 mS into 250 kOhm) the summing-node difference after the main phase is below 0.02 mV, so the correction through C1 does its job, and the error is in the charge.
- Delaying the reference switches by 1 ns, so that the top nodes no longer jump before they join the summing node, moved no residue by more than 0.06 mV. Trapezoidal integration gave the same residues as gear within 0.12 mV, so the error is not a numerical loss of charge.
- The split units balance the charge at code 0. With the ideal amplifier the code-0 residues lie within 0.25 mV of 2 Vin, and the output common mode is the same at every code.
- Making single switch classes ideal (the `vx` resets of Cf, C1's switch, the input switches, the summing-node switches) each moved the slopes by up to 1%, in both directions. The residue error of either netlist is a balance of several signal-dependent injection terms, and float sampling added the join's.

On the converter front end the effect is larger than on the scratch bench. A scratch copy of `mdac1_gain` with only 12 code-0 levels, started at 151 ns (`gain0`, about 9 minutes of CPU a run at tt), separated the sets:

| netlist | code-0 slope error, set A / B |
|---|---|
| float sampling, join 4 um / 8 um | 0.733 / 0.796% |
| predictive set as committed, main sets with float sampling, join 4 um / 8 um | 0.920 / 1.007% |
| float sampling, join 2 um / 4 um | 0.311 / 0.388% |

The error comes from the main sets, and halving the join halves it. Read 1.0 ns before the end of the phase instead of 0.2 ns, the same runs give 0.93 / 1.01% and 0.45 / 0.53%, so the edges of stage 2 that fall before the usual read do not cause it.

### Fix

The join is 2 um / 4 um (one finger each), half its first size. A smaller join injects less, but at ss_cold it sits in its weak zone near `vx`, and already at this size it no longer quite equalizes the two top nodes within the sampling phase, so a set remembers its previous code. `mdac_cds_residue` at ss_cold on the schematic shows it at the first code-0 sample after two code -1 samples:

| join | first code-0 sample, error | residue_error_mv |
|---|---|---|
| 4 um / 8 um | +0.95 mV | 0.95 |
| 3 um / 6 um | +0.22 mV | 0.42 |
| 2 um / 4 um | -2.53 mV | 2.53 |

A join of 3 um / 6 um gave 0.613% in `mdac1_gain` at tt and the same failure at ss_cold as 2 um / 4 um (below), so the cell keeps 2 um / 4 um.

### Results

Every run is one `signoff sim` on the schematics of the trial, with `-j 1`. "Float" is the cell as it now stands (join 2 um / 4 um).

| bench | corner | netlist | figures | CPU |
|---|---|---|---|---|
| `mdac_cds_residue` | tt | float | residue_error_mv 0.375 | 64 s |
| `mdac_cds_residue` | ss_cold | float | residue_error_mv 2.53 | 70 s |
| `mdac_cds_residue` | ff_hot | float | residue_error_mv 0.425 | 62 s |
| `mdac1_gain` | tt | float, join 4 um / 8 um | gain_error_pct 0.815, stage 1 from 0.330 to 0.995 V | 910 s |
| `mdac1_gain` | tt | float | gain_error_pct 0.381, stage 1 from 0.329 to 0.991 V | 975 s |
| `mdac1_gain` | tt | float, join 3 um / 6 um | gain_error_pct 0.613, stage 1 from 0.329 to 0.993 V | 944 s |
| `mdac1_gain` | ss_cold | float | gain_error_pct 16.83, stage 1 from 0.307 to 1.116 V | 1057 s |
| `mdac1_gain` | ss_cold | float, join 3 um / 6 um | gain_error_pct 16.77, stage 1 from 0.307 to 1.117 V | 1008 s |
| `loop` | ss_cold | float | phase_margin_deg 33.7 | 274 s |

The loop margins at ss_cold rose, because Cs no longer shares the summing-node switch of Cf and the bottoms no longer float at code 0. Stage-1 predictive loop 69.0, 62.7 and 62.7 deg (differential, common mode, common mode at code 0), stage-1 main loop 67.5, 64.6 and 64.6 deg, stage-2 predictive loop 33.7, 39.0 and 39.0 deg, stage 6 into the flash 57.9, 62.6 and 62.5 deg.

In `mdac1_gain` at tt the output common mode is the same at every code within 1.2 mV, so the common-mode gain is one. Without the first two samples of the window (see below), the runs give:

| corner | netlist | slope error, worst group | residue deviation | stage 1 output | main and predictive common mode |
|---|---|---|---|---|---|
| tt | float | 0.381% (set B, code 0) | 0.347% | 0.340 to 0.773 V | 0.558 V, 0.566 V |
| ss_cold | float | 2.34% (set A, code +1) | 1.67% | 0.307 to 0.757 V | 0.533 V, 0.519 V |

### Open points

- At ss_cold set A has a slope error of 2.0 to 2.3% in both outer regions, while set B and code 0 stay below 1%. The cause is not known. The join size changes it little (2.10% at 3 um / 6 um).
- The first sample of the window comes out with a common mode of 0.74 V at tt and 0.91 V at ss_cold, and the second 30 mV (tt) and 69 mV (ss_cold) above 0.55 V. `mdac1_gain` opens its window at 112.5 ns, while the bias still settles after pd falls at 20 ns. A top node is reset only through the summing node, so a set carries the error of its last amplify phase into its next sample. This sets stage 1's highest output (0.991 V at tt) and the ss_cold gain error of 16.8%.
- The common mode shifts by +8 mV (main) and +16 mV (predictive) at tt and by -17 mV and -31 mV at ss_cold, above the 5 mV a stage that the budget allows. An ideal switch from the top node to the summing node does not change it, so it comes from the other switches on the summing network.
- The layout script no longer builds the cell. With separate top nodes and bottoms each column of the array needs 16 lanes, more than fit beside the plates.

## Status

The trial's `mdac_cds` has float sampling in all three sets. It meets the gain row of `mdac1_gain` at tt (0.381%) and `mdac_cds_residue` at three corners. It misses the gain row at ss_cold, the window for stage 1's output in the start-up samples, and the 5 mV budget for the common-mode shift. The committed cell keeps Cs on the Cf top, and the item stands in `signoff/pending`.
