# Crossings of process, supply, temperature and passives

The locked corners pair slow devices with the low supply and fast devices with the high supply, and their passives always follow the transistors. The specification's ranges (1.14 to 1.26 V, -20 to 85 C) allow other combinations. We ran the shortest bench of every block once at five corners that the locked set leaves out, to find any block that stops working or misses a row there. We also ran the comparator at three input common modes at ss_cold and measured the clock generator's timing margins at every corner. None of these runs is part of CI.

| corner | devices | supply | temperature | res, cap, hbt |
|---|---|---|---|---|
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_cold_high | ss | 1.26 V | -20 C | wcs |
| ss_cold_bcs | ss | 1.14 V | -20 C | bcs |
| ss_hot_bcs | ss | 1.14 V | 85 C | bcs |
| ff_hot_wcs | ff | 1.26 V | 85 C | wcs |

The first two swap the supply of a locked corner. The last three keep the supply and temperature of ss_cold, ss_hot and ff_hot and swap the passives: slow transistors with best-case passives and fast transistors with worst-case ones. In the kit, bcs scales the MIM capacitance by 0.9 and wcs by 1.1, and sets the rppd sheet resistance to 234 and 286 ohm/sq. The estimated wire loads (`cparasitic`) follow the capacitor corner.

## Running

`make crossings` runs every case one after another, one ngspice thread each, through `tb/crossings.toml`. That configuration includes the locked limits, adds the five corners, the benches below and the project's `amplifier_gain` row, and lives outside `signoff/`, so CI does not run it. Each run is

```
signoff sim tb/crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/BENCH/CORNER
```

with `--at common=V` and an output folder for each common mode in the comparator's case. `--samples 0` leaves mismatch out, so `comp_offset` gives the systematic threshold error alone. A failed run does not stop the others, and the target fails at the end. The CPU time of every run is appended to `build/crossings/cpu.txt`. The variables `CROSSING_CORNERS`, `CROSSING_BENCHES`, `COMMON_MODES`, `LOCKED_CORNERS` and `CLOCK_BENCHES` select a part, which is how we ran it in two halves side by side.

| block | bench | deck | run at |
|---|---|---|---|
| comparator | `comp_offset` | `tb/comp_offset.sp` | crossings |
| comparator | `comp_common` | `tb/comp_common_cross.sp` | ss_cold, common mode 0.45, 0.55, 0.65 V |
| amplifier | `amp_window` | `tb/amp_window.sp` | crossings |
| amplifier loops | `loop` | `tb/loop.sp` | crossings |
| bias | `bias_start` | `tb/bias_start.sp` | crossings |
| clock generator | `clockgen_check` | `tb/clockgen_check.sp` | crossings and locked corners |
| clock generator | `clockgen_release` | `tb/clockgen_release_cross.sp` | crossings and locked corners |
| clock generator | `clockgen_boundary` | `tb/clockgen_boundary_cross.sp` | crossings and locked corners |

Every cell is the schematic of commit fe9cb20 with its estimated wire loads, and the cells and decks did not change between commit c1aacda and fe9cb20. `comp_offset`, `amp_window`, `loop` and `bias_start` are the decks of that commit. `tb/clockgen_check.sp` gained the stage-1 cell and `rshunt=1e9` (below), and the three `_cross` decks are new. No whole-converter bench was run.

## Results at the crossings

For comparison, the locked corners' figures come from the CI run of commit c1aacda, as the README lists them.

### Amplifier

`amp_window`, least small-signal gain over the output window, and over the window shifted by 25 mV either way:

| corner | 0.27 to 0.83 V | 0.245 to 0.805 V | 0.295 to 0.855 V | gain at 0.55 V | current | gm | cascode pole | row, 40 dB |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 36.17 dB | 33.78 dB | 37.68 dB | 41.93 dB | 248 uA | 3.17 mS | 2.65 GHz | missed |
| ss_cold_high | 43.47 dB | 42.22 dB | 44.06 dB | 47.09 dB | 238 uA | 3.82 mS | 3.10 GHz | met |
| ss_cold_bcs | 43.30 dB | 42.11 dB | 43.85 dB | 46.53 dB | 233 uA | 3.77 mS | 3.07 GHz | met |
| ss_hot_bcs | 37.14 dB | 34.61 dB | 38.64 dB | 42.56 dB | 238 uA | 3.24 mS | 2.63 GHz | missed |
| ff_hot_wcs | 36.32 dB | 33.88 dB | 37.82 dB | 42.40 dB | 251 uA | 3.20 mS | 2.67 GHz | missed |

