# DAC of the plain stages started from the previous decision

## What failed

The reference switches of `mdac` followed the SR latches of the two comparators from the start of the amplify phase. The latches hold the previous sample's decision until the StrongARM resolves, so after a -FS sample a +FS sample started toward the wrong references, and both halves went toward the rails before they turned back.

## Cause

The amplify phase of a plain stage is also the strobe phase of its comparators, and nothing told the DAC when the new decision had arrived.

## Fix

Each comparator has an output `done`, the XOR of the two inputs of its SR latch, delayed by two inverters. Both latch inputs are high in reset, one falls when its side of the StrongARM regenerates, and both fall together only for a moment if the common rise of the StrongARM outputs crosses their trip point, so the XOR does not flag a decision that has not been made. The first delay inverter has a 0.5 um channel to hold `done` back behind `qb`. `mdac` enables its reference switches with `amplify` and both `done` signals. Until then the Cs bottoms float and the amplifier only holds its reset point.

## Result

With the gating, `stage_check` puts every sample after the opposite code, and the worst deviation from 2 Vin - 0.5 V x code after one offset was 2.29 % at tt and 3.16 % at ss_cold, close to the slope error of each region (2.93 % and 2.51 %). Both follow the finite gain of the amplifier (about 40 dB against a feedback factor near 0.36), not the previous decision.

In that run the delay inverters had 0.13 um channels, and `done` crossed mid-rail between 3 ps before and 14 ps after the last edge of `q` or `qb` at tt (3 to 24 ps after at ss_cold), which is no margin. With the 0.5 um channel that the cell now has, stage_check runs of stages 3 and 4 (a copy of the bench that saves the comparator outputs, on a copy of `mdac` with a changed switch order that does not touch the comparators) put `done` 63 to 78 ps after the last edge of `q` or `qb` at tt and 71 to 92 ps after at ss_cold, over all four comparators. `done` rose 0.63 to 0.80 ns after the strobe at tt and 0.84 to 1.12 ns after it at ss_cold, never before `q` or `qb` had settled and never twice in a phase.
