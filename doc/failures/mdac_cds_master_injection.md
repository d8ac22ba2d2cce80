# Stage-1 residue too large by 5% at the ends of the range

## What failed

With a DC input of +0.5 V differential (code +1), the stage-1 predictive and main residues came out near 0.525 V instead of 0.500 V. In a stepped ramp the error kept the sign of the input and stayed near 27 mV over the outer levels.

## Cause

The series master switch opened first, as the timing requires, but the top plates of every set were still tied to `vx` at that moment. Half of the master channel charge then landed on the held input node while the capacitors could still take charge. The charge follows the input level (the PMOS half dominates near 0.8 V and the NMOS half near 0.3 V), so the sampled input grew by about 45 mV per volt. A stand-alone check of the master switch into 0.65 pF showed the same slope, and dummy devices or equal N and P widths only brought it down to about 30 mV per volt.

A second, smaller error came from the input switches of each set, which opened together with the top-plate switches in stage 1, because `sample` and `early` carry the same phase there.

## Fix

Every top-plate switch of `mdac_cds` is gated with the buffered `master`, so all sets open their top plates on the falling edge of `master`, three gate delays ahead of the master switch itself. The master charge then reaches floating plates and cannot change the stored charge, and all sets still sample at one instant. The input switches of a set are held closed until its top-plate switch has opened (a NOR of `sample` and the buffered `early`), in `mdac_cds` and in `mdac`.

The stage-1 comparators still sample the held node after the master switch has opened, so they see the master charge (about 10 mV of common mode and up to 6 mV differential near the thresholds), which the redundancy absorbs.

After the fix the DC residue at +0.5 V is 0.501 V at tt.
