# Float sampling in stage 1 raised the gain error

## What failed

We built the float-sampling structure of the stage plan into a copy of `mdac_cds`, with the three capacitor sets as one subcircuit used three times. In each set and half, Cf kept the summing node (reset to `vx` while sampling), Cs got a top node of its own, joined to the other half's while sampling and to the summing node while amplifying, and each Cs was split into two halves that go to opposite references at code 0. The predictive set's reference switches waited for both comparators' `done`.

`mdac1_gain` at tt, on the one-pass ramp with 32 uniform levels, gave these figures. Each run is one `signoff sim` of that bench on copies of the cells.

| netlist | gain_error_pct | code 0, set A / B | codes -1 and +1, worst |
|---|---|---|---|
| committed `mdac_cds` | 0.379 | 0.365 / 0.345 | 0.319 |
| set subcircuit, Cs on the Cf top (no float sampling) | 0.456 | 0.397 / 0.456 | 0.388 |
| set subcircuit with float sampling, DAC on the amplify phase | 1.549 | 1.483 / 1.549 | 0.190 |
| set subcircuit with float sampling, DAC on `done` | 1.556 | 1.473 / 1.540 | 0.219 |

The same float-sampling netlist at ss_cold gave no figure, because a comparator threshold moved one level out of code 0 and set A kept only 3 points there. The ramp now has twelve levels within +-90 mV for that reason.

## What we know

- The predictive residue is the same with and without float sampling. Fitted per region, its slope is 1.918 to 1.922 in both, 4% below two, which is the finite gain of the amplifier against a feedback factor near 0.27.
- The main residue is where they differ. With Cs on the Cf top its slope is 2.009 in code 0 and 1.995 in codes +1 and -1, with intercepts of -+496.8 mV. With float sampling it is 2.030 in code 0 and 2.000 in the outer regions, with intercepts of -+493 mV. The correction through C1 overshoots in code 0 and the reference step comes out 3 mV short.
- The output common mode is steady in both (0.561 V main and 0.578 V predictive with float sampling at an input common mode of 0.55 V), so the common-mode gain of one is reached.
- Gating the predictive DAC on `done` changed the main residue by less than 0.1 mV at tt, so in stage 1 the previous decision acts only briefly.

## Cause

Not found yet. By charge conservation the differential main residue should not depend on where Cs's top sits while it samples, because that node carries only common mode. The next runs compare the main residue with the switch between T and the summing node replaced by a direct connection in the main sets only, and with the T nodes' parasitic capacitance removed.

## Status

The committed `mdac_cds` keeps Cs on the Cf top, so stages 1 and 2 still give the common mode a gain of two at codes +1 and -1. The plain stages have float sampling. The set subcircuit and float sampling of stages 1 and 2 stand in `signoff/pending`.
