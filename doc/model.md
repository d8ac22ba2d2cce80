# Real-number model

`model/foupipe_model.sv` is a real-number model of the converter for Icarus. It takes the differential input as a `real`, gives the fifteen comparator decisions with the timing of the transistor converter, and gives its own corrected code. The logic bench drives `rtl/foupipe_align.sv` from it, and the `model` bench measures SNDR and DNL on it with parameters fitted to block simulations at the same corner.

## Equations

Each stage works on differential voltages. With the input `v` of a stage, its comparators give `hi = v > 125 mV x s + hi_offset` and `lo = v > -125 mV x s + lo_offset`, where `s` is the threshold scale, and the code `d = hi + lo - 1`. The ideal residue of the main set is

    r = gain x v - dac x d + offset        (ideal: 2 v - 0.5 V x d)

and the flash compares the stage-6 residue with 0 and +-250 mV x s.

The amplifier gain over its output window is `A(vo) = A0 (1 + slope x + curve x^2)` with `x = vo - 0.55 V`. Each half is solved on its own, so the error of a half is `(vo - vref) / (beta A(vo))`:

- Stages 3 to 6 take `vref` as the quiet output of the amplifier (its output with vx at the input).
- In stages 1 and 2, the predictive residue `rp = 2 vp - 0.5 V x d` settles with that error, from the previous sample's output, with `tau_pred` over the time left after the decision. The main residue then takes the stored predictive output as `vref`, which gives both the static part, about `r / (beta_main beta_pred A^2)`, and the difference part `(Vo,main - Vo,pred) / (beta_main A)`.
- The settling error of the predictive phase, `e = (rp - start) exp(-T_pred / tau_pred)`, is copied into the main residue with the factor `(2 + 3x) / (3 + x)`, where `x` is the amplifier input capacitance over C1.
- The main phase settles from the common mode with `tau_main` over its own time.

Stage 1 has two main sets that take turns, each with its own gain, DAC step and offset. A main set also keeps a trace of its own previous code: when the code of a set moves from -1 to 0 its residue moves by `change_low`, from 0 to +1 by `change_high`, and the opposite moves take the opposite sign. Stage 2 is the same cell with one main set and takes the set-A terms.

The predictive input of stage 1 and the inputs of both sets are the same sample. Stage 2 decides on the predictive residue of stage 1 and converts its main residue, as the transistor stage does. Every stage adds Gaussian noise at its input from `$dist_normal` with a fixed seed.

The top-plate gate of a main set falls `sample_delay_ns` after the falling clk edge, plus `sample_skew_ns` for set B. The charge on Cs lags the input by

    lag(v) = track_lag_ns + track_weak_ns x exp(-(v / track_width)^2)

where `v` is the differential input level. The model reads the input twice, 0.2 ns apart, ending `track_lag_ns` before the gate edge, and takes `track_weak_ns x exp(-(v / track_width)^2)` times the slope off the second reading. The second term stands for the weak zone of the input transmission gates and the top-plate switch near mid-scale. A negative delay is allowed, because the lag can put the effective instant ahead of the clk edge.

## Interface and timing

| port | direction | description |
|---|---|---|
| clk | in | 40 MHz clock, stage 1 samples at the falling edge |
| pd | in | power-down, high active; every decision output is 0 and the samples in flight are dropped |
| vin | in | differential input in volts, `real` |
| hi[5:0], lo[5:0] | out | +125 mV and -125 mV comparators, stage k in bit k-1 |
| flash[2:0] | out | -250, 0 and +250 mV comparators |
| sample_code[7:0] | out | the model's own corrected code of the sample whose flash just decided |
| sample_ready | out | toggles once for each new sample_code |

Stages 1, 4 and 6 decide `decision_ns` after the falling edge and hold through the next phase 1. Stages 2, 3 and 5 and the flash decide `decision_ns` after the rising edge. A sample's decisions reach `foupipe_align` so that its code appears on the sixth rising edge after the sample, and `model/foupipe_model_tb.sv` checks that code against `sample_code` for every sample.

