# Stage output window in a full-scale ramp

Every residue amplifier must keep its output between 0.27 and 0.83 V per half at ss_cold while it amplifies. Outside that range one of the cascodes leaves saturation and the gain falls below the 40 dB that the error budget assumes. The window holds a full-scale residue of 250 mV per half around 0.55 V plus 30 mV of common-mode drift by stage 6 (design review, case R1). This note records the output of every stage in a full-scale ramp at ss_cold.

## Bench

We drive the whole converter, with the alignment logic in d_cosim, from a stepped differential ramp.

- The input has 32 levels from exactly -0.5 V to exactly +0.5 V differential around 0.55 V, one level a clock cycle, through 50 ohm per side. Each level is applied in the middle of phase 2 and sampled at the end of the next phase 1.
- The input stays at mid-scale for the first 12 cycles while the bias settles. pd is released at 5 ns.
- Each output is read 0.5 ns before the clk edge that ends an amplifying phase of a ramp level, so only settled values count. Stages 1, 3 and 5 amplify their main residue while clk is high, and stages 2, 4 and 6 while clk is low. Stages 1 and 2 also amplify their predictive residue in the other phase, and those phases count as well.
- The post script prints the highest and lowest output of each stage over both halves (`stage1_high_v` to `stage6_low_v`) and over all stages (`window_high_v`, `window_low_v`). It writes the split by half and phase, with the output common mode, to `peaks.csv` in the run folder.

The deck sets `rshunt=1e9`. Without it the operating point of the whole converter fails at ss_cold because every stepping method ends in NaN, and the sine deck fails the same way at this corner. A 1 GOhm shunt moves a 150 fF plate at 0.5 V by less than 0.1 mV in a cycle.

## Run

| Item | Value |
|---|---|
| Command | `make ramp-peaks`, which runs `signoff sim tb/ramp_peaks.toml ramp_peaks --corner ss_cold --out build/peaks/sim -j 1` |
| Corner | ss_cold (ss, 1.14 V, -20 C, passives wcs) |
| Netlists | schematics of every cell with estimated wire loads |
| Cells | as in commit 9c43bf6, except clockgen, which still had the earlier early-phase lead of 0.38 ns |
| Date | 20 December 2026 |
| CPU time | 25.6 min on one thread for 1,250 ns of transient |

## Results

| Stage | Phase | p high (V) | p low (V) | n high (V) | n low (V) | Mean common mode (V) | Inside |
|---|---|---|---|---|---|---|---|
| 1 | predictive | 0.796 | 0.336 | 0.770 | 0.312 | 0.555 | yes |
| 1 | main | 0.770 | 0.313 | 0.754 | 0.286 | 0.534 | yes |
| 2 | predictive | 0.773 | 0.383 | 0.734 | 0.331 | 0.558 | yes |
| 2 | main | 0.725 | 0.357 | 0.684 | 0.278 | 0.521 | yes |
| 3 | main | 0.627 | 0.344 | 0.648 | 0.266 | 0.490 | no |
| 4 | main | 0.606 | 0.206 | 0.597 | 0.251 | 0.449 | no |
| 5 | main | 0.550 | 0.081 | 0.572 | 0.102 | 0.372 | no |
| 6 | main | 0.489 | 0.040 | 0.546 | 0.029 | 0.265 | no |

The run printed `window_high_v = 0.796194` (stage 1, p half, predictive phase) and `window_low_v = 0.0289599` (stage 6, n half).

Stages 1 and 2 stay inside the window, with 16 mV and 8 mV to spare at the low end. Stages 3 to 6 leave it at the low end, stage 3 by 4 mV and stage 6 by 240 mV, where its output sits within 30 mV of vss. No stage comes near the upper limit.

The codes of the 32 levels run from 13 to 250, where an ideal converter gives 0 to 255.

## Common-mode drift

The low end is set by the common mode and not by the residue. The mean output common mode falls from 0.534 V after stage 1 to 0.265 V after stage 6, and single samples of stage 6 reach 0.038 V. Two effects add up:

- Each stage lowers the common mode by about 10 to 30 mV at ss_cold. The window allows 5 mV per stage.
- With a decision of +1 or -1 the Cs bottom plates go to vrefp and vrefn, whose mean is fixed at 0.55 V. The output common mode is then 2 Vcm,in - 0.55 V, so the input's common-mode error is doubled. Only a 0 decision passes it with a gain of one. Over its +1 decisions in the ramp, stage 4 took a mean input error of -54 mV to -118 mV at its output, and stage 5 took -131 mV to -262 mV.

Because every +1 or -1 decision doubles what the stages before have lost, a smaller drift per stage alone is unlikely to hold stage 6 inside the window. Either the output common mode of each stage is held to 0.55 V, or the references of each stage follow its input common mode.

## Stage 1 error after the first step

The first sample that each capacitor set of stage 1 takes after the 0.5 V step from mid-scale to the first level is off by +52 to +69 mV differential (the predictive set at level 0, the two main sets at levels 0 and 1). At later levels, where the input moves by 32 mV a cycle, the error is -10 to -27 mV. This points to a memory of the previous sample in each set and should be checked with a bench of stage 1 alone.

## Rerun with float sampling in stages 3 to 6

We reran `make ramp-peaks` at ss_cold on the cells of this landing: float sampling, the DAC gated on `done` and the reset PMOS opened after the NMOS in `mdac`, and `mdac_cds` as one set subcircuit used three times, still with Cs on the Cf top. The run took about 40 minutes of wall time while seven other runs shared the machine.

| Stage | Phase | p high (V) | p low (V) | n high (V) | n low (V) | Mean common mode (V) | Lowest common mode (V) | Inside |
|---|---|---|---|---|---|---|---|---|
| 1 | predictive | 0.785 | 0.294 | 0.786 | 0.290 | 0.540 | 0.534 | yes |
| 1 | main | 0.776 | 0.273 | 0.774 | 0.276 | 0.528 | 0.522 | yes |
| 2 | predictive | 0.760 | 0.280 | 0.753 | 0.274 | 0.529 | 0.508 | yes |
| 2 | main | 0.735 | 0.223 | 0.725 | 0.234 | 0.499 | 0.474 | no |
| 3 | main | 0.728 | 0.226 | 0.716 | 0.241 | 0.498 | 0.471 | no |
| 4 | main | 0.714 | 0.238 | 0.703 | 0.256 | 0.498 | 0.470 | no |
| 5 | main | 0.690 | 0.260 | 0.678 | 0.285 | 0.497 | 0.469 | no |
| 6 | main | 0.640 | 0.307 | 0.634 | 0.341 | 0.498 | 0.470 | yes |

The run printed `window_high_v = 0.78626` (stage 1) and `window_low_v = 0.22249` (stage 2, main residue).

Stages 3 to 6 now pass the common mode on unchanged, within 1 mV from stage 3 to stage 6, where the first cut lost 10 to 30 mV a stage and doubled it at every decision of +1 or -1. Stage 6 stays inside the window. The low end is now set by stage 2: its main residue takes the common mode from 0.528 V to 0.499 V on average, and to 0.474 V at its lowest, because `mdac_cds` still gives the common mode a gain of two at codes +1 and -1. Stages 2 to 5 then leave the window at the low end by up to 48 mV at the full-scale ends, while the -1 dBFS sine keeps every stage inside it (rows `stage_window_low` and `stage_window_high`). Float sampling in `mdac_cds`, which stands in `signoff/pending` under `mdac_cds_structure`, removes this doubling.
