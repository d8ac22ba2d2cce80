# CPU time of the benches

CI runs every bench of `signoff/foupipe.toml` at the corners its rows name, on up to 8 cores. The figures below come from the `.ci/run` on a clean clone of commit 968da08, taken from the start and end times of each run's files. Eight runs shared the 8 cores, with a ninth recorded run beside them for the first 50 minutes, so each figure is close to one core's CPU time.

| bench | runs in CI | one run, tt | one run, ss_cold | all runs |
|---|---|---|---|---|
| sine | 4 corners | 32 min | 35 min | 126 min |
| wake (one transient, 2,150 ns) | 4 corners | 44 min | 44 min | 168 min |
| mdac1_gain | 4 corners | 42 min | 45 min | 169 min |
| mdac1_offset | 30 samples at tt | 3.4 to 4.2 min | | 115 min |
| comp_offset | 30 samples at tt | 1.0 to 1.2 min | | 33 min |
| loop | 4 corners | 4.2 min | 5.1 min | 18 min |
| bias_start | 4 corners | 0.2 min | 0.2 min | 0.8 min |

That is 630 run-minutes, more than twice the ledger of the plan. mdac1_gain runs 73 cycles with a 200 ps step cap, mdac1_offset takes about 4 minutes a sample, and the wake bench holds 86 cycles in one transient. The sign-off check took 5,144 s, and the whole `.ci/run` took about 89 minutes of wall time. The 30-minute aim is missed.

Two settings made the whole-converter benches four times faster: a print step of 1 ns, because ngspice caps its time step at the print step, and `set xtrtol=7`, because ngspice otherwise cuts trtol to 1 whenever d_cosim is in the circuit.

## Shortened benches

Three benches were shortened and rerun once at tt on the circuits of commit 25ba93c, one ngspice thread each, while other jobs shared the machine. The times are the CPU time that each run reported.

| bench | change | one run, tt |
|---|---|---|
| mdac1_gain | the 32 levels in one pass, 37 cycles | 20.2 min |
| wake | 96 ns of power-down instead of 196 ns, 2,050 ns in all | 44.4 min |
| sine | the 8 code bits and 12 stage outputs saved as well | 27.9 min |
| bias_start | both transients 4 us long, so that the final values lie 2 us past the release | 0.2 min |

The wake bench did not get faster. The power-down it dropped is 5% of its record, which is within the spread between runs. The rest is the 610 ns before power-down, which gives the reference codes, and the 1,344 ns after the release, which the wake row needs.

## Float-sampling plain stages and the new amplifier

The plain stages, the comparator and the amplifier changed, and every bench was rerun once with `signoff sim` before the CI run, one ngspice thread a run, while up to eleven runs shared the 8 cores. The times are the elapsed times that ngspice reported, so they run long where the machine was loaded.

| bench | corner | one run |
|---|---|---|
| sine | tt | 36.5 min |
| sine | ss_cold | 43.4 min |
| sine | ss_hot | 35.5 min |
| sine | ff_hot | 32.7 min |
| mdac1_gain | tt | 24.5 min |
| stage_check (`make stage-check`, outside CI) | tt | 13.5 min |
| loop | tt | 4.8 min |
| bias_start | tt | 0.3 min |

At tt the sine took 36.5 min against 27.9 min on the earlier cells under a lighter load. The comparators carry 16 more devices each for `done`, and the plain stages 24 more each.

The `.ci/run` on a clean clone of commit c1aacda, with an empty HOME and nothing else running on the 8 cores, took 4,972 s (83 minutes) in all, of which the sign-off check took 4,925 s. The wake runs, which start after the mismatch runs, end it.

| bench | runs | one run |
|---|---|---|
| wake | 4 corners | 45 to 51 min (50.8 at ss_cold) |
| sine | 4 corners | 30 to 39 min (38.7 at ss_cold) |
| mdac1_gain | 4 corners | 22 to 25 min |
| mdac1_offset | 30 samples at tt | 3.6 to 4.6 min |