## Parameters

Parameters are `key = value` lines (spaces around `=`, `#` starts a comment line) in a file named by `+params=FILE`. A missing file, a line of another form, an unknown key or a file without any parameter stops the model with `$fatal`. Without the plusarg every parameter is ideal and the model is an ideal 8-bit quantizer.

| key | meaning | ideal |
|---|---|---|
| `amp_gain`, `amp_gain_slope`, `amp_gain_curve`, `amp_quiet` | amplifier gain over the window and its quiet output | 1e9, 0, 0, 0.55 V |
| `cds_ratio` | amplifier input capacitance over C1 | 0.4 |
| `threshold_scale` | comparator capacitor ratio against its nominal quarter | 1 |
| `stageK_gain`, `stageK_dac`, `stageK_offset` | residue terms of stage K (set A in stage 1) | 2, 0.5 V, 0 |
| `stage1_gain_b`, `stage1_dac_b`, `stage1_offset_b` | residue terms of main set B | 2, 0.5 V, 0 |
| `stageK_change_low`, `stageK_change_high` | code-change terms of stages 1 and 2 | 0 |
| `stageK_beta`, `stageK_tau_ns`, `stageK_settle_ns` | main phase | 0.35 or 0.43, 0, 10 ns |
| `stageK_pred_beta`, `stageK_pred_tau_ns`, `stageK_pred_settle_ns` | predictive phase of stages 1 and 2 | 0.30, 0, 8.5 ns |
| `stageK_noise` | input-referred noise of a sample, V rms | 0 |
| `stageK_hi_offset`, `stageK_lo_offset`, `flash_lo_offset`, `flash_mid_offset`, `flash_hi_offset` | comparator offsets | 0 |
| `sample_delay_ns`, `sample_skew_ns`, `decision_ns` | timing | 0.5, 0, 1.5 ns |
| `track_lag_ns`, `track_weak_ns` | tracking lag away from mid-scale, and its extra part at mid-scale | 0, 0 |
| `track_width` | input level at which the extra lag has fallen to 1/e, V differential | 0.25 |
| `first_set` | main set of the first sample after power-down (0 for A) | 0 |
| `seed` | noise seed | 1 |

## Characterisation

`model/characterise.py` is the `model` bench. It runs two ngspice decks at the corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, reads the capacitors from the netlist, writes `model.params` and runs the model three times:

- `model/amp_char.sp` biases one amplifier from the `bias` cell and sweeps it in open loop into 0.5 pF. The gain over 0.27 to 0.83 V gives `A0`, `slope` and `curve`. An AC run of a copy held at its trip point gives gm and the input capacitance, and `.noise` of a copy closed for DC only gives the input noise density at 10 MHz. The same run gives the bias voltages for the next deck.
- `model/mdac1_residue.sp` is the DC-point transient of `tb/mdac_cds_residue.sp` stretched to 15 samples, five in each decision region, on the `mdac_cds` cell with those bias voltages. The last sample of each set in each region follows a sample of the same set and code, and these fix the gain, DAC step and offset of that set by least squares. The first samples of a set after its code rose give `change_low` and `change_high`. The same run gives the delay from the master phase to the top-plate gate of each set, whose difference is the skew.
- `model/track_lag.sp` drives the same cell with the sine of the sine bench (3.75 MHz, -1 dBFS, 0.55 V common mode, 50 ohm a side) for 34 samples. The decisions stay at code 0, so that the DAC shorts the bottom plates of a set while it amplifies and every tracking phase starts from the same differential zero. At the falling edge of each main set's top-plate gate after the first of that set, the voltage across Cs (both plates, both halves) is read against the source, which gives 32 samples on 32 phases of the sine. A least-squares fit of `gain x source(t - lag(v)) + offset`, linearised about each instant, gives `track_lag_ns` and `track_weak_ns` for every width on a grid of 0.10 to 0.50 V in 10 mV steps, and the width with the least residue is kept. The fit fails if its gain leaves 0.9 to 1.1, its residue exceeds 1 LSB rms, the lag at any level leaves 0 to 3 ns, or the samples do not cover both ends and both slopes near mid-scale.
- The feedback factors follow from Cf, Cs and C1 of `mdac_set` and `mdac_cds`, from Cf and Cs of `mdac_network`, and from the measured input capacitance. The time constants use gm and the loads of the budget (0.6 pF predictive, 0.5 pF main, 0.3 pF in stages 3 to 6), which are not simulated here.
- The noise of a stage is an estimate: kT/C of its set on both halves, the amplifier's .noise density over a noise bandwidth of 1/(4 tau) on both halves, and in stages 1 and 2 the kT/C left on C1, all referred to the stage input.
- The threshold scale is the reference capacitor of the comparator over a quarter of its input capacitors.

