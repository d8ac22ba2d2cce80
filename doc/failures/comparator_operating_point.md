# Comparator operating point at ss_cold

## What failed

The comp_offset bench at ss_cold failed its operating point in five of the eight bisection steps. Dynamic gmin stepping, true gmin stepping and source stepping all failed and the transient operating point ended with "timestep too small". The bench then went on with the empty transient and printed thresholds of 154 and 96 mV.

## Cause

In power-down every phase is low, so the top plates of the coupling capacitors were connected only to gates and to the reset switch, which was off. At -20 C the leakage that defines such a node is tiny, and whether the solver converged depended on the input levels of the step.

## Fix

- The idle detector that clears the latch in power-down now also holds both tops at vss through two small NMOS switches. They stay off in use, because idle never rises above about 40 mV during the non-overlap. The operating point converges at every step and corner.
- The bench checks that each transient produced data and stops with an error line otherwise, so a failed step can no longer reach a printed figure.