The locked corners gave 39.8 dB (tt), 43.5 dB (ss_cold), 37.3 dB (ss_hot) and 36.2 dB (ff_hot). Every hot crossing lands within 0.2 dB of the locked hot corner of the same devices, so the supply and the passives barely move the gain. Temperature and process set it.

### Amplifier loops

`loop`, least phase margin over the twelve cases (three replicas, differential and common-mode injection, common mode also at code 0):

| corner | least margin | worst case | least stage-1 case | stage-2 predictive, differential | stage 6 into the flash | row, 60 deg |
|---|---|---|---|---|---|---|
| ff_hot_low | 78.9 deg | stage-2 predictive, common mode, code 0 | 88.1 deg | 79.5 deg | 90.0 deg | met |
| ss_cold_high | 57.2 deg | stage-2 predictive, common mode, code 0 | 76.6 deg | 63.2 deg | 84.7 deg | missed |
| ss_cold_bcs | 25.2 deg | stage-2 predictive, common mode, code 0 | 43.3 deg | 28.9 deg | 60.0 deg | missed |
| ss_hot_bcs | 60.05 deg | stage-2 predictive, common mode, code 0 | 80.0 deg | 63.7 deg | 86.3 deg | met by 0.05 deg |
| ff_hot_wcs | 80.7 deg | stage-2 predictive, common mode, code 0 | 89.2 deg | 82.1 deg | 90.8 deg | met |

The locked corners gave 71.7 deg (tt), 23.9 deg (ss_cold), 59.3 deg (ss_hot) and 81.0 deg (ff_hot). The best-case passives change little (25.2 against 23.9 deg cold, 60.05 against 59.3 deg hot). The supply matters most: 0.12 V more gate drive on the in-loop switches lifts the cold margin from 23.9 to 57.2 deg, which is still short of the row.

### Bias

`bias_start`:

| corner | settle_ns | after the supply ramp | bias power | power-down current of the bias | amplifier current | vx | row, 500 ns |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 214.7 ns | 8.6 ns | 0.430 mW | 2.55 uA | 248.8 uA | 0.410 V | met |
| ss_cold_high | 289.2 ns | 9.9 ns | 0.457 mW | 0.32 uA | 239.0 uA | 0.574 V | met |
| ss_cold_bcs | 280.7 ns | 9.5 ns | 0.406 mW | 0.30 uA | 234.3 uA | 0.573 V | met |
| ss_hot_bcs | 248.9 ns | 9.3 ns | 0.413 mW | 0.83 uA | 238.8 uA | 0.518 V | met |
| ff_hot_wcs | 239.9 ns | 9.2 ns | 0.480 mW | 2.40 uA | 251.9 uA | 0.411 V | met |

The worst, 289 ns at ss_cold_high, lies below the 315 ns of ss_cold in the locked run.

### Comparator

`comp_offset` without mismatch, thresholds of the +125 mV and -125 mV comparators:

| corner | +125 mV comparator | -125 mV comparator | offset_mv |
|---|---|---|---|
| ff_hot_low | 125.25 mV | 125.25 mV | 0.25 |
| ss_cold_high | 125.25 mV | 125.25 mV | 0.25 |
| ss_cold_bcs | 125.25 mV | 125.25 mV | 0.25 |
| ss_hot_bcs | 125.25 mV | 125.25 mV | 0.25 |
| ff_hot_wcs | 125.75 mV | 125.75 mV | 0.75 |

The search ends on a 0.5 mV bracket, so the systematic error stays below 1 mV at every crossing. The 50 mV row is judged across the mismatch run at tt, which was not repeated here.

## Comparator input common mode

