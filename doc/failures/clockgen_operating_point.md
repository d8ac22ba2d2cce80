# Clock generator operating point at ss_cold

## What failed

The first clockgen check at ss_cold stopped before the transient began. Dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point ended with "timestep too small", and every node voltage was NaN. The same deck ran at tt, and at -19 C it also ran.

## Cause

With pd high every gate of the cell has a single solution, so the failure is numerical and not a second stable state. The direct Newton attempt that ngspice makes before gmin stepping diverges on the stacked gates (many internal stack nodes see only off devices at -20 C), and the NaN it leaves behind also spoils the gmin and source stepping that follow. Removing almost any one group of gates made the deck converge again, which points to a marginal case rather than one bad device.

## Fix

The clockgen and bias benches set `.option noopiter`, so ngspice goes straight to gmin stepping. Dynamic gmin stepping then converges at tt, ss_cold, ss_hot and ff_hot. A shunt of 1 TOhm on every node (`rshunt`) also works but needs source stepping at three corners, so we kept `noopiter`.

Benches that include the whole converter will probably need the same option.