The 65-minute aim is missed. The wake bench is the longest run and the next one to shorten.

## Shorter starts and the KLU solver

The wake and mdac1_offset benches were shortened, and KLU replaced the default sparse solver in the sine, wake, mdac1_gain and mdac1_offset decks. Every run below was made at tt on the schematics of commit fe9cb20, before and after these changes, one ngspice thread a run, while other jobs kept 6 to 9 of the 8 cores busy. Note that `rusage totalcputime` prints "Total elapsed time" in ngspice-45, so the times in the run logs are elapsed times. Short trials ran on copies of the generated decks under build/, timed with /usr/bin/time.

| bench | plan's budget per run | before | after |
|---|---|---|---|
| wake | 25 min | 45 to 51 min (CI run of c1aacda, not rerun here) | 38.9 min |
| sine | 20 min | 36.7 min | 28.3 min |
| mdac1_gain | 20 min, extracted | 19.7 min | not run with KLU alone (17.9 min with KLU and a 1 ns print step) |
| mdac1_offset | 1.5 min a sample, extracted | 4.0 to 4.8 min | 2.1 to 2.4 min |

Every bench is still over its line of the ledger, and the wake bench stays the critical path of the CI run. The CI run itself was not repeated.

### Wake

The record now holds 560 ns of converting for the reference, the same 96 ns of power-down and 1,214 ns after the release at 656 ns, 1,870 ns in all instead of 2,050 ns. The release keeps its place 6 ns after a falling clk edge. The window after the release is the least that still shows a wake time of 1 us with its 8 settled codes, and the post script fails a shorter record as before. The reference codes are read from 462 ns on. In the sine bench at tt every code from the sample at 150 ns on (read at 293 ns) lies within 1.4 LSB of the fit, so the reference codes lie well past the start-up from the operating point.

| figure (wake, tt, schematic) | before (CI run of c1aacda) | after |
|---|---|---|
| wake_ns | 381 | 381.5 |
| reference_code | | 241 |
| pd_current_ua | not listed at tt (9.72 at ff_hot) | 1.04 |

### mdac1_offset

Three things set the 4 minutes. The bias starts from zero with pd held for 20 ns, and after the release the 1 pF on iref charges at 10 uA, so vbp, vbpc and vbnc were still 25 mV from their final values at the sample at 125 ns. The references start from zero behind 10 ohm and 1 nF. The 200 ps print step caps the time step, which holds a quarter of the 500 steps of each cycle. In the trials each accepted step took about 5 Newton iterations at reltol 1e-4, and 29% of the steps were rejected.

A copy run on to 255 ns (sample 1) showed that set B of the old window had not settled: it read 1.141 mV at 125 ns and 0.679 mV at 175 and 225 ns, while set A moved by 9 uV. The bench now starts with the references and bias lines at their settled tt values (iref 0.1 V high, which overdrives the mirrors), never asserts pd, measures the samples at 75 ns (set B) and 100 ns (set A), ends at 130 ns, uses a 1 ns print step and KLU. Copies run on to 180 ns show both sets within 30 uV of their values two cycles later (samples 2 and 3 with the new start, sample 1 without KLU).

| sample (mdac1_offset, tt, schematic) | offset_mv before | offset_mv after | set_difference_mv before | set_difference_mv after | run time before | run time after |
|---|---|---|---|---|---|---|
| 1 | 1.141 | 0.787 | 0.345 | 0.106 | 4.8 min | 2.4 min |
| 2 | 1.103 | 1.401 | 0.111 | 0.279 | 4.3 min | 2.3 min |
| 3 | 0.773 | 0.779 | 0.816 | 0.435 | 4.0 min | 2.1 min |