After the lift, the comparator's top plates follow the input common mode, and with them the bias of its input pair (review case V9). `tb/comp_common_cross.sp` is `comp_offset` with the common mode of all four inputs as a `.param` (`common`, set with `--at`). Its search spans the whole 125 mV either side of the nominal threshold in nine halvings, so a shifted threshold cannot hide at the end of the span, and a threshold at the end stops the run. After the search each comparator decides 4 mV (about one LSB) either side of its own threshold, and `decision_ns` is the worst of the four times from strobe (p2) rising to `done` rising, both at half the supply.

| common mode, ss_cold | +125 mV comparator | -125 mV comparator | offset_mv | decision_ns |
|---|---|---|---|---|
| 0.45 V | 125.24 mV | 125.24 mV | 0.24 | 1.503 |
| 0.55 V | 125.24 mV | 125.24 mV | 0.24 | 1.293 |
| 0.65 V | 125.73 mV | 125.73 mV | 0.73 | 1.185 |

The threshold does not move by more than the search's resolution. The decision time does: a common mode 100 mV low makes the comparator 0.21 ns (16%) slower, and 100 mV high makes it 0.11 ns faster. The input common mode of the converter is held to 0.55 V +-25 mV, so stage 1 stays near the middle row. The comparators of stages 2 to 6 see the output common mode of the stage before. On an earlier netlist, whose plain stages still doubled the common mode, the full-scale ramp at ss_cold took the mean output common mode to 0.49 V at stage 3 and 0.27 V at stage 6. Stages 1 and 2 still give the common mode a gain of two at codes +1 and -1, so a downstream comparator can see 0.45 V until that is closed. The plan gives the predictive phase 1.2 ns of decision time, and ss_cold already takes 1.29 ns at 0.55 V. No row judges decision time, so this is listed, not failed.

## Clock generator

### Master switch against phase 1

The stage-1 comparators sample on the falling edge of p1, and the master switch must already be open then, or they hold a later input than the capacitor sets. `tb/clockgen_check.sp` now instantiates the stage-1 cell (`mdac_cds`) wired to the phases as in `ip/foupipe.sp`, with the bias cell, the references of the block benches, a mid-scale input through 50 ohm per side and the decision at code 0. The cell's own buffers then take p1e to the master-switch gates, `mgate` and `mgate_b`, with the switch's real gate load. The cell has a digital supply of its own so that `power_uw` still counts the clock generator alone, and the check keeps its 200 fF phase loads. The post script (`tb/post/clockgen_check.py margin`) takes the switch as open at the later of `mgate` falling and `mgate_b` rising, both through half the supply, and prints `master_margin_ps`, the least time from that instant to p1 falling through half the supply over every p1 fall with pd low.

| corner | master_margin_ps | lead of p1e over p1 | clk to p1e | non-overlap 1 to 2, 2 to 1 | p1, p2 width | first p1 after restart | power_uw |
|---|---|---|---|---|---|---|---|
| tt | 204.8 | 0.605 ns | 0.340 ns | 0.423, 0.460 ns | 11.97, 12.15 ns | 13.02 ns | 96.0 |
| ss_cold | 212.1 | 0.761 ns | 0.456 ns | 0.603, 0.651 ns | 11.78, 11.97 ns | 13.14 ns | 89.7 |
| ss_hot | 280.6 | 0.844 ns | 0.474 ns | 0.608, 0.659 ns | 11.74, 11.99 ns | 13.23 ns | 90.1 |
| ff_hot | 214.8 | 0.520 ns | 0.265 ns | 0.311, 0.340 ns | 12.08, 12.27 ns | 12.96 ns | 104.4 |
| ff_hot_low | 236.6 | 0.597 ns | 0.308 ns | 0.368, 0.403 ns | 12.01, 12.22 ns | 13.02 ns | 84.5 |
| ss_cold_high | 192.2 | 0.625 ns | 0.370 ns | 0.469, 0.507 ns | 11.93, 12.09 ns | 13.04 ns | 110.1 |
| ss_cold_bcs | 225.8 | 0.760 ns | 0.438 ns | 0.578, 0.625 ns | 11.80, 11.99 ns | 13.14 ns | 79.9 |
| ss_hot_bcs | 294.1 | 0.843 ns | 0.455 ns | 0.583, 0.633 ns | 11.77, 12.01 ns | 13.23 ns | 80.2 |
| ff_hot_wcs | 209.1 | 0.521 ns | 0.276 ns | 0.323, 0.352 ns | 12.07, 12.26 ns | 12.96 ns | 116.4 |

