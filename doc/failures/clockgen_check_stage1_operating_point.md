# Clock generator check with the stage-1 cell at the cold crossings

## What failed

Once the stage-1 cell (`mdac_cds`) was added to the clockgen check so that its own buffers drive the master switch, the check stopped before its transient at ss_cold_high (ss, 1.26 V, -20 C) and ss_cold_bcs (ss, 1.14 V, -20 C, best-case passives). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too small". The same deck ran at tt, ff_hot_low, ss_hot_bcs and ff_hot_wcs.

## Cause

pd is high at the start of the check, so the clock generator holds every phase low and every switch of the stage-1 cell is open. The capacitor plates between those switches then have no DC path but the leakage of the off switches, which is least at -20 C. The whole-converter benches and the loop bench need a shunt for the same reason.

## Fix

The check sets `rshunt=1e9`, as the ramp and loop benches do. A 1 GOhm shunt moves a 150 fF plate by less than 0.1 mV in a clock cycle and draws nothing that the timing figures can see. Every corner of the check was run again with the shunt.
