# Extracted mdac_cds misses its residue row at ss_cold

## What failed

The `mdac_cds_residue` bench on the extracted layout of the second attempt printed residue_error_mv = 43.5 at ss_cold against a limit of 8 mV, while tt gave 4.55 and ff_hot 2.35 (`signoff run signoff/mdac_cds.toml`). The schematic gives 3.85 at ss_cold.

| sample | set | input region | error, extracted (mV) | error, schematic (mV) |
|---|---|---|---|---|
| 2 | A | code -1 | 2.9 | 0.2 |
| 3 | B | code -1 | 12.6 | 0.2 |
| 4 | A | code 0, first after the step | 43.5 | 3.9 |
| 5 | B | code 0 | 20.5 | 2.3 |
| 6 | A | code 0 | 1.0 | 0.4 |
| 8 | A | code +1 | 6.1 | 0.1 |

## Cause

The wiring of the phase lines and of the DAC gating, together with the wiring on the loop nodes. We first read it as coupling between nets, because no share of the loop-node wiring taken to ground came near 43 mV. That reading was wrong, because the logic nets had never been part of those runs.

The extraction of the second attempt put 170 to 342 fF on every buffered sample and amplify line and on the master switch gates (5 to 10 fF estimated), and 206 to 317 fF on every DAC gating net (`up`, `down`, `zero` and their complements in each set, none estimated). The gating nets are driven by 1 um gates, and they ran from the buffer rows at the bottom of the block to the reference switches above the array, on Metal4 trunks right of the block. We ran the same deck at ss_cold by hand on the extraction and on the schematic and wrote out the phases. The code-0 switch of the predictive set closed 2.9 ns later than on the schematic (half of vdd at 115.98 ns against 113.04 ns), that of set A 3.6 ns later, and the loop switches of set A 1.7 ns later, out of a phase of about 12 ns. The wiring on the top plates, C1 and the amplifier inputs lowers the feedback factor at the same time. Either part alone stays near the limit, and together they give 43 mV.

We ran the bench at ss_cold on copies of that extraction, each with a group of wiring capacitors removed or moved. Every run used a scratch copy of `signoff/mdac_cds.toml` that points its schematic at the copy.

| netlist (extraction of the second attempt) | residue_error_mv |
|---|---|
| all wiring | 43.5 |
| every coupling between two signal nets moved to ground at both ends | 37.4 |
| all wiring but that on the amplifier's cascode nodes | 38.6 |
| only the wiring on the amplifier's cascode nodes | 3.68 |
| only the wiring that touches phase, buffer, master and gating nets | 7.59 |
| all wiring but that touching phase, buffer, master and gating nets | 9.05 |
| all wiring but that touching the gating nets | 13.4 |
| all wiring but that touching the buffered phases and the master switch gates | 13.4 |

Moving the couplings to ground changes little, so the totals are what matters. No single group explains the error, and the error is not monotonic in the wiring. On the layout of step d below, removing the loop-node wiring alone raised the error from 8.5 to 17.1 mV, because the code-0 sample after the step got worse while the code -1 and +1 samples got better. The stage-1 loop has the least phase margin at ss_cold, and the residue is read while it still rings. The waveforms of step c (same deck, run by hand) show the predictive residue after the step reaching its value in about 5 ns instead of 2 ns, and ringing with a period of about 12 ns.

## Fix

Third attempt, in `layout/mdac_cds.tcl`. The devices are still placed from the netlist by name pattern.

- The PMOS of the DAC gating sit in a new vddd row at the top of the block, and its NMOS in the nmos row above the array, next to the reference switches that they drive.
- Every trunk except vss stands left of the rows, which all start at the left edge, at a 1.5 um pitch instead of 0.5 um. The vss trunk stays right of the block, where the shield tracks end.
- A top plate, amplifier input or C1 track keeps 1.0 um from its vss shield tracks instead of 0.5 um, and the C1 bottom plates now get shields in every channel, not only beside the array.
- The array columns are 17.5 um apart instead of 15 um, and the lanes of each column are spread over the room beside the plates (0.64 um pitch in a full column, up to 1.0 um).
- In each channel the nets with the most stubs lie nearest the row that they come from. The alternating drain and source stubs of the amplifier's cascodes had put 77 to 79 fF between each output and its PMOS cascode node, and now put 31 fF.

We added one change at a time and ran the bench at ss_cold on each extraction (scratch configuration as above).

| step | layout | residue_error_mv, ss_cold |
|---|---|---|
| a | gating moved above the array, trunk pitch 1.5 um | 18.0 |
| b | and a 1.2 um pitch for the tracks of trunk nets, 1.0 um shield gap | 12.0 |
| c | and lanes spread in 17.5 um columns | 8.66 (by hand, same deck) |
| d | and trunks moved left of the rows | 8.45 |
| e | and tracks ordered by stub count | 7.68 |
| f | and shields beside the C1 tracks in every channel | 5.92 |
| g | and the 1.2 um pitch of step b taken out again | 4.99 |

Two other tries were dropped. Placing the shielded tracks nearest their row raised the coupling between `voutp` and the p-side NMOS cascode node from 48 to 83 fF and between `c1_p` and `c1_n` from 2.5 to 8.3 fF, so we did not simulate it. A shield gap of 0.8 um with a track pitch of 0.8 um for trunk nets gave 5.63 mV.

Step g is the drawn layout. `signoff run signoff/mdac_cds.toml` on it gives DRC 0, LVS matched, the planted fault caught, and the row met at all three corners. In the hand run of step g the code-0 switches close 0.7 ns later than on the schematic.

| corner | residue_error_mv, extracted, step g | residue_error_mv, extracted, second attempt |
|---|---|---|
| tt | 4.55 | 4.55 |
| ss_cold | 4.99 | 43.5 |
| ff_hot | 4.66 | 2.35 |

The worst sample at ss_cold is now sample 3 (set B, code -1), with set B's residue about 1% smaller than set A's.

| figure (signoff run) | second attempt | step g |
|---|---|---|
| area | 69,873 um2 | 76,827 um2 |
| wiring, all nets | 8,950 fF | 4,059 fF |
| `gate_p`, `gate_n` | 62, 57 fF | 46, 44 fF |
| `c1_p`, `c1_n` | 100, 96 fF | 66, 62 fF |
| top plates, predictive set | 98, 98 fF | 77, 76 fF |
| top plates, set A | 112, 108 fF | 76, 73 fF |
| top plates, set B | 101, 101 fF | 72, 70 fF |
| `voutp`, `voutn` | 250, 235 fF | 179, 172 fF |
| sample and amplify lines, master switch gates | 170 to 342 fF | 62 to 135 fF |
| DAC gating nets | 206 to 317 fF | 19 to 81 fF |

The loop nodes still carry 44 to 77 fF of wiring against the 3 to 5 fF of the estimated wire loads, and most of it is the vss shields. The two outputs now couple 31 fF to each other, where their tracks lie side by side. The margin at ss_cold is 3 mV, and the error moves by several millivolts for small changes in the wiring, so the row must be run again after every change to `mdac_set`.