The master switch opens 190 to 295 ps before p1 falls at every corner, and the least margin is at ss_cold_high. The margin is the lead of p1e over p1 less the delay of the six inverters from `master` to `mgate` in the stage-1 cell, which the two figures put at 400 ps at tt, 564 ps at ss_hot and 305 ps at ff_hot. Both are gate delays, so they scale together and the margin stays between 28% and 41% of the lead. The comparator's input switches open two gates after p1 falls, so the figure is conservative.

### Power-down release near a clk edge

`tb/clockgen_release_cross.sp` drives the clock generator alone with the check's loads. pd falls through half the supply 100 ps and 50 ps before, at, and 50 ps and 100 ps after the clk source's falling edge (12.55 ns) and its rising edge (25.05 ns), and every record runs to 115 ns. A reference record, released in the middle of a phase, gives each phase's steady width. The post script (`tb/post/clockgen_check.py release`) counts every excursion of a phase above 10% of the supply after the release as a pulse, and calls it a runt if its width at half the supply is more than 2% short of the steady width or its peak is below 90% of the supply. It checks that each record's measured release offset matches its name within 25 ps.

| corner | release_runts | release_width_pct | release_peak_pct |
|---|---|---|---|
| tt | 0 | 99.99 | 101.0 |
| ss_cold | 0 | 99.99 | 101.4 |
| ss_hot | 0 | 100.00 | 101.0 |
| ff_hot | 0 | 100.00 | 100.7 |
| ff_hot_low | 0 | 100.00 | 100.8 |
| ss_cold_high | 0 | 100.00 | 101.2 |
| ss_cold_bcs | 0 | 100.00 | 101.5 |
| ss_hot_bcs | 0 | 100.00 | 101.2 |
| ff_hot_wcs | 0 | 100.00 | 100.6 |

No case gave a runt. A release either catches the phase of the coming clk level, which then starts at once and runs 6 to 14% longer than usual because it waits for no non-overlap, or misses it, and that phase waits a whole cycle. Which releases of the grid were caught agrees at every corner with the decision points below. After a release the first p1 is always p1b when p1 comes first and p1a when p2 comes first.

### Release at the decision point

A 50 ps grid cannot land on the instant where the release latches decide, and a latch that resolves slowly there could still give a runt. `tb/clockgen_boundary_cross.sp` checks that a release 150 ps before each edge is caught and one 50 ps after is missed, then halves that bracket twelve times and keeps the last caught and the last missed record, which lie within 0.05 ps of the decision point. The post script (`tb/post/clockgen_check.py boundary`) applies the same runt test to both records of each edge and prints the decision point's offset from the clk edge (`boundary_fall_ps`, `boundary_rise_ps`).

| corner | boundary_runts | boundary_width_pct | boundary_peak_pct | boundary_fall_ps | boundary_rise_ps |
|---|---|---|---|---|---|
| tt | 0 | 99.99 | 101.0 | -69.3 | -33.3 |
| ss_cold | 0 | 99.99 | 101.3 | -95.5 | -50.2 |
| ss_hot | 0 | 99.99 | 101.0 | -101.7 | -51.8 |
| ff_hot | 0 | 100.00 | 100.7 | -53.3 | -23.4 |
| ff_hot_low | 0 | 100.00 | 100.8 | -63.6 | -28.7 |
| ss_cold_high | 0 | 100.00 | 101.2 | -75.8 | -38.0 |
| ss_cold_bcs | 0 | 99.99 | 101.6 | -96.8 | -53.3 |
| ss_hot_bcs | 0 | 100.00 | 101.2 | -103.4 | -54.8 |
| ff_hot_wcs | 0 | 100.00 | 100.6 | -52.7 | -21.8 |

Both records at every decision point hold whole pulses, so the release latches resolve within the 0.05 ps of the search at every corner, and no release instant gives a runt. The latches decide 22 to 103 ps ahead of the clk source's edge, closest to it at the fast corners. A release just before the rising edge (review case V15) gives p1 either a whole pulse or none.