Set A moved by 6 to 19 uV in every sample. Set B moved by 0.39 to 0.46 mV, always downwards, which is the error of the old window. offset_mv therefore moved by more than 0.1 mV in samples 1 and 2, and set_difference_mv in all three. The mismatch row keeps its margin. Over all 30 samples the new bench gave 2.05 mV at most (sample 15) against 3 mV and set differences up to 1.35 mV (`signoff sim signoff/foupipe.toml mdac1_offset --samples 30 -j 8` on the cells of the next landing, 11.5 minutes of wall time for the 30 samples).

| trial (mdac1_offset, tt, sample 1) | record | accepted steps | rejected steps | Newton iterations | CPU time | result |
|---|---|---|---|---|---|---|
| old deck run on | 255 ns | 5,158 | | | 327 s elapsed | set B settles only at 175 ns |
| pd released at 2 ns, bias outputs and references preset, 1 ns print step | 205 ns | 3,712 | 1,506 | 19,314 | 254 s | the bias restarts from pd, set B settles at 125 ns |
| pd never asserted, iref preset to 0.5 V | 205 ns | 3,659 | 1,502 | 19,062 | 269 s | settled from 75 ns, kept |
| as above, iref preset to its settled 0.39 V, KLU | 180 ns | 3,228 | 1,318 | 16,766 | 207 s | set B 23 uV off at 75 ns, slower start |

### Solver settings

Each setting was tried alone on the sine deck cut to 400 ns (16 cycles) and compared with the same copy unchanged, by the codes at every clk edge and by the stage-1 output 0.3 ns before each rising edge.

| trial (sine, tt, 400 ns) | accepted steps | rejected steps | Newton iterations | CPU time | codes | stage-1 output |
|---|---|---|---|---|---|---|
| unchanged | 3,370 | 1,143 | 19,278 | 609 s | | |
| KLU | 3,370 | 1,143 | 19,280 | 463 s | identical | within 0.4 uV |
| print step 2.5 ns | 3,256 | 1,158 | 19,372 | 560 s | identical | within 1.2 mV |
| xtrtol 14 | 2,460 | 773 | 15,296 | 559 s | identical | within 1.1 mV |

KLU takes the same steps and iterations and saves a quarter of the CPU time, so it was kept. The 2.5 ns print step saves no iterations. xtrtol 14 saves a fifth of the iterations, and the whole sine bench with KLU and xtrtol 14 took 22.3 min, but one of its 51 codes changed (110 to 109 at 1,063 ns) and fit_gain moved from 1.0052 to 1.0071, so it was dropped. chgtol and abstol were not tried.

The whole sine bench with KLU alone took 28.3 min against 36.7 min, and every code and every printed figure is the same as before.

| figure (sine, tt, schematic) | before | KLU |
|---|---|---|
| code_error_lsb | 1 | 1 |
| fit_gain | 1.0052 | 1.0052 |
| power_mw | 4.4329 | 4.4329 |
| window_low_v | 0.35315 | 0.35315 |
| window_high_v | 0.76396 | 0.76396 |

mdac1_gain was run once with KLU and a 1 ns print step. gain_error_pct stayed within 0.001 points, but the slope of set A at code -1 moved by 0.044 points, which could move the figure at a corner where that region binds. The deck therefore keeps its 200 ps print step and takes KLU alone, which was not run in full.

| figure (mdac1_gain, tt, schematic) | 200 ps, default solver | 1 ns, KLU |
|---|---|---|
| gain_error_pct | 0.3705 | 0.3697 |
| slope_error_pct | 0.3478 | 0.3480 |
| residue_deviation_pct | 0.3705 | 0.3697 |
| gain_error_a_minus_pct | 0.2519 | 0.2078 |
| gain_error_b_minus_pct | 0.2596 | 0.2449 |
| run time | 19.7 min | 17.9 min |

## CI run of commit e2812a6

