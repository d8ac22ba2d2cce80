# Sine on the drawn core at ss_cold

## What failed

The converter's own configuration runs the schematic of `mdac_cds` with estimated wire loads, and the drawn core had only run its residue bench, with DC inputs. `signoff/foupipe_drawn.toml` runs the sine bench on the whole converter with stages 1 and 2 from the extracted layout, every other cell on its schematic, and holds it to 3 LSB at ss_cold. On the netlists of commit f2ae4aa the post script stopped: the voltage across Cs followed the input with 5.62 mV rms left at the best single delay (2.48 ns), against the 1 LSB that the measurement allows. With that check lifted on a copy of the record, the code error was 4 LSB at a sampling delay of 0.97 ns. The errors sat at the steepest samples near mid-scale and followed the sign of the slope, as a lag does.

## Cause

The lag of the sampling path depends on the input level. The master switch and the input switches of each set are transmission gates, and at ss_cold (1.14 V, -20 C) both of their halves have little overdrive near the 0.55 V common mode. The drawn core adds wiring where those gates are weakest: 160 and 154 fF on the held nodes `vsp` and `vsn` (15 fF estimated), about 100 to 110 fF on each main set's bottom plates (none estimated), 35 fF of it between the p and n twins.

`model/track_lag.sp` (stage 1 alone, ideal phases, the sine of the sine bench) was run at ss_cold on each netlist below, one ngspice thread each. The lags are read 1 ns before each top-plate gate edge, near mid-scale (within 0.2 V differential) and further out. The last column is the extra lag at mid-scale from the model's fit.

| netlist | held node | bottom plates | across Cs | extra lag at mid-scale |
|---|---|---|---|---|
| schematic, commit f2ae4aa | 0.62, 0.24 ns | 1.08, 0.39 ns | 2.16, 1.43 ns | 1.08 ns |
| extracted, commit f2ae4aa | 1.04, 0.38 ns | 1.87, 0.64 ns | 3.09, 1.76 ns | fit fails (1.93 ns) |
| schematic, master NMOS gates held a supply above the input by a controlled source | 0.08, 0.08 ns | 0.52, 0.23 ns | 1.56, 1.26 ns | 0.47 ns |
| schematic, input switches twice as wide | | | | 0.91 ns |
| schematic, both | | | | 0.25 ns |
| extracted, commit f2ae4aa, master as above | 0.13, 0.13 ns | 0.88, 0.37 ns | 1.97, 1.45 ns | 0.80 ns |
| extracted, commit f2ae4aa, master as above, input switches twice as wide | 0.14, 0.13 ns | 0.45, 0.26 ns | 1.50, 1.32 ns | 0.32 ns |
| extracted, commit f2ae4aa, master as above, input switches three times as wide | 0.15, 0.15 ns | 0.40, 0.26 ns | 1.45, 1.32 ns | 0.39 ns |
| schematic as built (booster, input switches 12u and 24u) | 0.11, 0.10 ns | 0.34, 0.18 ns | 1.37, 1.21 ns | 0.26 ns |

The master switch carries about half of the level-dependent lag and the input switches the rest. The top-plate switch sits at `vx`, so its part of the lag does not depend on the level.

## Fix

- Each half of the master switch got an NMOS in parallel with its transmission gate, whose gate the booster `master_boost` holds about a supply above the input while the switch is on. A MOS capacitor is charged to vddd while the switch is off and stacked on the input while it is on, in the manner of the bootstrapped switch of Abo and Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter", IEEE Journal of Solid-State Circuits, 1999). The held nodes then lag the input by 0.1 ns at every level.
- A new port `boost` enables the boosters. Stage 1 ties it high. Stage 2 ties it low, because its master is on all the time and samples settled residues.
- The input switches of every set are twice as wide (12u NMOS, 24u PMOS), and the buffers that drive them too.
- The wider input switches cost phase margin in the stage-2 predictive loop: the least margin at ss_cold fell from 23.3 to 21.7 deg (`loop`, one `signoff sim` run with the input switches and their buffers at their old size against the CI run of commit a11dbe6). That row was already missed and stays in `signoff/pending`.
- The layout draws the boosters beside the master switches and puts less wiring on the bottom plates (64 to 75 fF), C1 and the amplifier inputs.