The model then converts a coherent -1 dBFS sine of 4096 samples at 2.06 MHz (211 cycles) for `sndr_db`, the same at 19.91 MHz (2039 cycles) for `sndr_nyquist_db`, and a ramp of 32768 samples from -0.51 to +0.51 V for `dnl_lsb`, the largest DNL magnitude of the inner codes. It also prints the tones at fs/2 and fs/2 - fin below full scale, the missing codes of the ramp, and the fitted figures.

The lag is measured against the source, so it includes the 50 ohm resistors, and the pins lag the source by about 50 ps at tt and ss_cold.

We tried the form `1 - 4 v^2` for the extra lag first. At ss_cold it left 1.08 mV rms (1.83 mV at worst), because the lag is flat from 0.3 V outwards and rises steeply inside 0.2 V. The Gaussian leaves 0.26 mV rms there. At tt both forms leave 0.16 mV rms, and the width lands on the end of the grid, where the Gaussian is close to `1 - 4 v^2`.

Not characterised yet: the clock generator's delay from clk to the master phase (so `sample_delay_ns` is the delay after the master phase), comparator offsets (0 without mismatch, the `comp_offset` bench gives them), the outputs' loads and the settling of stages 3 to 6 beyond their budget values, and the main-set mismatch (the bench runs without mismatch).

## Agreement with the transistor sine

After its own figures, `tb/post/sine.py` takes the lines of the run's `run.sp` ahead of `.include cells.spice` as the corner header and the run's `cells.spice` as the netlist, runs the same characterisation, and lets the model convert the 32 inputs that `code_error_lsb` uses, with `first_set` set to the main set of the first of them. It prints the model codes and `agree_pct`, the share of samples whose model and transistor codes differ by at most one code.

The bench's own instants have the measured mean lag taken off, so the model is not given those inputs. The model is given the input and its slope at the common sampling instant itself (the falling clk edge plus the mean top-plate gate delay), and it adds its whole characterised lag. The input pins are kicked as the gate falls, so the value and slope come from a straight line through the pins from 2 ns to 0.5 ns before the instant. Around its own sampling instant the model's input follows that line. The line misses the sine's curvature by at most 0.1 LSB at the peaks. The lag from the source already holds the 50 ps of the pins, so that part is counted twice, which is under 0.15 LSB at the steepest point.

The post step was rerun by hand on copies of the sine run folders of a full sign-off run of commit 2e337b1, with the transistor records unchanged. The added CPU time is that of the three decks, about 130 s at both corners, of which the tracking deck takes 90 s.