The `.ci/run` on a clean clone of commit e2812a6, with an empty HOME and nothing else running on the 8 cores, took 4,958 s (82.6 minutes). The sign-off of `signoff/foupipe.toml` took 4,587 s for its rows and 81 s for the planted comparator fault, and `signoff/mdac_cds.toml` (DRC, LVS, extraction, its residue row at three corners on the extracted core and the planted layout fault) about 4 minutes. The times below are the spans from each run's deck to its last log, with eight runs sharing the cores.

| bench | plan's budget per run | runs | one run | all runs |
|---|---|---|---|---|
| wake | 25 min | 4 corners | 41.8 to 51.1 min (51.1 at ss_cold) | 184 min |
| sine | 20 min | 4 corners | 30.5 to 36.8 min | 133 min |
| mdac1_gain | 20 min | 4 corners | 20.4 to 22.7 min | 86 min |
| mdac1_offset | 1.5 min | 30 samples at tt | 2.4 to 3.0 min | 81 min |
| comp_offset | 1.1 min | 30 samples at tt and 4 corners | 0.9 to 1.3 min | 40 min |
| loop | 6 min | 4 corners | 6.1 to 7.2 min | 26 min |
| bias_start, amp_window | | 4 corners each | under 0.3 min | 1.4 min |
| mdac_cds_residue (extracted) | 20 min for three corners | 3 corners | about 3 min | about 10 min |

That is about 560 run-minutes, against about 600 in the CI run of commit c1aacda, while this landing added the comparator threshold row, its fault and the analog configuration. Under eight parallel runs the wake bench gained nothing from KLU and its shorter record: it took 46 min at tt against 38.9 min with six to nine runs beside it. It starts about 25 minutes in, after the mdac1_gain runs, and its ss_cold run ends the sign-off, so the wall time stayed at 83 minutes. The 65-minute aim is missed again. The next candidates are the wake bench's 560 ns of reference converting, which a shorter start from preset bias lines as in mdac1_offset could halve, and the order in which the runs start.

## Steady state read at the end of the wake record

The wake bench now reads the steady state from the last four codes of its record, which must hold one code within 1 LSB over the last eight, instead of from the codes before power-down. Power-down is asserted at 360 ns, once the first codes are out, and released at 456 ns, at the same place in the clk cycle as before. The record ends 804 ns after the release, so a wake time of up to about 600 ns is measured with eight settled codes behind it, and a slower wake fails the post script instead of being scored. The record is 1,260 ns long instead of 1,870 ns.

The sine record ends at 1,200 ns instead of 1,275 ns, so the 32 samples that the post script takes start three samples earlier. In the CI run of commit e2812a6 the samples from 225 ns on were as close to the ideal quantizer as the 32 taken then, at every corner.

Each run below is one `signoff sim` of commit b2cd85c's benches on its schematics, one ngspice thread, while five to seven other runs shared the 8 cores. The times are the elapsed times from /usr/bin/time.

| bench | corner | figure | before (CI run of e2812a6) | after | run time before | run time after |
|---|---|---|---|---|---|---|
| wake | tt | wake_ns | 381.5 | 381.5 | 46.3 min | 27.0 min |
| wake | ss_cold | wake_ns | 406.5 | 431.5 | 51.1 min | 29.0 min |
| wake | tt | pd_current_ua | 1.04 | 1.03 | | |
| wake | ss_hot | wake_ns | 381.5 | 381.5 | 44.9 min | 21.5 min |
| wake | ff_hot | wake_ns | 256.5 | 256.5 | 41.8 min | 19.8 min |
| wake | ff_hot | pd_current_ua | 9.44 | 9.40 | | |
| sine | ss_cold | code_error_lsb | 2 | 2 | 36.8 min | 24.5 min |
| sine | ss_cold | fit_gain | 0.99587 | 0.99587 | | |
| sine | ss_cold | power_mw | 4.02 | 4.05 | | |

At ss_cold the steady state at the end of the record is code 240, where the codes before power-down gave 241, so the code 242 read 407 ns after the release now counts as unsettled and the wake time is one cycle longer.

