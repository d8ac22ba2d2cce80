# Comparator threshold set by the non-overlap

## What failed

In the first mismatch run with the real clock generator, both comparator thresholds came out too large in magnitude, by about 15 mV on average (20 samples at tt, +125 mV and -125 mV configurations). The nominal threshold with the earlier stand-in clock, which had a longer non-overlap, had been within 0.5 mV.

## Cause

The first cut shorted the p and n bottom plates together for the evaluation, through transmission gates. The bottom plates sit near 0.5 V, where both halves of such a gate are weak at 1.2 V, and the short closed about 0.18 ns after p1 fell. With the clock generator's 0.35 ns non-overlap the StrongARM started while the bottoms were still 10 to 100 mV apart. The input capacitors settle more slowly than the reference capacitors, so the input was under-weighted and the threshold grew. Gating the strobe with the short signal did not help, because it only waited for the gate edge and not for the settling.

## Fix

The bottom plates now go to the rails instead of to each other: the input bottoms and the second reference pair to vdda through PMOS switches, the first reference pair to vss through NMOS switches. Every switch has full gate drive, so a bottom plate settles in about 30 ps. The differential charge is the same as with the short, because each pair of bottoms goes to a common level. The StrongARM starts only when strobe is high and `ready` (one gate after the lift) is high. The nominal threshold is now within 0.75 mV of 125 mV, and it no longer depends on the non-overlap.
