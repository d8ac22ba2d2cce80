# foupipe datasheet

foupipe is an 8-bit, 40 MS/s pipelined analog-to-digital converter hard macro on IHP SG13G2 at 1.2 V, made for the pixel-rate readout of a VGA image sensor. It samples a 1 V peak-to-peak differential input without a front-end sample-and-hold. Six pseudo-differential 1.5-bit stages and a 2-bit flash follow, and stages 1 and 2 use time-shifted correlated double sampling (CDS), so a cascoded-inverter amplifier with about 40 dB of gain does the work of an op-amp. The converter powers down during frame blanking and gives valid codes again within one line-blanking interval. A data-valid flag marks the first code that may be used after power-down is released.

The technique follows J. Li and U.-K. Moon, "A 1.8-V 67-mW 10-bit 100-MS/s Pipelined ADC Using Time-Shifted CDS Technique", IEEE Journal of Solid-State Circuits, 2004 (Sections II and III).

## Block diagram

```
 vinp/vinn ──► [master switch] ──► stage 1 ──► stage 2 ──► stage 3 ─► ... ─► stage 6 ──► flash
                                   CDS         CDS         plain             plain       3 comparators
                                      │           │           │                 │           │
                                      └───────────┴─── decisions (15) ──────────┴───────────┘
                                                                │
                                   alignment, correction and data-valid logic (clk, pd) ──► code[7:0], valid

 bias: iref ──► amplifier and cascode biases, vx, power-down
 clockgen: clk ──► non-overlapping phases, held low in power-down
```

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog in | input, 0.55 V common mode, 1 V p-p differential full scale |
| vrefp, vrefn | analog in | references, 0.80 V and 0.30 V, each decoupled at the pin |
| iref | analog in | 10 uA bias current into the pin; shunted to vss in power-down |
| clk | digital in | 40 MHz sample clock, 50% duty cycle |
| pd | digital in | power-down, active high, asynchronous; must be high while the supplies ramp |
| code[7:0] | digital out | offset binary, 0 at -full scale, 128 at 0 V |
| valid | digital out | cleared as soon as pd rises, high again 26 clk cycles after pd falls |
| vdda | supply | amplifiers, bias, comparator input stages |
| vddd | supply | clock generator, switch drivers, logic |
| vss | ground | |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply, vdda and vddd | 1.14 | 1.2 | 1.26 | V |
| temperature | -20 | 27 | 85 | C |
| sample rate | | 40 | | MS/s |
| input common mode | 0.525 | 0.55 | 0.575 | V |
| reference difference vrefp - vrefn | | 0.5 | | V |
| bias current into iref | | 10 | | uA |

The corners of the tables below are tt (1.2 V, 27 C), ss_cold (1.14 V, -20 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C). Passives follow the transistors at the slow and fast corners. Mismatch rows use 30 fixed-seed samples at tt.

## Specification

Every figure gives its source. Transistor figures come from ngspice on the schematics with junction areas and estimated wire loads ("schematic"), or on the extracted stage-1 MDAC ("extracted layout"). Long records (SNDR, DNL) come from the real-number model, whose parameters are fitted to block simulations at the same corner ("model"). Noise in the model is an estimate from .noise and kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient.

The table is written by `doc/tables.py` (`make datasheet`) from the `spec/values.csv` and `spec/table.md` that `signoff run signoff/foupipe.toml` leaves in `build/signoff/foupipe`, and names that run in its first line. For each row, min and max are taken over the corners that the row names, or over the 30 samples of a mismatch row, and typ is the tt figure. A row marked stretch gates nothing.

<!-- BEGIN TABLE: written by doc/tables.py; do not edit by hand -->
Figures of the CI run of commit a11dbe6.