## Layout

The first drawing of the boosters met the residue row of `mdac_cds` at ss_cold with 7.3 mV against 8 mV, and the figure swung from 9.9 to 16.4 mV as the switches below the array moved by a few microns. The extracted waveforms showed two causes:
- The `early_b_buf` riser crossed set A's top-plate switches and put 0.54 fF on `top_a_p` but 0.07 fF on `top_a_n`. It rises as set A starts to amplify, which shifted set A by about 3 mV. The phases of the switches below the array now run on trunks.
- C1's bottom plates coupled 6 to 7 fF to set B's top plates through parallel Metal2 stubs. At the end of set B's amplify phase its code-0 switch closes for about 0.7 ns, because the bench's `lo` rises before the buffered feedback phase falls at ss_cold, and the kick on set B's plates reached set A's summing node through C1. The C1 and amplifier-input stubs of the plate switches now rise on Metal4 and keep clear of other nets, and that coupling is about 1.4 fF.

The row now gives 1.04, 4.21 and 0.69 mV at tt, ss_cold and ff_hot, and moving the switches below the array by 3 um either way moved the ss_cold figure by less than 0.2 mV (on the drawing before the parallel master NMOS). What remains at ss_cold is the slow settling of a code-0 residue through about 70 fF of wiring on the Cf bottom plates, which the schematic does not have. Without mismatch, `mdac1_offset` on the drawn core gives 0.35 mV at tt (set A; 0.12 mV for set B), and over the 30 mismatch samples at most 1.98 mV with set differences up to 1.15 mV, from a scratch configuration with a layout key on the drawn core of commit a11dbe6 (`signoff sim ... mdac1_offset --corner tt --samples 0 -j 1`, 2.3 min, and `--samples 30 -j 6`, 12.3 min, on the clean clone of that commit after its CI run).

## Booster stress

`make crossings` runs `tb/boost_stress.sp`: one booster with its switch, the input ramped from 0.25 to 0.90 V through 50 ohm into 1 pF. The figures below are the largest voltages between two terminals of a booster device over the input range up to 0.83 V, from one `signoff sim tb/crossings.toml boost_stress` run at each corner (about 10 s each).

| corner | drive at 0.39 V | drive at 0.83 V | capacitor | cascode drain to source | pass device | gate | turn-off after master |
|---|---|---|---|---|---|---|---|
| tt | 1.04 V | 1.00 V | 1.20 V | 1.15 V | 1.12 V | 1.83 V | 0.45 ns |
| ss_cold | 0.98 V | 0.94 V | 1.14 V | 1.22 V | 1.07 V | 1.77 V | 0.58 ns |
| ss_hot | 0.98 V | 0.94 V | 1.14 V | 1.14 V | 1.06 V | 1.77 V | 0.62 ns |
| ff_hot | 1.09 V | 1.05 V | 1.26 V | 1.07 V | 1.16 V | 1.89 V | 0.37 ns |
| ff_hot_low | 0.98 V | 0.95 V | 1.14 V | 1.06 V | 1.05 V | 1.78 V | 0.39 ns |
| ss_cold_high | 1.09 V | 1.05 V | 1.26 V | 1.23 V | 1.18 V | 1.88 V | 0.50 ns |
| ss_cold_bcs | 0.99 V | 0.95 V | 1.14 V | 1.23 V | 1.07 V | 1.78 V | 0.53 ns |
| ss_hot_bcs | 0.98 V | 0.95 V | 1.14 V | 1.15 V | 1.06 V | 1.78 V | 0.58 ns |
| ff_hot_wcs | 1.08 V | 1.04 V | 1.26 V | 1.06 V | 1.16 V | 1.88 V | 0.40 ns |

