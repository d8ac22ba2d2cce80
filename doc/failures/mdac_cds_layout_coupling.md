# Wiring of the first mdac_cds floorplans spoiled the residue

## What failed

The first floorplan that passed DRC and LVS put the capacitor array above all transistor rows and brought every net with more than one track to a Metal4 trunk right of the block. Its extraction put 200 to 260 fF of wiring on each summing node and top plate (`gate_p` 206 fF, `top_a_p` 241 fF, `c1_p` 197 fF) against 3 to 5 fF in the estimated wire loads. Later floorplans cut these totals to 50 to 110 fF, but the `mdac_cds_residue` bench at tt on the extracted netlist printed residue_error_mv between 17.7 and 85, against 0.78 on the schematic. The errors differed between samples and between main sets A and B, or appeared as one offset of the same sign in every region.

## Cause

The totals were not the problem. The same loads added to the schematic as capacitors to ground gave 1.3 mV, and 700 fF on each output gave 0.79 mV. Three kinds of coupling were.

- Top plate to bottom plate. A top plate holds its charge from sampling to amplification, so a capacitance to a bottom plate of its own half acts as part of Cs or Cf, and one to the other half acts as a negative one. With top-plate and bottom-plate lanes side by side beside the units, the extraction showed 14.6 fF from `top_a_p` to `bots_a_n` and 14.5 fF to `xa_botf_p`, about 10% of a 151 fF capacitor.
- A clock beside one half's summing node. `gate_n` ran next to `early_pred_buf` (2.4 fF) while `gate_p` did not. The clock edge lands on C1 as charge, and the n half alone gave an offset of about +80 mV in every region.
- Wiring that differed between the halves. Devices were placed in netlist order, so the p and n switches had different neighbours and tracks, and each half of each set coupled differently to clocks and to the other plates.

## Fix

- Every lane in the array has a vss shield lane on each side, and plate tracks and the tracks of top plates, C1 and the amplifier inputs lie between vss shield tracks in every channel.
- The switches of the top plates, C1 and the amplifier input are placed below the array and those of the bottom plates above it, so that top-plate and bottom-plate tracks never share a channel. The amplifier input device is turned gate up, so that its gate lands on the array channel directly.
- A net on both halves of a channel is joined by a short Metal4 jumper at its own stub, not at the block's edge, where the long parallel tracks of `gate_p` and `gate_n` had coupled 40 fF.
- The p and n devices of every pair are placed side by side.

The final extraction couples each top plate 1.6 fF to its own Cf and Cs bottom plates and 0.06 to 0.13 fF to those of the other half, and no clock couples more than 0.03 fF more to one half's plates or summing node than to the other's. The bench then printed 4.55 mV at tt and 43.5 mV at ss_cold on the extracted netlist. The ss_cold figure is a settling failure and has a note of its own.