| parameter | min | typ (tt) | max | unit | limit | worst at | source | status |
|---|---|---|---|---|---|---|---|---|
| stage-1 main residue gain error over the full residue range, in transient, from the extracted layout | 0.2541 | 0.2541 | 1.83 | % | at most 0.4 | ss_cold | schematic | missed on the schematic |
| stage-1 differential output offset after CDS, untrimmed, across the mismatch run at the typical corner, from the extracted layout | 0.138 |  | 1.485 | mV | at most 3 | tt sample 25 | schematic | met on the schematic |
| input-referred threshold error, untrimmed, across the mismatch run at the typical corner, on transistors | 1.75 |  | 17.75 | mV | at most 50 | tt sample 11 | schematic | met on the schematic |
| 32-sample coherent sine against an ideal quantizer after gain and offset fit, on transistors | 1 | 1 | 1 | LSB | at most 2 | tt | schematic | met on the schematic |
| 32-sample coherent sine against an ideal quantizer after gain and offset fit, on transistors | 1 | 1 | 1 | LSB | at most 3 | tt | schematic | met on the schematic |
| share of the sine's samples where model and transistor codes agree within 1 LSB, model parameters from block simulations at the same corner | 100 | 100 | 100 | % | at least 95 | tt | schematic | met on the schematic |
| from power-down release until every later code is within 1 LSB of steady state, on transistors | 256.5 | 381.5 | 406.5 | ns | at most 1000 | ss_cold | schematic | met on the schematic |
| total supply power while converting at 40 MS/s, on transistors | 4.492 | 4.492 | 4.492 | mW | at most 6 | tt | schematic | met on the schematic |
| analog supply current in power-down, from a transient, on transistors; the fast hot corner is the binding one | 0.3031 | 1.033 | 9.357 | uA | at most 20 | ff_hot | schematic | met on the schematic |
| MDAC amplifier loop in its predictive and main amplifying configurations, with the next stage as load | 21.75 | 71.04 | 81.02 | deg | at least 60 | ss_cold | schematic | missed on the schematic |
| bias outputs within 1% of their final values after power-down release and after a supply ramp | 214.9 | 243.9 | 315.4 | ns | at most 500 | ss_cold | schematic | met on the schematic |
| -1 dBFS, 2 MHz, on the model with block parameters from the same corner; noise from .noise is an estimate | 47.16 | 47.33 | 47.33 | dB | at least 46 | ss_hot | model | met on the schematic |
| -1 dBFS near 20 MHz, on the model | 38.7 | 47.13 | 47.27 | dB | at least 44 | ss_cold | model | missed on the schematic (stretch) |
| largest DNL magnitude, on the model | 0.165 | 0.1664 | 0.223 | LSB | at most 0.5 | ss_hot | model | met on the schematic (stretch) |
| self-checking bench of the alignment, correction and data-valid logic around the model | 0 | 0 | 0 |  | at most 0 | tt | logic | met |
| outputs that are unknown after reset | 0 | 0 | 0 |  | at most 0 | tt | logic | met |
| router violations after the stock OpenROAD flow on sg13g2_stdcell | 0 | 0 | 0 |  | at most 0 | tt | logic | met |
| worst setup slack over the slow and fast corners with a 5% derate | 7.069 | 7.069 | 7.069 | ns | at least 0 | tt | logic | met |
| worst hold slack over the slow and fast corners with a 5% derate | 0.093 | 0.093 | 0.093 | ns | at least 0 | tt | logic | met |
| least small-signal gain of the amplifier over a 0.27 to 0.83 V output window, loaded by 0.5 pF, biased by the bias cell | 36.18 | 39.8 | 43.47 | dB | at least 40 | ff_hot | schematic | missed on the schematic |
| larger threshold error of the two stage comparators without mismatch, at every corner | 0.25 | 0.25 | 0.75 | mV | at most 10 | ss_hot | schematic | met on the schematic |
| lowest output of any stage while it amplifies, over both halves, in the 32-sample sine | 0.3267 | 0.352 | 0.3665 | V | at least 0.27 | ss_cold | schematic | met on the schematic |
| highest output of any stage while it amplifies, over both halves, in the 32-sample sine | 0.7304 | 0.7572 | 0.7819 | V | at most 0.83 | ff_hot | schematic | met on the schematic |
| codes of the wake record flagged valid that lie more than 1 LSB from the steady state, on transistors | 0 | 0 | 0 |  | at most 0 | tt | schematic | met on the schematic |
| power of the alignment and data-valid logic at 40 MHz from the flow's final report, inputs toggling as in the 32-sample sine | 0.254 | 0.254 | 0.254 | mW |  | tt | logic | measured (stretch) |
<!-- END TABLE -->

