# CPU time of the benches

CI runs every bench of `signoff/foupipe.toml` at the corners its rows name, on up to 8 cores. The figures below are ngspice's own elapsed time in the full sign-off run on a clean clone of commit 9c43bf6, where every run had nearly a whole core (8 to 10 runs on 8 cores). The whole-converter runs print no time of their own, so their figures come from a single run at tt with `signoff sim`.

| bench | runs in CI | CPU of one run, tt | CPU of one run, ss_cold | CPU in all |
|---|---|---|---|---|
| sine | 4 corners | 25 min | no figure (operating point fails) | about 80 min |
| wake (one transient, 2,150 ns) | 4 corners | 13.4 min for the first 900 ns (a shortened copy on a clean clone), so about 32 min expected for the whole | not run yet, expected to fail at the operating point as sine does | about 100 min expected |
| mdac1_gain | 4 corners | 46 min | 48 min | 183 min |
| mdac1_offset | 30 samples at tt | 4.5 min | | 127 min |
| comp_offset | 30 samples at tt | 0.8 min (from a `signoff sim` run) | | 24 min |
| loop | 4 corners | 5.0 min | 4.7 min | 17 min |
| bias_start | 4 corners | 0.2 min | 0.2 min | 0.7 min |

That is about 560 CPU-minutes, twice the ledger of the plan, mainly because mdac1_gain runs 73 cycles with a 200 ps step cap and mdac1_offset takes 4.5 minutes a sample. The earlier wake bench reached the second of its two transients after about 12 minutes at every corner but ss_cold. At ss_hot and ff_hot ngspice then waited on the d_cosim thread and never went on, and at tt the second transient ran with its d_cosim instance disconnected. Those three runs were ended by hand. With that, the whole `.ci/run` took 73.7 minutes of wall time and 417 CPU-minutes, a figure that lacks the wake bench. The 30-minute aim is missed.

Two settings made the whole-converter benches four times faster: a print step of 1 ns, because ngspice caps its time step at the print step, and `set xtrtol=7`, because ngspice otherwise cuts trtol to 1 whenever d_cosim is in the circuit.
