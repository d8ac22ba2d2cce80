# Main residue worse than the predictive one

## What failed

With a DC input and the master-switch fix in place, the main residue (0.4866 V) was further from the ideal 0.500 V than the predictive one (0.4909 V), so the CDS correction made the result worse.

## Cause

At the end of the predictive phase the Cf bottom-plate switch and the reference switches of the predictive set opened together with the switch between the predictive top plates and the amplifier input. Their charge depends on the output and reference levels, so it differed between the halves, and part of it reached the amplifier input node through Cf and Cs before that node was isolated. C1 kept this charge as if it were amplifier error and the main phase copied it into the main residue. The C1 plate node settled 7.4 mV below `vx` in the p half and 2 mV below in the n half.

## Fix

The predictive set now releases the amplifier input and C1 first (`amplify_pred_buf`) and its bottom plates only after that (`amplify_pred_late`, a NOR of `amplify_pred` and `amplify_pred_buf`). The main residue is now 0.5010 V and the C1 plate node sits within 1.4 mV of `vx` in both halves, which is a common-mode offset.