The `make test` target now runs `signoff/mdac_cds.toml` beside `signoff/foupipe.toml` instead of after it, and prints its log when the longer one ends.

## CI run of commit 59b857b

The `.ci/run` on a clean clone of commit 59b857b, with an empty HOME and nothing else running on the 8 cores, took 3,741 s (62.4 minutes). The sign-off of `signoff/foupipe.toml` took 3,630 s for its rows and 66 s for the planted comparator fault. `signoff/mdac_cds.toml` ran beside it from the start and ended within its first 5 minutes (SIGNOFF PASS). The times below are the spans from each run's deck to its log, with eight runs sharing the cores, so each is close to one core's time under full load.

| bench | plan's budget per run | runs | start | one run | all runs |
|---|---|---|---|---|---|
| mdac1_gain | 20 min | 4 corners | 0.8 min | 18.9 to 21.3 min | 80 min |
| mdac1_offset | 1.5 min | 30 samples at tt | 0.8 min | 2.0 to 3.3 min | 75 min |
| comp_offset | 1.1 min | 30 samples at tt and 4 corners | 18.4 min | 0.9 to 1.3 min | 37 min |
| sine | 20 min | 4 corners | 23.7 min | 28.4 to 34.5 min (34.5 at ss_cold) | 124 min |
| wake | 25 min | 4 corners | 24.1 min | 27.8 to 33.4 min (33.4 at ss_cold) | 122 min |
| loop | 6 min | 4 corners | 52.5 min | 6.9 to 7.1 min | 28 min |
| bias_start, amp_window | | 4 corners each | 54.5 min | under 0.4 min | 1.6 min |
| mdac_cds_residue (extracted) | 20 min for three corners | 3 corners | about 1 min | about 4 min | about 12 min |

That is about 480 run-minutes, against about 560 in the CI run of commit e2812a6. The wake runs took 28 to 33 minutes against 42 to 51 minutes, and the sine runs 28 to 35 minutes against 31 to 37 minutes. The sine and wake runs start together about 24 minutes in and end between 52 and 58 minutes, and the loop runs that follow them end the sign-off at about 61 minutes. The 65-minute aim is met on this machine. Every bench except mdac1_gain and loop is still over its line of the ledger, and on a machine with 2 cores the same 480 run-minutes would take about four hours, past the 120-minute limit.

## CI run of commit 5069bf7

The `.ci/run` on a clean clone of commit 5069bf7, with an empty HOME and nothing else running on the 8 cores, took 2,394 s (39.9 minutes). The sign-off of `signoff/foupipe.toml` took 1,990 s for its rows and 363 s for its three planted faults, and `signoff/mdac_cds.toml` ran beside it (SIGNOFF PASS, about 2.5 minutes). The machine ran the same benches about twice as fast as in the CI run of commit 59b857b: the mdac1_gain runs took 10 to 11 minutes against 19 to 21, with netlists that were not changed. The times below are the spans from each run's netlist to its last file, with eight runs sharing the cores.

| bench | plan's budget per run | runs | start | end | one run | all runs |
|---|---|---|---|---|---|---|
| mdac1_gain | 20 min | 4 corners | 0.0 min | 11.1 min | 10.1 to 11.1 min | 42 min |
| mdac1_offset | 1.5 min | 30 samples at tt | 0.0 min | 10.7 min | 1.1 to 2.1 min | 41 min |
| comp_offset | 1.1 min | 30 samples at tt and 4 corners | 9.6 min | 32.8 min | 0.4 to 0.5 min | 15 min |
| sine, with the model agreement | 20 min | 4 corners | 11.8 min | 32.2 min | 17.7 to 20.3 min | 75 min |
| wake | 25 min | 4 corners | 12.0 min | 29.2 min | 15.3 to 17.1 min | 65 min |
| loop | 6 min | 4 corners | 27.7 min | 32.5 min | 3.0 to 3.6 min | 13 min |
| model, characterisation included | 10 min | 4 corners | 30.3 min | 33.2 min | 2.5 to 2.7 min | 10 min |
| flow | 15 min with logic | once | 31.3 min | 32.3 min | 1.0 min | 1 min |
| logic | | once | 31.3 min | 31.3 min | under 0.1 min | under 0.1 min |
| bias_start, amp_window | | 4 corners each | 29.7 min | 32.3 min | under 0.2 min | 0.7 min |
| faults: comparator ratio, C1 on the model, stage-3 delay | 50 min | | 33.2 min | 39.2 min | | about 13 min |

