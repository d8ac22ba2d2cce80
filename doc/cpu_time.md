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