Note on the table: the two stage-1 rows that read "from the extracted layout", the residue gain error and the offset after CDS, were run on the schematic, so neither is signed off as the specification asks, whatever its status; see the last paragraph of this section.

foupipe is not signed off. Three binding rows are still missed, and each stands in `signoff/pending` with its reason:
- The stage-1 residue gain error is 1.83% at ss_cold against 0.4% (0.25% at tt, 0.39% at ss_hot, 0.29% at ff_hot). The figure is set by the first sample after the bench's flush at zero input, whose error follows the state that the stage starts from; every other sample lies within 3.3 mV.
- The phase margin of the stage-2 predictive loop is 21.7 deg at ss_cold and 58.4 deg at ss_hot against 60 deg, because the transmission gates inside the loops have little overdrive near mid-rail there.
- The amplifier gain at the window ends is 36.2 dB at ff_hot, 37.3 dB at ss_hot and 39.8 dB at tt against 40 dB.

The sine row also runs on the drawn core: `signoff run signoff/foupipe_drawn.toml` runs the sine bench at ss_cold on the whole converter with stages 1 and 2 from the extracted layout of the stage-1 MDAC and every other cell on its schematic. In the same CI run it gave 2 LSB against 3 LSB. That row is not in the table above, which comes from `signoff/foupipe.toml`.

Two further rows are not signed off. The specification takes the stage-1 residue gain error and the stage-1 offset after CDS from the extracted layout, but the converter's configuration still runs both on the schematic with estimated wire loads, and each stands in `signoff/pending` (`mdac_cds_layout`) for that reason. The offset row gives 1.48 mV on the schematic against 3 mV. On the extracted core of the same commit, `mdac1_offset` gave 0.35 mV at tt without mismatch and 1.98 mV at most over the 30 samples, in two runs outside CI (`doc/failures/sine_drawn_tracking.md`); the residue gain error has not been run on the extracted core.

## Timing

Stage 1 samples on the falling clk edge. Its main sets use bottom-plate sampling, so a sample is frozen when the top-plate switch of its set opens, about 0.6 ns after the falling edge. The switches and Cs form a low-pass filter, and the voltage across Cs lags the input pins by a tracking lag that depends on the corner and a little on the input level. The NMOS of the master switch is bootstrapped, so the master's part of the lag is the same at every level, and what grows towards mid-scale comes from the input switches of the sets.

| quantity | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| top-plate gate after the falling clk edge | 0.62 ns | 0.84 ns | 0.88 ns | 0.48 ns | sine bench |
| mean tracking lag of the voltage across Cs, 3.75 MHz | 0.19 ns | 1.24 ns | 0.41 ns | 0.09 ns | sine bench |
| tracking lag at mid-scale, and far from it | 0.29, 0.24 ns | 1.50, 1.25 ns | 0.57, 0.47 ns | 0.17, 0.16 ns | model characterisation |
| skew between the two stage-1 main sets | 0.02 ps | 0.39 ps | 0.02 ps | 0.02 ps | sine bench |
| top-plate gate and mean tracking lag, stages 1 and 2 from the extracted layout | | 1.04, 1.33 ns | | | sine bench of `signoff/foupipe_drawn.toml` |

