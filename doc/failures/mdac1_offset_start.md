# Mismatch samples of mdac1_offset that never started

## What failed

In the first run of `mdac1_offset` over mismatch samples, samples 7, 12, 17 and 18 ended before the first time step with "Transient op failed, timestep too small" at node `vrefp`, so they gave no figure.

## Cause

The operating point of a circuit with `mdac_cds` has no regular solution, because the plates of the sets that neither sample nor amplify float at DC. ngspice then falls back to a transient operating point, which converged at tt without mismatch but not for every mismatch draw.

## Fix

`mdac1_offset` and `mdac1_gain` start the transient from zero (`uic`) with pd held for the first 20 ns. The failing sample 7 then runs, and its residues settle within 15 uV by the third sample at 125 ns, where the measured window starts. It also saves about 40 s of the 206 s that each sample took.
