# Comparator offset with the input pair at full gate drive

## What failed

The first cut reset the top plates to vss and left them there during evaluation, so the PMOS input pair ran with its gates near 0 V. Ten mismatch samples at tt gave a threshold sigma of about 16 mV and a worst error of 34 mV, against a target sigma of 10 mV.

## Cause

With about 0.7 V of overdrive the input pair has a gm/Id near 3 /V, and the StrongARM integrates for only a short time before its drains reach the cross pair. We put a small voltage in series with single gates to find what each device adds at the input:

| device | threshold shift per 10 mV at its gate |
|---|---|
| input pair (M1) | 17.5 mV |
| PMOS cross pair (M3) | 9 to 12 mV |
| NMOS cross pair (M5) | 5.5 to 7 mV |

The latch pairs were therefore almost as important as the input pair. The PDK also draws a length mismatch of 2 nm per device whatever its area, and at L = 0.25 um that moved the threshold by about 1 mV per nm through the current factor of the input pair.

## Fix

The bottom plates now move to the rails at the end of sampling (see the note on the non-overlap). The input bottoms and the second reference pair go to vdda and the first reference pair to vss, which lifts both tops by about 0.4 V. With the kick of the tail the input pair then evaluates near moderate inversion. Lifting every bottom to vdda gave the lowest offset but nearly doubled the decision time. The input pair went to 6 um / 0.25 um and the tail to 6 um so that a 1 mV decision at ss_hot stays near 1.3 ns. The shifts per 10 mV became 18 mV (M1), 5 mV (M3) and 3.5 mV (M5), and the length term fell to about 0.9 mV per nm. Three runs of thirty mismatch samples at tt, with different draws, now give a threshold sigma of 8 to 10 mV and a worst error of 21 to 23 mV.
