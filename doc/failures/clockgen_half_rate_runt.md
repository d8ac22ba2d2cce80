# Runt on p1b at power-down entry

## What failed

When pd was asserted in the middle of phase 1, p1a fell early as intended but p1b gave a pulse of about 0.4 ns while p1 was still high.

## Cause

The half-rate select flip-flop was cleared directly by pd. Clearing it while p1 was high moved the select from p1a to p1b before the phase ended, and the p1b gate passed the rest of the phase.

## Fix

The select latch is now cleared by pd only once p1 is low (a NOR of pdb and p1 drives its reset). Latch B of the toggle is still cleared by pd at once because it only feeds the select latch during phase 2. The clockgen check asserts pd inside phase 1 and shows no pulse on p1b.
