# Wake bench hung after a reset of d_cosim

## What failed

The first wake bench ran two transients in one ngspice session: a steady-state reference, then `alterparam` and `reset` and the power-down run. In the full sign-off run the second transient never went on at ss_hot and ff_hot. Both threads of ngspice waited on a futex, so the run would only have ended at the bench time-out, past the CI limit. At tt it went on, but ngspice reported "mismatched XSPICE/co-simulator input counts: 16/0" for the logic, so the run was void.

## Cause

The `reset` re-creates the d_cosim instance, and with it the Icarus simulation thread. The hand-over between ngspice and the new thread deadlocked in two of four corners.

## Fix

The wake bench is one transient. It powers up at 5 ns, takes the reference from the last steady codes before power-down is asserted at 610 ns, and releases power-down at 706 ns, in the middle of phase 2. No bench resets a d_cosim instance.
