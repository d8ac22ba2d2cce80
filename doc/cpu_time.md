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