Each code leaves the logic on a rising clk edge, the sixth after the falling edge that sampled its input, so the latency is 5.5 clock cycles (137.5 ns at 40 MHz) plus the clock-to-output delay of the logic. `code` is offset binary, and the redundancy of the 1.5-bit stages is removed by the logic, so the code spans exactly 0 to 255.

| event | time | notes |
|---|---|---|
| pd rises | `valid` and `code` cleared within gate delays | asynchronous |
| pd falls | clocks resume on the first whole phase | the bias restarts within 315 ns at every corner |
| codes within 1 LSB of steady state | 381 ns (tt), 406 ns (ss_cold), 381 ns (ss_hot) and 256 ns (ff_hot) | wake bench, transistors |
| `valid` rises | on the 26th rising clk edge after pd falls, 625 to 650 ns | 675 ns at most when the release meets a clk edge |

The flag leaves at least 194 ns of margin over the slowest measured wake, 406 ns at ss_cold plus one cycle for a release elsewhere in the cycle. In the wake bench, no code flagged valid lay more than 1 LSB from the steady state at any corner, and `make wake-valid` gave the same with 200 ns of power-down at tt (`doc/logic.md`).

## Power and power-down

| quantity | value | corner | source |
|---|---|---|---|
| converter, vdda and vddd, 40 MS/s, 32-sample sine | 4.49 mW (4.08 to 4.94 mW over the corners) | tt | sine bench, transistors |
| alignment and data-valid logic, 40 MHz, sine activity | 0.254 mW | typical Liberty corner | OpenROAD flow report |
| converter with its logic | 4.75 mW, against 6 mW | tt | goal of the sign-off run |
| vdda in power-down | 9.36 uA, against 20 uA | ff_hot | wake bench, transistors |

The budget sets 240 uA for each of the 12 amplifiers. In power-down the bias cell shuts every mirror and shunts iref to vss, the clock generator holds every phase low, and the comparators stay in reset, so only leakage remains. pd must be high while the supplies ramp, because the macro has no power-on reset.

## Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so every noise figure here is an estimate. The model's characterisation takes kT/C of each capacitor set on both halves, the amplifier's .noise density over a noise bandwidth of 1/(4 tau), and in stages 1 and 2 the kT/C left on C1, all referred to the stage input. At tt this gives 0.57 mV rms (0.53 to 0.62 mV over the corners) at the stage-1 input, against 1.13 mV rms of quantization noise. The model adds this noise to every sample with a fixed seed, so the SNDR rows include it.

## Layout

Only the stage-1 MDAC (`mdac_cds`) is drawn so far, with Magic from the kit's device generators. Its twelve set capacitors and C1 are 28 units of 75 fF in one common-centroid array inside a ring of dummy units, and the bootstrap circuits of the master switch sit beside it. KLayout DRC gives no error and netgen LVS matches. The capacitance-only extraction meets the residue row of the core alone with 1.04, 4.21 and 0.69 mV at tt, ss_cold and ff_hot against 8 mV, and the whole converter with stages 1 and 2 from it codes the sine at ss_cold within 2 LSB. The core measures 88,335 um2 and holds 587 extracted devices.

![Layout of the stage-1 MDAC](mdac_cds_layout.png)

The alignment and data-valid logic goes through the stock OpenROAD flow on sg13g2_stdcell: 137 cells, routed with no violation in a 140 um square block, with 7.07 ns of setup slack and 0.09 ns of hold slack at the slow and fast corners with a 5% derate (`doc/flow.md`).

## Plots

![Codes of the 32-sample sine at tt against the ideal quantizer](sine_tt.png)

![Spectrum of the model at tt, -1 dBFS near 2 MHz](model_spectrum_tt.png)

![DNL of the model at tt](model_dnl_tt.png)

The sine picture comes from the tt sine run, and the model pictures from the tt model run, of the sign-off run that the table names (`make datasheet`).
