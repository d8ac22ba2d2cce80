# Mismatch samples of mdac1_offset that never started

## What failed

In the first run of `mdac1_offset` over mismatch samples, samples 7, 12, 17 and 18 ended before the first time step with "Transient op failed, timestep too small" at node `vrefp`, so they gave no figure.

## Cause

The operating point of a circuit with `mdac_cds` has no regular solution, because the plates of the sets that neither sample nor amplify float at DC. ngspice then falls back to a transient operating point, which converged at tt without mismatch but not for every mismatch draw.

## Fix

`mdac1_offset` and `mdac1_gain` start the transient from zero (`uic`) with pd held for the first 20 ns. The failing sample 7 then runs, and its residues settle within 15 uV by the third sample at 125 ns, where the measured window starts. It also saves about 40 s of the 206 s that each sample took.

## Unsettled window

A copy of the bench run on to 255 ns showed that this start left set B unsettled. With pd held for 20 ns, the 1 pF on iref charges at 10 uA and the bias lines were still about 25 mV off at the sample at 125 ns. Set B read 1.141 mV there and 0.679 mV at 175 and 225 ns (mismatch sample 1). The bench now starts the references and bias lines at their settled tt values with `.ic` (iref 0.1 V high, which overdrives the mirrors), never asserts pd, reads the sets at 75 and 100 ns and ends at 130 ns. Copies run on to 180 ns show both sets within 30 uV of their values two cycles later in samples 1 to 3. The figures of set B fell by 0.39 to 0.46 mV in those samples, and a sample now takes about 2.3 minutes instead of 4.3. The tt values serve because the mismatch run is at tt only.
