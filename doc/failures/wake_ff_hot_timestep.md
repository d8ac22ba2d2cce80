# Wake run stopped at ff_hot

## What failed

Once pd entered the logic through the input bridge and `valid` left it through the output bridge, the wake bench at ff_hot stopped with "Timestep too small" at 463.245 ns, 7 ns after the release and just after the first rising clk edge that starts phase 1. No figure was written, so `wake_time`, `powerdown_current` and `wake_valid_errors` had no value at that corner. The same deck ran through at tt, ss_cold and ss_hot. The failure repeated to the picosecond in a second run of the same deck.

## Cause

A numerical one, as far as the runs show. Each of these runs of the same deck at ff_hot went through the whole record:
- the bridges and the logic of the landing before, without pd and `valid` (783 s),
- the release 1 ns later (wake time 255.5 ns, 9.34 uA in power-down),
- the time step limited to 0.5 ns (802 s, wake time 256.5 ns, 9.42 uA).

The CI run of commit 59b857b, before the bridge change, gave 256.5 ns and 9.40 uA at ff_hot. The nodes around the failing step were not saved, because a run that saved every node had not reached 463 ns after 19 CPU-minutes and was stopped.

## Fix

The wake deck limits the time step to 0.5 ns. The release stays where it was, in the middle of phase 2.
