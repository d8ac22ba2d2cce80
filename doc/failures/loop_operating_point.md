# Loop bench without an operating point

## What failed

The `loop` bench reported gmin and source stepping failures for every case, and the first margins came from a fallback transient operating point. The loads made from `mdac_cds` failed even with all their phases low.

## Cause

The capacitor plates of sets that are neither sampling nor amplifying float at DC, and the plates of an `mdac_cds` also connect to `vx` through off switches. A stepping run could not settle them. The plain `mdac` and the comparators converged alone.

## Fix

The bench sets `rshunt` to 1 GOhm, which gives every floating node a DC path and converges in a few Newton steps. The replicas set their amplifier inputs through 1 MH inductors instead of resistors, because a 10 MOhm resistor closed a local DC loop around the amplifier that held the measured loop gain down below 10 MHz.
