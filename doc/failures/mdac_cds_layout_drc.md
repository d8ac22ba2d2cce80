# First layout of mdac_cds failed DRC

## What failed

The first GDS from `layout/mdac_cds.tcl` gave 104 KLayout errors in four rules: M2.b (74), M5.c1 (26), M4.d (4) and, after the first repair, M2.c1 (6).

## Cause

- M2.b: the kit's Magic generator draws wider gate pads for the 0.8 um gates of the amplifier's current source (XM4), and with full-length drain and source strips it leaves 0.15 um of Metal2 between pad and strip. Shorter gates are drawn correctly.
- M5.c1: the first lane beside each unit lay 0.55 um from the unit centre's plate edge, so the Via4 at the end of the top-plate bar stuck out of the Metal5 bar.
- M4.d: a port reached by a single track got a trunk only 0.3 um long.
- M2.c1: the Metal2 stub of each tap strip started at the centre of its Via1, which left no end cap.

## Fix

Devices with gates longer than 0.5 um are generated with 90% via coverage on drain and source (`viasrc`, `viadrn`), which shortens the strips. The lanes start 4.75 um left of a unit centre, trunks and tracks have a least length, and tap stubs start 0.15 um past the via. The layout then passed DRC with zero errors.