Every gate sees at most the supply across its channel. The cascode of the gate pull-down sees up to 1.23 V from drain to source for about 100 ps as it turns on, at the slow cold corners, which is above their 1.14 V supply and below the 1.26 V top of the supply range. Over the whole ramp to 0.90 V it reaches 1.28 V. The bottom plate undershoots by at most 59 mV at turn-on. The booster kicks the input pins by 22 to 40 mV peak to peak as it turns off, after the top plates have frozen the sample.

## The residue bench's reference

`mdac1_gain` read its input at the pins at the falling edge of `mgate`. With the boosters that edge meets their turn-off kick, after the sample is frozen, and the same edge lies 1.0 ns after the falling clk edge at ss_cold, where the stepped input changed. The bench now reads the stepped source and changes it 3 ns after each sample. On the netlists of commit f2ae4aa the new reference gives 0.476% at tt (0.370% in the CI run of commit 5069bf7) and 1.27% at ss_cold (1.23%). Moving the booster's turn-off two gate delays later changed the figure at tt by 0.005 points with the new reference, so the kick does not reach the sample.

## Trials that were not kept

Each is one `signoff sim` run of the named bench on the schematics, one ngspice thread.

| trial | result |
|---|---|
| the boosted gate on the master NMOS itself, stage 2 with master tied high, so its booster stayed on | `mdac1_gain` at ss_cold 2.50%; with the old cell in stage 2 1.72%, with the old cell in stage 1 1.88%, so stage 2's booster, whose capacitor hangs on stage 1's output, cost part of it. On the first drawn booster the sine's operating point failed at ss_cold with KLU (singular matrix at a floating set plate); the default solver and a 1 GOhm shunt converged |
| stage 2's held nodes joined to stage 1 and its master tied low | the master also times the top-plate switches, so stage 2 never sampled (29 LSB at ss_cold) |
| the parallel booster with the input switches at their old size | `mdac1_gain` 0.360% at tt and 1.35% at ss_cold, the model's SNDR 46.31 dB at ss_cold against 47.24 dB with the wider switches, extra lag at mid-scale 0.48 ns |

With the wider input switches `mdac1_gain` at ss_cold gave 1.83%. That figure is the first sample after the zero flush (9.15 mV, 5.40 mV on commit f2ae4aa), whose error swings in sign and size between netlists because the stage starts it from the previous sample's state. Every other sample lies within 3.3 mV, against 5.33 mV on commit f2ae4aa.

## Runs

Each run is `signoff run signoff/foupipe_drawn.toml` (the sine at ss_cold, one ngspice thread), timed by its spec check.

| netlists | code error | tracking lag across Cs | run |
|---|---|---|---|
| commit f2ae4aa | no figure: the post stops at 5.62 mV rms; 4 LSB with the check lifted | 2.48 ns | 18.6 min |
| first drawn booster, its gate on the master NMOS itself, stage 2's booster on | no figure: the operating point failed | | 1.3 min |
| as landed, on the layout before the summing nets were moved off the set-B plates | 2 LSB | 1.33 ns | 22.3 min |
| as landed | 2 LSB | 1.33 ns | 16.7 min |
| as landed, in the CI run of commit a11dbe6, eight other runs beside it | 2 LSB | 1.33 ns | 23.7 min |

The drawn core costs the whole-converter sine little CPU time: 16.7 min here, against 16.4 min for the same bench on the schematics with an earlier form of the fix (the booster on the master NMOS itself, 1 LSB, lag 1.25 ns). The drawn core of this landing holds 587 extracted devices and 3,995 fF of wiring in 88,335 um2. Its own residue row gave 1.04, 4.21 and 0.69 mV at tt, ss_cold and ff_hot (`signoff run signoff/mdac_cds.toml`, 2.4 min on two threads).
