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

## Where the offset comes from

We ran `mdac1_offset` at tt without mismatch on copies of the extraction of the third attempt, each given to a scratch configuration through the `extracted` key of its `[[cell]]` entry.

| netlist (extraction of the third attempt) | offset_a_mv | offset_b_mv | CPU time |
|---|---|---|---|
| as extracted, 2,158 wiring capacitors | 3.28 | 1.31 | 176 s |
| every coupling averaged with that of its twin pair | 0.0011 | 0.037 | 176 s |
| only the couplings of the top plates, C1 and `gate_p`/`gate_n` averaged | 0.086 | 0.041 | 177 s |
| all wiring lumped to vss, one capacitor per net (117) | 0.58 | 0.52 | 179 s |

The offset is therefore the difference in coupling between twin nodes, and almost all of it sits on the top plates, C1 and the amplifier inputs. The devices themselves (junction areas, fingers) contribute at most 0.04 mV.

The CPU time does not follow the wiring either. Lumping all 2,158 capacitors into 117 leaves it unchanged, because the cost is in the transistors. Magic extracts one PSP instance for each finger, so the core holds 453 transistors where the schematic holds 220 instances (with ng), and 54 MIM units where the schematic holds 28 (the 26 dummies are shorted to vss). About twice the device evaluations for each Newton iteration is consistent with the 1.7 times the CPU time.

## Fourth attempt: mirrored halves

The script of this attempt (its last layout below) is on the branch wip_lay3 of the repository (commit 5f9964f), not in `layout/mdac_cds.tcl`.

We drew the n half as the mirror image of the p half about a centre line in `layout/mdac_cds.tcl`, still placing every device from the netlist by name pattern.

- In each row a p device stands at -x and its twin at +x, with its terminals taken at mirrored places in the same symmetric PCell (a one-finger twin swaps drain and source). Devices on neither half or on both (buffers, zero gating, `XSZ*`) stand beyond the halves.
- The array has eight columns inside its dummy ring, the p units left of the centre and the n units in the mirrored columns, with lanes and straps mirrored. Each set is common-centroid within its column, and C1 takes the middle rows of the two inner columns.
- A net and its twin share one track height in a channel, each on its own side, wherever their stubs allow it. Risers of twins move by the same amount.
- The trunks stand in a 27.5 um corridor along the centre line, through the rows and the array, with a vss guard line on Metal4 at each edge. The tracks of phase lines below the array span both halves alike.

A small script compared every coupling of the high-impedance nodes with that of its twin in each extraction (`signoff extract signoff/mdac_cds.toml mdac_cds`).

| layout | wiring capacitors | twin pairs over 0.1 fF | largest difference |
|---|---|---|---|
| third attempt | 2,158 | 68 | 6.7 fF (`XAP/ndrain` total), 5.3 fF (`XAP/ndrain` to vx) |
| mirrored rows and array, trunks left of the block | 2,541 | 21 | 0.98 fF (`top_b` to `amplify_pred_buf`) |
| and trunks in the corridor, guards, phase tracks across both halves | 2,932 | 2 | 0.14 fF (`c1` to vdda and to vss) |
| and phase tracks above the array kept short | 2,795 | 2 | 0.14 fF (`c1` to vdda and to vss) |

| layout | offset_a_mv, tt | offset_b_mv, tt | CPU time | residue_error_mv, ss_cold |
|---|---|---|---|---|
| mirrored rows and array, trunks left of the block | 2.60 | 6.44 | 169 s | 16.3 |
| and trunks in the corridor, guards, phase tracks across both halves | 0.450 | 0.342 | 187 s | 10.8 (code 0) |
| and phase tracks above the array kept short | 0.433 | 0.287 | 189 s | 20.5 (code +1), and 19.4 at tt (code 0) |

Offsets are from `mdac1_offset` at tt with `--samples 0` on a scratch copy of `signoff/foupipe.toml` that gives `mdac_cds` its layout. The residue is `mdac_cds_residue` at ss_cold (`signoff sim signoff/mdac_cds.toml`). DRC was not run on these layouts, and LVS was only the match that the extraction runs.

The mirror brings the offset without mismatch under 0.5 mV, but the residue row fails, at tt as well as at ss_cold. The worst samples are the first of each code after the input step, so the error is carried over from the previous conversion. Every node of the signal path now has less wiring than in the third attempt (top plates 43 to 47 fF against 71 to 77 fF, `voutp` 149 fF against 179 fF), and only the phase lines have more. With the halves apart, each phase line spans the block (`amplify_a_bar` 177 fF against 105 fF, `amplify_pred_buf` 129 fF against 47 fF, `amplify_pred_late_bar` 132 fF against 83 fF, `sample_a_bar` 142 fF against 85 fF, `early_a_buf` 142 fF against 40 fF).

We ran the residue bench at tt on copies of the extraction of the last layout, each with the wiring capacitors of one group of phase lines removed (scratch copy of `signoff/mdac_cds.toml` with the `extracted` key).

| netlist (last mirrored layout) | residue_error_mv, tt |
|---|---|
| as extracted | 19.4 |
| without the wiring of the early lines | 19.7 |
| without the wiring of the sample lines, `master_buf` and the master switch gates | 25.3 |
| without the wiring of the amplify lines and `amplify_pred_late` | 3.64 |
| without the wiring of all of these | 2.58 |

The amplify lines are the cause. They open and close the loop and feedback switches of each set, and we expect that their slower edges leave part of the previous residue on the loop nodes, but we have not looked at the waveforms. The bottom plates also remain unequal (`bots_b_p` 59 fF, `bots_b_n` 95 fF), because the `XSZ*` switches that join them stand at one end of their row.

## Fix

Not fixed. `signoff/foupipe.toml` keeps the schematic of `mdac_cds`, so that residue_offset, which is met on the schematic, is not lost. The mirrored layout is not kept, because it fails the residue row at tt and at ss_cold. The next attempt keeps the mirror and the centre corridor, and must bring the phase-line wiring back to the level of the third attempt before the key is set. The amplify lines matter most, so the amplify buffers of each set should stand on the centre line next to the loop and feedback switches that they drive, and the `XSZ*` switches should stand on the centre line too. The CPU cost of the extracted core has to be brought into the ledger at the same time, because every bench with stage 1 or 2 would run on it. The replicas of the `loop` bench carry the same estimated wire loads as the schematic (3 to 5 fF on the loop nodes and 10 fF on the outputs, against 44 to 77 fF and 172 to 179 fF in the extraction of the third attempt), so they must take the extracted loads when the key is set.