The rows took about 263 run-minutes and the faults about 13. The model agreement adds about 2.5 minutes of block characterisation to each sine run, and the model bench's own runs report 147 to 161 s of CPU time. The wake deck now limits its time step to 0.5 ns (see `doc/failures/wake_ff_hot_timestep.md`), and its runs took 15 to 17 minutes against 28 to 33 minutes in the CI run of commit 59b857b, which is the machine's speed-up and no slower. The 65-minute aim is met on this machine. A machine with 2 cores would need about 140 minutes for the same 280 run-minutes, past the 120-minute limit, and twice that at the machine speed of the earlier CI runs.

## CI run of commit a11dbe6

The `.ci/run` on a clean clone of commit a11dbe6, with an empty HOME and nothing else running on the 8 cores, took 2,628 s (43.8 minutes). The sign-off of `signoff/foupipe.toml` took 2,168 s for its rows and 424 s for its three planted faults. `signoff/foupipe_drawn.toml` (the sine at ss_cold on the drawn core, SIGNOFF PASS) and `signoff/mdac_cds.toml` (SIGNOFF PASS, about 2.5 minutes) ran beside it from the start. The times below are the spans from each run's netlist to its last file, with eight or nine runs sharing the cores.

| bench | plan's budget per run | runs | start | end | one run | all runs |
|---|---|---|---|---|---|---|
| mdac1_gain | 20 min | 4 corners | 0.0 min | 12.1 min | 10.9 to 12.1 min | 46 min |
| mdac1_offset | 1.5 min | 30 samples at tt | 0.0 min | 11.6 min | 1.2 to 2.0 min | 44 min |
| sine on the drawn core (`signoff/foupipe_drawn.toml`) | | ss_cold | 0.0 min | 23.7 min | 23.7 min | 24 min |
| mdac_cds_residue (extracted) and the layout checks | 20 min for three corners | 3 corners | 0.1 min | 2.5 min | 2.0 to 2.3 min | 6 min |
| comp_offset | 1.1 min | 30 samples at tt and 4 corners | 10.2 min | 35.1 min | 0.4 to 0.5 min | 16 min |
| sine, with the model agreement | 20 min | 4 corners | 12.8 min | 34.6 min | 18.8 to 21.8 min | 80 min |
| wake | 25 min | 4 corners | 13.0 min | 31.2 min | 16.2 to 18.2 min | 69 min |
| loop | 6 min | 4 corners | 29.3 min | 34.6 min | 3.4 to 3.9 min | 15 min |
| model, characterisation included | 10 min | 4 corners | 32.1 min | 36.1 min | 2.9 to 3.1 min | 12 min |
| flow | 15 min with logic | once | 33.5 min | 34.6 min | 1.1 min | 1 min |
| logic, bias_start, amp_window | | once, 4 corners, 4 corners | 31.6 min | 34.3 min | under 0.2 min | 1 min |
| faults: comparator ratio, C1 on the model, stage-3 delay | 50 min | | 36.2 min | 43.2 min | | about 9 min |

The rows took about 319 run-minutes and the faults about 9, against about 276 in the CI run of commit 5069bf7. The sine on the drawn core adds 24 run-minutes and takes a core for the first half of the run, so the other runs started a little later; the whole run took 43.8 minutes against 39.9. The 65-minute aim is met on this machine. A machine with 2 cores would need about 165 minutes for the same 328 run-minutes, past the 120-minute limit.
