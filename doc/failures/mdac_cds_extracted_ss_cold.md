# Extracted mdac_cds misses its residue row at ss_cold

## What failed

The `mdac_cds_residue` bench on the extracted layout printed residue_error_mv = 43.5 at ss_cold against a limit of 8 mV, while tt gave 4.55 and ff_hot 2.35 (`signoff run signoff/mdac_cds.toml`). The schematic gives 3.85 at ss_cold.

| sample | set | input region | error, extracted (mV) | error, schematic (mV) |
|---|---|---|---|---|
| 2 | A | code -1 | 2.9 | 0.2 |
| 3 | B | code -1 | 12.6 | 0.2 |
| 4 | A | code 0, first after the step | 43.5 | 3.9 |
| 5 | B | code 0 | 20.5 | 2.3 |
| 6 | A | code 0 | 1.0 | 0.4 |
| 8 | A | code +1 | 6.1 | 0.1 |

## Cause

The wiring does it, and not as a load to ground. We ran the same deck at ss_cold four more ways:

| netlist | residue_error_mv |
|---|---|
| extracted, with every wiring capacitor removed | 3.66 |
| schematic, plate and summing-node wiring of the extraction added as capacitors to ground | 7.91 |
| schematic, output wiring added to ground | 4.07 |
| schematic, clock wiring added to ground | 5.79 |

The extracted devices alone behave like the schematic, and no share of the wiring totals, taken to ground, comes near 43 mV. What is left is the capacitance between nets. On sample 4 the predictive residue was 15 mV low and the main residue 44 mV low, so CDS made the residue worse, which points at the charge on C1 and the summing nodes. Both outputs stayed between 0.33 and 0.71 V, so headroom is not the cause. Among the couplings are ones that cross the halves, such as 0.87 fF from `top_a_n` to `voutp` and 3.1 fF between `c1_p` and `c1_n`. A summing node coupled to the other half's output is positive feedback, and at ss_cold the loop has the least phase margin (the plan's pending in-loop switches). We have not yet run the step that would single out one coupling.

## Fix

Not fixed. Next steps:

- Find the coupling that matters by adding the extracted couplings to the schematic group by group, as above.
- Keep summing nodes and C1 nodes away from the other half's outputs and plates: mirrored p and n halves about the array's centre line, and shields around the output lanes as well.
- The boosted in-loop switches of the plan, which are still pending for the schematic.
