# Phase margin of 20 degrees at ss_cold

## What failed

The `loop` bench gave 69 deg at tt, 55 deg at ss_hot and only 20 deg at ss_cold, with the stage-2 predictive loop (light load) the worst and every stage-1 case under 50 deg at ss_cold.

## Cause

The switches inside the loop were sized for settling, not for the loop. At ss_cold `vx` sits at 0.575 V and the outputs pass through mid-rail, where both halves of a transmission gate are weak. Two switches are in the loop: the one between the top plates and the amplifier input (in `mdac_cds` only), and the one between Cf and the output. Their resistance adds phase lag near the crossing, which lies between 140 and 740 MHz at ss_cold.

The amplifier is not the limit. With every loop switch of the stage-2 predictive replica made 40 um wide, that loop reached 81 deg at ss_cold in its worst case.

The common-mode injection at code 0 is the hardest case in every replica. The shorted bottom plates of Cs then float, so Cs no longer loads the top plates, the feedback factor rises and the loop crosses at a higher frequency. For the same reason the switch between C1 and `vx` must not be made small to take C1 off the amplifier input. At 2 um it lowered the worst stage-2 margin from 53 to 42 deg.

## Trial

The sizes below were tried on a copy of the cells and are not in the netlist, because they raised the residue gain error at tt past its row (see Residue). The netlist keeps the earlier loop switches, and the row stays pending.

We swept the switches of the replica under test at ss_cold, in the worst case of each loop.

| loop | summing-node switches | Cf switch | margin |
|---|---|---|---|
| stage-2 predictive | 2 um | 40 um | 39.0 deg |
| stage-2 predictive | 4 um | 40 um | 52.7 deg |
| stage-2 predictive | 8 um | 12 um | 52.6 deg |
| stage-2 predictive | 12 um | 12 um | 55.6 deg |
| stage-2 predictive | 8 um | 20 um | 60.0 deg |
| stage-2 predictive | 8 um | 30 um | 63.9 deg |
| stage-2 predictive | 8 um | 40 um | 66.6 deg |
| stage 6 into the flash | none | 12 um | 54.2 deg |
| stage 6 into the flash | none | 20 um | 65.1 deg |
| stage 6 into the flash | none | 40 um | 73.8 deg |

Widths are those of the NMOS, and every PMOS is twice as wide. The summing-node switches are the one between the top plates and the amplifier input (or C1) and the one between C1 and `vx`.

In the trial the Cf-to-output switches were 40 um NMOS and 80 um PMOS in all three sets of `mdac_cds`, and 20 um and 40 um in `mdac`, whose capacitors are smaller. They are drawn in 10 um fingers with the drain on the output. Their charge reaches only the bottom plates, which are released after the amplifier input, so the width costs output load and a slower loop (the stage-1 main loop has a time constant of 2.05 ns at tt). The phase buffers that drive these gates were scaled with them.

A version with 30 um in the predictive set and 12 um in the main sets had less output load and met the margin too (63.9 deg at ss_cold), but its residue gain error at tt was 0.86 % against 0.44 % here, in code 0 of both main sets. The trial therefore kept 40 um in the main sets.

The summing-node switches of `mdac_cds` were 8 um, because 4 um left the stage-2 predictive loop at 53 deg even with a 40 um Cf switch. Their channel charge stays on C1, so the predictive set has half-size dummies on the amplifier input and on the C1 plate, which turn on as its switches turn off. The dummies change the margin by less than 1 deg.

## Result of the trial

| corner | least margin | case |
|---|---|---|
| tt | 85.1 deg | stage 6 into the flash, common mode at code 0 |
| ss_cold | 65.1 deg | stage 6 into the flash, common mode at code 0 |
| ss_hot | 79.0 deg | stage 6 into the flash, common mode at code 0 |
| ff_hot | 85.3 deg | stage 6 into the flash, common mode at code 0 |

At ss_cold the stage-2 predictive loop follows at 69.3 deg.

## Residue

The stage-1 residue was checked on the trial netlist with `mdac1_gain` at tt and ss_cold and with `mdac1_offset` at tt over the first three mismatch samples.

| figure | trial | before the trial |
|---|---|---|
| gain error, tt | 0.44 % (code 0, both sets) | 0.26 % |
| gain error, ss_cold | 4.64 % (set B, code +1) | 4.45 % |
| offset, samples 1 to 3 | 0.71, 1.63, 1.91 mV | 0.26, 0.55, 0.93 mV |
| set difference, samples 1 to 3 | 0.54, 0.08, 0.36 mV | 0.23, 0.41, 0.27 mV |

The offset was about twice that of the earlier netlist in each sample. The dummies cause most of it. Without them (with 30 um and 12 um Cf switches) the same three samples gave 0.30, 0.93 and 1.02 mV, against 0.74, 1.59 and 2.02 mV with them, but the output common mode of the main residue fell from 553 mV to 513 mV (set A, tt), and their margin effect is below 1 deg either way. The offset row is judged over 30 samples, which have not been run on this netlist. Adding or removing devices also changes the mismatch drawn for each sample, so the comparison sample by sample is only a guide.

The margin trial did not lower the gain error at ss_cold, where set A at code -1 and set B at code +1 were the worst. That error came mostly from the top-plate switches (see their note). At tt the trial's gain error failed the 0.4 % limit, and it followed the summing-node and Cf switch sizes rather than the loop time constant.
