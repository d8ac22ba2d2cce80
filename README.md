# foupipe

foupipe is an 8-bit, 40 MS/s pipelined ADC hard macro for the pixel-rate readout of a VGA image sensor, on IHP SG13G2 at 1.2 V. It is SHA-less: stage 1 samples the 1 V p-p differential input on its bottom plates through one series master switch, whose NMOS is bootstrapped so that the sampling path lags the input by the same time at every level. Six pseudo-differential 1.5-bit stages and a 2-bit flash follow. Stages 1 and 2 use time-shifted correlated double sampling (CDS), so a single-ended cascoded-inverter amplifier with about 40 dB of gain does the work of an op-amp. The converter powers down during frame blanking and returns valid codes within one line-blanking interval.

The technique follows J. Li and U.-K. Moon, "A 1.8-V 67-mW 10-bit 100-MS/s Pipelined ADC Using Time-Shifted CDS Technique", IEEE Journal of Solid-State Circuits, 2004 (Sections II and III).

## Block diagram

```
 vinp/vinn ──► [master switch] ──► stage 1 ──► stage 2 ──► stage 3 ─► ... ─► stage 6 ──► flash
                                   mdac_cds    mdac_cds    mdac              mdac        3 comparators
                                   2 comp.     2 comp.     2 comp.           2 comp.
                                      │           │           │                 │           │
                                      └───────────┴─── decisions (15) ──────────┴───────────┘
                                                                │
                                            alignment, correction and data-valid logic (clk, pd) ──► code[7:0], valid

 bias: IREF ──► vbp, vbpc, vbnc to 12 amplifiers, vx from a replica amplifier, power-down
 clockgen: clk ──► p1, p1e, p2, p2e, p1a, p1b, held low in power-down
```

| cell | file | used | function |
|---|---|---|---|
| amp | ip/amp.sp | 12, plus a replica in bias | NMOS common-source input with NMOS cascode, cascoded PMOS current-source load |
| mdac_cds | ip/mdac_cds.sp | 2 | stages 1 and 2: predictive set and two main sets (each an `mdac_set`), C1, two amplifiers, series master switch with a bootstrapped NMOS in each half (`master_boost`, enabled by `boost` in stage 1 only) |
| mdac_set | ip/mdac_cds.sp | 3 in each mdac_cds | one capacitor set: Cf and Cs of both halves as unit capacitors, their switches and the set's DAC gating |
| mdac | ip/mdac.sp | 4 | stages 3 to 6: float sampling with Cs on a top node of its own, each Cs in two halves, reference switches enabled once both comparators are done, summing-node reset PMOS opened after the NMOS |
| comparator | ip/comparator.sp | 15 | capacitively coupled StrongARM with SR latch, threshold by capacitor ratio, `done` once it has decided |
| bias | ip/bias.sp | 1 | mirrors IREF, cascode biases, VX, power-down |
| clockgen | ip/clockgen.sp | 1 | non-overlapping phases, early phases, half-rate select, power-down gating |
| foupipe | ip/foupipe.sp | top | connects the blocks |
| foupipe_align | rtl/foupipe_align.sv | logic | lines up the decisions, adds the overlapping bits and drives the data-valid flag |
| foupipe_model | model/foupipe_model.sv | model | real-number model of the whole converter, parameters fitted to block simulations at the corner |

## Results

All figures come from one `.ci/run` on a clean clone of commit a11dbe6 (23 December 2026), which ran `signoff run` on `signoff/foupipe.toml` (SIGNOFF OPEN), `signoff/foupipe_drawn.toml` (SIGNOFF PASS) and `signoff/mdac_cds.toml` (SIGNOFF PASS). The transistor rows of `signoff/foupipe.toml` ran on schematics with estimated wire loads. The SNDR and DNL rows come from the real-number model, with parameters fitted to block simulations at the same corner. The stage-1 MDAC is drawn: the sine row of `signoff/foupipe_drawn.toml` runs the whole converter with stages 1 and 2 from its extracted layout, and the residue row of `signoff/mdac_cds.toml` runs the extracted core alone (see Layout below). `doc/datasheet.md` has the same run as a datasheet. The one figure from outside that run, the offset on the extracted layout, comes from `signoff sim` runs of `mdac1_offset` on the clean clone of the same commit with a scratch configuration that takes `mdac_cds` from its layout (`doc/failures/sine_drawn_tracking.md`).