## Failing cases and proposed fixes

- **Loop phase margin at ss_cold_high and ss_cold_bcs.** 57.2 deg and 25.2 deg against 60 deg, both in the stage-2 predictive replica with common-mode injection at code 0. At ss_cold_high the stage-2 predictive differential case (63.2 deg) and every stage-1 case (76.6 deg or more) pass. ss_hot_bcs meets the row by 0.05 deg in the same case. The cause is the in-loop transmission gates near mid-rail (review case V3, already pending at ss_cold), and the crossings show that 1.26 V alone does not cure it. The proposed fix is the architecture's: gate drive boosted above the rail with every gate-to-channel voltage at most VDD, or a summing-node level at which one device type has full overdrive. Once it lands, `loop` should be rerun at ss_cold_high and ss_cold_bcs, and a bootstrap must hold its device voltages at both 1.26 V corners, ff_hot and ss_cold_high.
- **Amplifier gain at the hot crossings.** 36.17 dB at ff_hot_low, 36.32 dB at ff_hot_wcs and 37.14 dB at ss_hot_bcs against 40 dB. The windows shifted by 25 mV show that the low end of the window sets the figure at each. These repeat ff_hot (36.2 dB) and ss_hot (37.3 dB), which are pending already. The remaining gap needs more gain from the NMOS pair, for example a boosted cascode, as the failure note on amplifier gain at the window ends concludes. The crossings add no new case to size for.
- **Comparator decision time at a low common mode.** 1.50 ns at 0.45 V against 1.29 ns at 0.55 V (ss_cold) and the plan's 1.2 ns. No row is missed. Holding the output common mode of every stage at 0.55 V (review case V1) keeps the downstream comparators near the faster figure. The predictive phase's 1.2 ns for the decision is already exceeded at ss_cold and 0.55 V, so that budget should be checked against the measured decision time at every corner.

The clock generator gave a positive master-switch margin and no runt at every corner, and the bias met its row at every crossing.

## Not run

- Whole-converter benches, by design, and the mismatch run of `comp_offset` (the row is judged at tt in CI).
- `make crossings` in one piece. Every run above came from the target with its variables set to a part, two parts at a time.
- The master-switch margin after a release near a clk edge, because `clockgen_release` drives the clock generator without the stage-1 cell. The first p1e and p1 after a release carry the same falling-edge path as every later one.

## Runs

Every run used one ngspice thread. The times are the user CPU time of `signoff sim`, ngspice included, from `build/crossings/cpu.txt`, with up to two of our runs and other jobs on the machine.

| bench | corner | CPU time |
|---|---|---|
| comp_offset | ff_hot_low, ss_cold_high, ss_cold_bcs, ss_hot_bcs, ff_hot_wcs | 59, 71, 59, 69, 70 s |
| amp_window | same | 5, 5, 4, 5, 5 s |
| loop | same | 290, 305, 260, 320, 264 s |
| bias_start | same | 18, 18, 16, 18, 19 s |
| comp_common | ss_cold at 0.45, 0.55, 0.65 V | 104, 100, 94 s |
| clockgen_check | tt, ss_cold, ss_hot, ff_hot | 187, 249, 239, 254 s |
| clockgen_check | ff_hot_low, ss_cold_high, ss_cold_bcs, ss_hot_bcs, ff_hot_wcs | 189, 206, 177, 157, 203 s |
| clockgen_release | tt, ss_cold, ss_hot, ff_hot | 265, 259, 263, 232 s |
| clockgen_release | ff_hot_low, ss_cold_high, ss_cold_bcs, ss_hot_bcs, ff_hot_wcs | 224, 215, 258, 221, 243 s |
| clockgen_boundary | tt, ss_cold, ss_hot, ff_hot | 311, 360, 323, 406 s |
| clockgen_boundary | ff_hot_low, ss_cold_high, ss_cold_bcs, ss_hot_bcs, ff_hot_wcs | 374, 391, 419, 373, 395 s |

The 50 runs took 160 CPU-minutes in all, so the whole target, one run at a time, takes about as long.
