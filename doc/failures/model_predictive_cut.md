# Model against the predictive-cut run

## What failed

The model's stage-1 main residue must agree within 20% with the transistor stage when the predictive phase is cut by 2 ns at ss_hot (`make mdac1-predictive-cut`). It does not. On the netlists of commit 2e337b1 the transistor bench gave a gain error of 0.332% with full phases and 0.399% with the cut, and the model gave 0.202% and 0.237%, 39 to 41% low, with half of the cut's effect. The runs and the method are in the model note, section "Predictive phase cut by 2 ns".

## Cause

The miss is mostly static, not a settling term:
- A gain, DAC step and offset per main set, fitted to the difference between the transistor and the model in that record, leave 0.18 mV rms of 0.73 mV.
- In the record the transistor DAC step is 1.6 mV (set B) and 2.3 mV (set A) smaller than the model's, 0.3 to 0.5%, while the residue deck of the characterisation gives a DAC error of 0.03% at ss_hot.
- The residue deck drives `mdac_cds` with ideal phases, ideal decisions and bias sources, where `mdac1_gain` uses the clock generator, the comparators and the bias cell. Which of these moves the DAC step has not been tested.

The sign of the model's copied predictive error is right. Worked through the charge on C1, the main output takes `+(beta_pred / beta_main) e`. In the transistor record the predictive output has settled within about 4 ns, and its change with the cut is a drift of 2 to 6 mV back towards the previous output in the last 2 ns of phase 2, which is tied to the phase edges, not to the settling time.

## Attempts

| attempt | full phases | cut | effect of the cut | kept |
|---|---|---|---|---|
| transistor, `mdac1_gain` at ss_hot | 0.332% | 0.399% | +0.068 | |
| first model, fitted to settled samples of the residue deck | 0.202% | 0.237% | +0.034 | in the model |
| second model, with a history term `r += h (previous output - r)` fitted from two pairs of the residue deck (h = 0.054% at ss_hot) | 0.202% | 0.201% | -0.001 | branch `wip_history`, not in the model |

The history term moved no figure at ss_hot and took the model's SNDR at ss_cold from 46.56 to 46.24 dB, so it was left out.

## Fix

Not fixed. The next step is to characterise the stage-1 residue with the comparators, the clock generator and the bias cell around `mdac_cds`, as `mdac1_gain` has them, and to compare the DAC step of each set with the record's. The same history-dependent errors are the subject of the stage rebuild that the residue gain row waits for.