| figure | limit | result | corner | status |
|---|---|---|---|---|
| stage-1 residue gain error, from the extracted layout | at most 0.4% | 1.83% (0.25% tt, 0.39% ss_hot, 0.29% ff_hot) on the schematic | ss_cold | missed, pending |
| stage-1 offset after CDS, 30 samples, from the extracted layout | at most 3 mV | 1.48 mV on the schematic; 1.98 mV on the extracted layout in a run outside CI | tt | not signed off: CI runs it on the schematic, pending (`mdac_cds_layout`) |
| comparator threshold error, 30 samples | at most 50 mV | 17.75 mV | tt | met |
| comparator threshold error without mismatch (project row) | at most 10 mV | 0.75 mV | ss_hot | met |
| sine code error after gain and offset fit | at most 2 LSB | 1 LSB | tt | met |
| sine code error at every corner | at most 3 LSB | 1 LSB at every corner | | met |
| sine code error, stages 1 and 2 from the extracted layout | at most 3 LSB | 2 LSB | ss_cold | met |
| model and transistor codes within 1 LSB | at least 95% | 100% at every corner | | met |
| stage outputs in the sine (project rows) | 0.27 to 0.83 V | 0.327 to 0.782 V | ss_cold, ff_hot | met |
| power at 40 MS/s | at most 6 mW | 4.49 mW, 4.75 mW with the logic from the flow | tt | met |
| wake time after power-down release | at most 1 us | 406 ns (381 tt, 381 ss_hot, 256 ff_hot) | ss_cold | met |
| codes flagged valid more than 1 LSB off (project row) | 0 | 0 at every corner | | met |
| analog power-down current | at most 20 uA | 9.36 uA | ff_hot | met |
| amplifier gain over 0.27 to 0.83 V (project row) | at least 40 dB | 36.2 dB (39.8 tt, 43.5 ss_cold, 37.3 ss_hot) | ff_hot | missed, pending |
| amplifier phase margin, least of all loops | at least 60 deg | 21.7 deg (71.0 tt, 58.4 ss_hot, 81.0 ff_hot) | ss_cold | missed, pending |
| bias start-up after release and supply ramp | at most 500 ns | 315 ns | ss_cold | met |
| SNDR, -1 dBFS, 2 MHz, model | at least 46 dB | 47.2 dB (47.3 tt, 47.2 ss_cold, 47.3 ff_hot) | ss_hot | met |
| SNDR near Nyquist, model (stretch) | at least 44 dB | 38.7 dB (47.1 tt, 45.0 ss_hot, 47.3 ff_hot) | ss_cold | missed |
| DNL, model (stretch) | at most 0.5 LSB | 0.22 LSB | ss_hot | met |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | met |
| flow: route violations, setup and hold slack | 0, at least 0 | 0, 7.07 ns, 0.093 ns | slow and fast | met |
| stage-1 main residue error, extracted layout (`mdac_cds` row) | at most 8 mV | 4.21 mV (1.04 tt, 0.69 ff_hot) | ss_cold | met |

The planted comparator fault (threshold capacitor ratio halved), the planted C1 fault (the main sets joined straight to the amplifier inputs), the planted logic fault (stage 3 one cycle early) and the planted layout fault (a Cf unit wired into Cs) were caught in that run. The SNDR near Nyquist still misses at ss_cold: the model carries the tracking lag of the sampling path, whose part that grows towards mid-scale is 0.26 ns at ss_cold with the bootstrapped master switch (`doc/model.md`), and the distortion it makes grows with the input frequency.

Stages 3 to 6 sample their Cs differentially (float sampling), so their common-mode gain is one, their reference switches wait until both comparators of the stage have decided, and their output common mode stays within 5 mV of their input's at every corner (`make stage-check`, see `doc/failures/mdac_common_mode_gain.md`). Stages 1 and 2 keep Cs on the Cf top for now, see `doc/failures/mdac_cds_float_sampling.md`, so a full-scale ramp still takes stage 2 to 0.222 V at ss_cold (`doc/ramp_peaks.md`). The plan behind these changes and its review are in `doc/stage_plan.md` and `doc/design_review.rst`.

The sine bench evaluates the ideal quantizer at one instant for both main sets, the mean delay of their top-plate switches after the falling clk edge, less the lag of the voltage across Cs behind the input pins, which the same run measures (0.19 ns at tt, 1.24 ns at ss_cold on the schematic, 1.33 ns at ss_cold with stages 1 and 2 from the extracted layout). `doc/sine_timing.md` tells how the instant was found.

![Codes of the 32-sample sine at tt against the ideal quantizer](doc/sine_tt.png)