| figure | tt | ss_cold |
|---|---|---|
| `agree_pct`, model held at the lagged instant (the CI run) | 100 | 87.5 |
| `agree_pct`, model with its characterised lag | 100 | 100 |
| samples off by one code, with the lag | 11 | 12 |
| bench's mean lag (`tracking_lag_ns`, from the transistor sine) | 0.32 ns | 1.83 ns |
| `track_lag_ns`, `track_weak_ns`, `track_width` | 0.25 ns, 0.17 ns, 0.50 V | 1.37 ns, 1.08 ns, 0.22 V |
| lag at mid-scale and at 0.4 V | 0.42, 0.30 ns | 2.45, 1.40 ns |
| CPU time of the post step | 132 s | 130 s |

At ss_cold the four samples that missed in the CI run (10, 15, 26 and 31, at mid-scale with the largest slope) are now within one code. Those at 10 and 15 match exactly, and the model reads one code low at 26 and 31.

## Results

In the CI run of commit a11dbe6, with the tracking lag and the bootstrapped master switch of stage 1, the `model` bench gave:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db (2.06 MHz) | 47.33 | 47.24 | 47.16 | 47.31 |
| sndr_nyquist_db (19.91 MHz) | 47.13 | 38.70 | 45.00 | 47.27 |
| dnl_lsb | 0.17 | 0.16 | 0.22 | 0.20 |
| `track_lag_ns`, `track_weak_ns` | 0.24, 0.05 | 1.25, 0.26 | 0.47, 0.10 | 0.16, 0.01 |
| `track_width`, V | 0.50 | 0.22 | 0.29 | 0.50 |
| fit residue, uV rms | 53 | 118 | 91 | 73 |
| CPU time of the bench, s | 178 | 185 | 174 | 182 |

The `sndr` row is met at every corner. The `sndr_nyquist` stretch row misses at ss_cold (38.70 dB against at least 44), from the weak zone of the input switches that remains. Before the master switch was bootstrapped, the same bench gave 42.36 and 26.83 dB at ss_cold with an extra lag of 1.08 ns at mid-scale (CI run of commit 5069bf7). The extra lag of 0.26 ns now is about 0.4 LSB of error at the steepest point of the 2.06 MHz sine and about 3.6 LSB at 19.91 MHz, and the distortion grows with frequency. The transistor sine bench runs at 3.75 MHz only, so no transistor run checks the model at 19.91 MHz. The lag is taken as first order in the slope, which holds while the input moves little within one lag (the product of the angular frequency and the 1.50 ns lag at mid-scale is 0.19 at 19.91 MHz at ss_cold).

The runs below were made without the tracking lag, on the schematics of the working tree before it was added. One `signoff sim signoff/foupipe.toml model --corner C` run at each corner gave:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db (2.06 MHz) | 47.61 | 46.56 | 47.46 | 47.37 |
| sndr_nyquist_db (19.91 MHz) | 47.56 | 47.06 | 47.32 | 47.30 |
| dnl_lsb | 0.17 | 0.15 | 0.21 | 0.21 |

The other figures of the tt and ss_cold runs without the lag:

| figure | tt | ss_cold |
|---|---|---|
| amplifier gain at mid-window, dB | 44.4 | 47.0 |
| least gain over 0.27 to 0.83 V, dB | 40.5 | 43.4 |
| stage-1 gain error set A, B (settled samples), % | 0.024, 0.012 | 0.048, 0.040 |
| stage-1 DAC error set A, B, % | 0.16, 0.17 | 0.13, 0.12 |
| set offset difference, mV | 0.019 | 0.0004 |
| change_low (code -1 to 0), mV | 0.11 | 3.6 |
| stage-1 noise estimate, uV rms | 571 | 527 |
| CPU time of the bench, s | 51 | 52 |

The ss_hot and ff_hot runs took 50 and 51 s of CPU time.

An ideal quantizer scores 48.75 dB in the same record, so the model loses about 1.1 dB at tt, mostly to the noise estimate. At ss_cold the code-change term of 3.6 mV takes another dB, the mechanism behind the stage-1 gain error row at that corner.

