# Sine code error and the sampling instant

The sine bench compares each code with an ideal quantizer, after a gain and offset fit, evaluated at the instant that the converter samples. Stage 1 uses bottom-plate sampling, so the charge of a main set is frozen when its top-plate switch opens. For every sample the bench measures the delay from the falling clk edge to the falling edge, through half the supply, of the top-plate switch gate (`early_a_buf` or `early_b_buf`) of the set that samples. The top-plate gates are buffered from `p1e` and fall 0.66 ns after the falling clk edge at tt.

Both main sets are evaluated at one instant, the falling clk edge plus the mean of these delays over the 32 samples. A skew between set A and set B then costs code error in the bench as it does in the converter, where a model evaluated at each set's own instant would follow it. The bench prints the difference of the mean delays of the two sets as `skew_ps`.

The switches and Cs form an RC filter, so the voltage across Cs is the input of a little earlier. The bench saves both plates of Cs in both main sets and measures that delay in the same run. It reads the voltage across Cs 1 ns before each set's own instant, while the plates still track quietly, and finds the one delay at which the input pins fit those voltages best. The ideal quantizer is then evaluated at the common instant less that delay. The fit must have unit gain within 10% and a residue under 1 LSB rms, and the delay must lie between 0 and 3 ns, or the bench fails.

All 32 samples count in the gain and offset fit and in the error, codes 0 and 255 included. The output bridge drives an unknown bit to 0.5 V, so every bit is saved on its own, and a bit of a counted code that reads neither 0 nor 1 fails the bench.

The bench also prints each stage's highest and lowest output over both halves and its mean output common mode (`stage1_high_v`, `stage1_low_v`, `stage1_cm_v` to `stage6_cm_v`, `window_high_v`, `window_low_v`). The outputs are read 0.5 ns before the end of every phase in which a stage amplifies one of the 32 samples, as in the ramp bench: stages 1, 3 and 5 amplify their main residue while clk is high, stages 2, 4 and 6 while clk is low, and stages 1 and 2 amplify their predictive residue in the other phase.

## How the instant was found

We first took the falling edge of the master-switch gate (`mgate`) as the instant. At tt that gave 3 LSB, and the errors followed the slope of the input (+3 LSB at falling zero crossings, -3 LSB at rising ones), which is a timing offset and not a conversion error. Shifting the evaluation instant of the same record showed 1 LSB from 0.5 to 1.25 ns before `mgate`. Two things account for it:
- The top-plate switches open about two gate delays before the master switch, by design, so that the master charge lands on floating plates (see the failure note on the master switch charge).
- The top-plate switch is a small transmission gate at `vx`, where both of its halves are weak. With the 300 fF of Cs and Cf on the top plate it adds about 0.5 ns of lag to the 0.2 ns of the input switches.

A first version of the new bench used the bottom plates alone. Their lag behind the pins is only 0.21 ns, and the code error stayed at 2 LSB with the same slope-following pattern. The voltage across Cs, top plate included, lags by 0.70 ns, and with it the code error is 1 LSB. Shifting the evaluation instant of that record by -0.25 to +0.25 ns keeps 1 LSB, so the figure does not sit on an edge.

The lag is a linear aperture delay. It costs 0.01% of amplitude at 3.75 MHz and 0.8% near Nyquist, which the gain fit of the model must carry.

## Runs

| run | instant | lag | code error at tt |
|---|---|---|---|
| the full sign-off run on a clean clone of commit 9c43bf6 | `mgate` falling | none | 3 LSB |
| the same bench, bottom plates saved | top-plate gate falling | 0.21 ns, bottom plates only | 2 LSB |
| the same bench, each set at its own gate | top-plate gate falling | 0.70 ns, across Cs | 1 LSB |
| the same bench as it is now | mean gate delay of both sets, 0.62 ns after clk falls | 0.32 ns, across Cs | 1 LSB |

Each sine run took about 30 minutes of CPU at tt. In the last run the two main sets sampled within 0.02 ps of each other, because both top-plate gates are timed from the same master buffer.