The picture is written by `tb/plot_sine.py` (`make datasheet`) from the tt sine run of that CI run.

## Use

Two commands do all the set-up and run everything:

```
make sine            # the whole converter converts a 32-sample sine at tt (CORNER=ss_cold and so on)
make test            # unit tests, then signoff run on every configuration in signoff/
```

`make sine` first checks the tools and installs pytest and matplotlib, then prints the 32 codes, the code error after a gain and offset fit, the skew between the main sets, each stage's output extremes, the power, and the codes of the real-number model for the same samples with their agreement, and writes `build/sine/sine_tt.png` (codes against the ideal quantizer). `make bench BENCH=NAME CORNER=tt` runs one bench at one corner. Longer runs stay outside CI and are recorded in `doc/`:

| command | what it runs | record |
|---|---|---|
| `make ramp-peaks` | each stage's peak output in a full-scale ramp at ss_cold | `doc/ramp_peaks.md` |
| `make mdac1-predictive-cut` | `mdac1_gain` at ss_hot with phase 2 cut by 2 ns, against the model | `doc/model.md` |
| `make stage-check CORNER=...` | stage 3 loaded by stage 4: gain error and common-mode shift | `doc/failures/mdac_common_mode_gain.md` |
| `make wake-valid CORNER=...` | the wake bench with 200 ns of power-down; codes flagged valid that are off | `doc/logic.md` |
| `make flow` | the logic through the stock OpenROAD flow, in build/flow | `doc/flow.md` |
| `make datasheet RUN="..."` | the specification table and pictures of `doc/datasheet.md` from the sign-off run in build/signoff/foupipe | `doc/datasheet.md` |
| `make crossings` | each block's shortest bench at the corner crossings, the comparator at input common modes of 0.45 to 0.65 V, the clock generator's margins, the master-switch booster's drive and device voltages | `doc/crossings.md`, `doc/failures/sine_drawn_tracking.md` |
| `make picture` | the layout picture `doc/mdac_cds_layout.png` from the built GDS | |

## Layout

`make layout` draws the stage-1 MDAC, `mdac_cds`, with Magic from the kit's device generators (`layout/mdac_cds.tcl`, output in `build/layout/`). Its twelve set capacitors and C1 are 28 units of 75 fF in one common-centroid array inside a ring of dummy units, with the bootstrap circuits of the master switch beside it. `signoff run signoff/mdac_cds.toml` checks it with KLayout DRC, netgen LVS and capacitance extraction, and runs one residue row on the extracted core at tt, ss_cold and ff_hot, where it gave 1.04, 4.21 and 0.69 mV against 8 mV in the CI run above. `signoff run signoff/foupipe_drawn.toml` runs the sine bench at ss_cold on the whole converter with stages 1 and 2 from the same extraction, where it gave 2 LSB against 3 LSB. The core measures 88,335 um2, and its extraction holds 587 devices and 3,995 fF of wiring capacitance. `make picture` draws the picture below from the built GDS.

![Layout of mdac_cds](doc/mdac_cds_layout.png)

Without mismatch the extracted core gives the stage-1 residue an offset of 3.28 mV at tt, because its p and n halves are not yet mirror images, so `signoff/foupipe.toml` still simulates the schematic of `mdac_cds` with its estimated wire loads, and every transistor figure in the results above comes from schematics (see `doc/failures/mdac_cds_extracted_offset.md`).

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with NumPy (pytest and matplotlib are installed by `.ci/run` and `make sine`), the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, Magic, netgen and KLayout for the drawn core, and `signoff`, the sign-off tool of this design flow (`signoff help`). `signoff run signoff/foupipe.toml` judges every row of the specification. Only a run that ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed, with its reason, in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level |
| rtl/ | synthesisable SystemVerilog |
| layout/ | the Magic script that draws `mdac_cds` and the KLayout script of its picture |
| tb/ | ngspice benches, their post scripts in tb/post, the d_cosim wrapper in tb/cosim, the Icarus logic bench and reset test in tb/logic |
| signoff/ | the locked limits, the converter's configuration, the converter's sine on the drawn `mdac_cds`, the analog configuration of `mdac_cds` and the pending list |
| doc/ | the datasheet, the design review table, design notes and failure notes |
| model/ | the real-number model, its characterisation decks and its bench script |
| flow/ | the OpenROAD flow configuration of the logic and its report reader |
| tests/ | unit tests of the measurement code; tests/cases for inputs written here, tests/fixtures for inputs from elsewhere, tests/faults for planted faults |