The planted fault `tests/faults/c1_main_phase.patch` joins the main sets straight to the amplifier inputs, so C1 no longer corrects the main phase. In a patched copy of the project the bench measured a stage-1 gain error of 0.93% and a DAC error of 1.17% at tt, and SNDR fell from 47.61 to 46.51 dB. At ff_hot the same copy gave a gain error of 1.28% and 45.49 dB against 47.37 dB without the fault. The fault therefore fails the `sndr` row at ff_hot but not at tt, because a 1% error in stages 1 and 2 costs an 8-bit converter only about a dB. In the CI run of commit a11dbe6 the patched copy gave 46.24, 47.21, 45.76 and 45.24 dB at tt, ss_cold, ss_hot and ff_hot, so the fault fails the `sndr` row at ss_hot and ff_hot, and the sign-off counts it as caught.

A main-set offset difference of 1.35 mV, the worst mismatch sample of the stage-1 offset run, was put into the tt parameters of the run above (`stage1_offset_b` raised by 1.35 mV). The fs/2 tone rose from -91.5 to -62.8 dBFS and SNDR fell from 47.61 to 46.94 dB, so both stay within -60 dBFS and 46 dB.

### Predictive phase cut by 2 ns

We compared the model's stage-1 main residue with the `mdac1_gain` bench at ss_hot, once with full phases and once with phase 2 cut by 2 ns (the `make mdac1-predictive-cut` run). The figure on both sides is `gain_error_pct`, the main residue error against 2 Vin - 0.5 V x code.

For the model, a testbench outside the project drove `foupipe_model` with the 32 levels of the bench in its alternating order, after four samples at zero. The ramp ends at exactly -0.5 and +0.5 V, and set B takes the first level, as in the transistor runs. After each sample the testbench read the stored stage-1 main output and code, and the functions of `tb/post/mdac1_gain.py` gave the figures. The parameters are those of the `model` run below with every noise term at zero, because the transistor benches are noiseless transients. For the cut, `stage1_pred_settle_ns` was lowered from 8.5 to 6.5 ns.

| run | command | CPU time |
|---|---|---|
| transistor, full phases | `signoff sim signoff/foupipe.toml mdac1_gain --corner ss_hot -j 1` | 7.3 min |
| transistor, phase 2 cut | `signoff sim signoff/foupipe.toml mdac1_gain --corner ss_hot --at cut=2e-9 -j 1` | 7.1 min |
| model parameters | `signoff sim signoff/foupipe.toml model --corner ss_hot` | 50 s |
| model, full phases and cut | the residue testbench with the parameters of that run | under 1 s each |

| gain_error_pct | transistor | model | model against transistor |
|---|---|---|---|
| full phases | 0.332 | 0.202 | -39% |
| phase 2 cut by 2 ns | 0.399 | 0.237 | -41% |
| change caused by the cut | +0.068 | +0.034 | -49% |

The model does not agree within 20% with the transistor stage, either in the absolute figure or in the effect of the cut.

Most of the transistor change comes from the first level of the ramp (-0.5 V on set B, after the samples at zero). Its residue moved by 0.82 mV with the cut, which alone raises the set-B slope error at code -1 from 0.289 to 0.399%. Without that sample the transistor figure would rise by only 0.012 points. In the model the same sample moved by -0.09 mV.

On the other samples the transistor residue changed by -0.20 mV per volt of output swing from the previous sample, so the cut leaves more of the previous output in the main residue. The model's copied predictive error has about the same size but the opposite sign (+0.18 mV per volt). Lengthening the model's main phase by the same 2 ns, as the cut does in the bench, changed no figure in the table.

The most likely reason is the model's missing history terms. Its only memory of the previous sample is the code-change term and the predictive settling from the previous output, while the characterisation fits the residue on samples that follow one of the same set and code. Every sample of the bench's ramp follows a large swing, which may also be why the model is about 40% low with full phases. The model was not tuned to this record.
