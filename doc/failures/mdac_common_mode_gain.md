# Common-mode gain of two in the plain stages

## What failed

In `mdac` the Cs and Cf of each half shared the top plate, which sampled against `vx`. At a decision of +1 or -1 the Cs bottoms went to `vrefp` and `vrefn`, whose mean is fixed at 0.55 V, so the output common mode was 2 Vcm,in - 0.55 V. Stages 3 to 6 doubled what the stages before had lost, and the full-scale ramp at ss_cold took stage 6 down to 0.029 V.

## Cause

Cs sampled the common mode of its input against a fixed level and gave it back against another fixed level. Only code 0, with shorted floating bottoms, passed the common mode with a gain of one.

## Fix

Float sampling. Cf keeps the summing node, which is reset to `vx` while sampling. Cs has a top node of its own (T), which is joined to T of the other half while sampling and to the summing node while amplifying, so Cs samples only the differential input. Each Cs is split into two 50 fF halves with their own reference switches. At code 0 one half goes to `vrefp` and the other to `vrefn`, so the mean of the bottoms is 0.55 V at every code and no short switch is needed. Cf is drawn from the same two units so that it matches Cs.

## Result

`stage_check` (stage 3 loaded by stage 4, 16 levels from alternate ends, input common mode 0.55 V) after the fix and the DAC gating of the next note:

| corner | shift at code -1 | code 0 | code +1 |
|---|---|---|---|
| tt | +20.0 mV | +20.7 mV | +19.9 mV |
| ss_cold | +8.1 mV | +8.2 mV | +8.3 mV |

The shift no longer depends on the code, but it is above the 5 mV per stage that the window allows. Over six stages it walks the outputs out of 0.27 to 0.83 V.

## Constant shift from switch charge

### Cause

The summing node and T float together while the stage amplifies, so any charge that a switch leaves on them moves the output common mode by that charge over Cf. We ran a scratch bench with stage 3 alone at code 0 (no stage 4, `done` from the amplify phase through a 1 ns delay, about 80 s of CPU a run) and scaled one switch pair at a time to a quarter of its width:

| run | tt | ss_cold |
|---|---|---|
| cell as drawn | +19.0 mV | +3.5 mV |
| T switch at a quarter | +3.5 mV | -9.6 mV |
| summing-node reset at a quarter | +15.2 mV | +12.7 mV |
| T join at a quarter | +19.3 mV | +3.6 mV |

Scaled to the full switches this gives:

- The T switch adds +20.7 mV at tt and +17.4 mV at ss_cold. It takes its whole channel and overlap charge from the summing network when it closes. When it opens, T keeps its share, and the share that goes to the summing node is lost in the reset.
- The summing-node reset adds +5.1 mV at tt and -12.3 mV at ss_cold. Its NMOS opened last. At tt the NMOS left electrons on the summing node, and at ss_cold, where it is almost off near `vx`, the PMOS holes stayed there.
- The T join adds nothing, because it gives back to T the charge it took from T.

The reset is the term that moves with the corner, so no dummy sized once could cancel the sum at tt and at ss_cold.

### Fix

In the changed cell the reset PMOS opens one inverter after the reset NMOS. Two inverters are added to the early-phase buffer, the first drives the reset PMOS gates, and the second feeds the input-switch gate, so the input switches still open after every top-plate switch. The PMOS conducts at every corner, so it drains the NMOS charge to `vx` and leaves only its own, which offsets the T switch share. The scratch bench gives +1.9 mV at tt and -1.1 mV at ss_cold.

Other remedies that were run:

| remedy | result |
|---|---|
| half-size dummies on the summing node, driven by the inverted amplify phase | scratch bench -1.0 mV at tt, -13.1 mV at ss_cold, since the reset term stays |
| reset at a quarter of its width, with those dummies | the reset no longer settles at ss_cold (up to 8 mV left on the summing node), gain error 13.8% |
| reset order changed, with eighth-size dummies | `stage_check` -5.9 mV mean at tt and at ss_cold |

### Result

`stage_check` at input common mode 0.55 V, before and after the change of reset order, with the cell as drawn before and the changed cell after (about 11 minutes of CPU a run). The shift is the largest of the 16 samples.

