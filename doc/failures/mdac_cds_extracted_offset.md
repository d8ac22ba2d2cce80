# Offset of the extracted stage-1 MDAC

## What failed

With the third layout attempt the drawn `mdac_cds` meets its own residue row, so we ran `mdac1_offset` on it before giving `signoff/foupipe.toml` its layout key. A scratch copy of that configuration with a `[[cell]]` entry for `mdac_cds` (the layout from `make layout`, its stripped schematic, parasitics "c") ran the bench at tt without mismatch (`signoff sim ... mdac1_offset --corner tt --samples 0`, one ngspice thread).

| netlist | offset_a_mv | offset_b_mv | set_difference_mv | CPU time |
|---|---|---|---|---|
| schematic with estimated wire loads | 0.0008 | 0.0005 | 0.0003 | 114 s |
| extracted, third layout attempt | 3.28 | 1.31 | 1.97 | 193 s |

The specification allows 3 mV across the mismatch run, and the schematic gives 2.05 mV at most over its 30 samples. Set A alone is already past the limit without mismatch.

## Cause

The p and n halves are not drawn as mirror images. The devices of both halves stand side by side in the same rows, and their tracks take different places in each channel, so a node and its twin see different couplings. We compared every coupling of the high-impedance nodes of the p half with that of its twin in the extraction of that run (aggressors on the p side taken against their n twins).

| node pair | aggressor | p side | n side |
|---|---|---|---|
| `top_a_p`, `top_a_n` | `c1_p`, `c1_n` | 11.38 fF | 9.83 fF |
| `top_b_p`, `top_b_n` | `c1_p`, `c1_n` | 7.81 fF | 6.64 fF |
| `gate_p`, `gate_n` | vss | 22.80 fF | 19.83 fF |
| `c1_p`, `c1_n` | vss | 30.15 fF | 28.23 fF |
| `top_pred_p`, `top_pred_n` | the other half's C1 | 1.87 fF | 0.15 fF |
| `top_a_p`, `top_a_n` | `amplify_pred_late_bar` | 0.02 fF | 0.76 fF |
| `top_b_p`, `top_b_n` | `amplify_pred_buf` | 1.27 fF | 0.81 fF |

A charge of 0.9 fC from a 1.2 V phase edge through 0.76 fF, or a difference of 1.5 fF in a capacitor ratio of about 300 fF, is enough for a few millivolts at the output. We have not yet run the step that singles out one of them.

The extracted run took 1.7 times the CPU time of the schematic. The extraction holds 2,158 wiring capacitors.

## Fix

Not fixed. `signoff/foupipe.toml` keeps the schematic of `mdac_cds`, so that residue_offset, which is met on the schematic, is not lost. The next layout attempt draws the halves as mirror images about the centre line of the array, with the phase and gating lines crossing both halves alike, and must bring the offset without mismatch well under 1 mV before the key is set. The CPU cost of the extracted core has to be brought into the ledger at the same time, because every bench with stage 1 or 2 would run on it. The replicas of the `loop` bench carry the same estimated wire loads as the schematic (3 to 5 fF on the loop nodes and 10 fF on the outputs, against 44 to 77 fF and 172 to 179 fF in the extraction), so they must take the extracted loads when the key is set.
