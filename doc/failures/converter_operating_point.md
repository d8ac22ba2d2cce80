# Operating point of the whole converter

## What failed

With power-down low, the operating point of the whole converter did not converge at tt. ngspice fell back to its transient operating point, and because the analog and event-driven parts iterate, it did so several times before the transient began. With power-down high it converged at tt, ss_hot and ff_hot but not at ss_cold, where gmin stepping, source stepping and the transient operating point all end in NaN.

## Cause

With the stages running, the amplifier inputs of the amplifying sets connect only to capacitors, so their DC level is undefined and the high-gain loops make the matrix ill-conditioned. Without the stages the same circuit converged. The cause at ss_cold is not traced yet.

## Fix

The sine and wake benches hold pd high through the operating point and release it at 5 ns, 12 cycles before the first sample that counts. At ss_cold the sine and wake rows stay pending. A shunt of 1 GOhm on every node (`rshunt=1e9`) made the ramp bench converge at ss_cold, and it moves a 150 fF plate by less than 0.1 mV in a cycle; it is not yet in the sine and wake benches because they have not been rerun with it at every corner.