| corner | shift before | shift after | mean after, codes -1, 0, +1 | gain error before | gain error after | output range after |
|---|---|---|---|---|---|---|
| tt | 20.9 mV | 1.3 mV | +0.6, +0.8, +0.6 mV | 2.93% | 2.89% | 0.306 to 0.794 V |
| ss_cold | 11.5 mV | 3.8 mV | 0.0, -1.3, +0.4 mV | 3.16% | 3.35% | 0.307 to 0.795 V |
| ss_hot | not run | 1.8 mV | -0.1, -0.6, 0.0 mV | not run | 3.50% | 0.308 to 0.793 V |
| ff_hot | not run | 4.7 mV | -3.6, -3.7, -3.7 mV | not run | 3.96% | 0.305 to 0.790 V |

Before the change the outputs spanned 0.324 to 0.814 V at tt and 0.314 to 0.801 V at ss_cold.

The common-mode gain was measured with the changed cell at tt by moving the input common mode (`stage_check` with `cm` at 0.50 and 0.60 V, about 8 minutes of CPU a run):

| input common mode | mean output common mode | largest shift | gain error | output range |
|---|---|---|---|---|
| 0.50 V | 0.5021 V | 2.8 mV | 2.92% | 0.257 to 0.748 V |
| 0.55 V | 0.5507 V | 1.3 mV | 2.89% | 0.306 to 0.794 V |
| 0.60 V | 0.5992 V | 2.3 mV | 3.05% | 0.355 to 0.842 V |

The common-mode gain is 0.971 on either side of 0.55 V. It stays below one because the parasitic capacitance of the summing node and T holds part of the sampled charge, so an error at the input of a stage shrinks slightly in each later stage.

The loop bench at ss_cold gives 57.9 deg differential and 62.7 deg common for the stage-6-into-flash replica, with the changed cell and with the cell as drawn alike (about 4 minutes of CPU a run). The replica holds the early phase low, so the added inverters only load the supply there.

The gain error at ss_cold rose from 3.16% to 3.35%, so at first the change was kept out of `mdac`. Read 0.9 ns before the end of the amplify phase, the tt gain error rises as well, from 2.92% to 3.17%. After the change the residue at code -1 moves up by 1 to 2 mV and at code +1 down by as much, while at code 0 it does not move, as if the reference step had grown by about 0.3%. Part of it may follow the output common mode, which moved 20 mV lower toward the weaker end of the amplifier window. The eighth-size dummies, which put the common mode 6 mV lower again, gave 3.22% at tt with the same early read. This is not explained yet.

The residue is read 0.5 ns before the end of the amplify phase, after the early phase of stage 4 has fallen (0.61 ns before the end at tt, 0.77 ns at ss_cold), so the switch edges of stage 4 reach the read. Read 0.9 ns before the end instead, the mean shift before the change was 16.6 mV at tt and 2.8 mV at ss_cold (20.1 and 8.2 mV at the usual read). After the change it was -0.3 mV at ss_cold at either read. The spread of about 6 mV between samples at ss_cold stays at both reads and is not explained yet.

### In the cell

The change is now in `mdac`. A stage gain error of 3.4% in stage 3 is divided by the gain of stages 1 and 2 before it reaches the input, while a shift of 20 mV a stage adds up over four stages and is what takes the outputs toward the window's ends. `stage_check` on the cell itself (10 to 11 minutes a run, four runs sharing the machine with other work):

| corner | largest shift | mean, codes -1, 0, +1 | gain error | output range |
|---|---|---|---|---|
| tt | 1.3 mV | +0.6, +0.8, +0.6 mV | 2.88% | 0.306 to 0.794 V |
| ss_cold | 4.0 mV | -0.2, -1.5, +0.2 mV | 3.37% | 0.307 to 0.795 V |
| ss_hot | 1.8 mV | -0.1, -0.7, 0.0 mV | 3.52% | 0.308 to 0.793 V |
| ff_hot | 4.5 mV | -3.5, -3.6, -3.6 mV | 3.96% | 0.305 to 0.790 V |
