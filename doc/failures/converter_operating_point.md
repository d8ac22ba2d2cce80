# Operating point of the whole converter

## What failed

With power-down low, the operating point of the whole converter did not converge at tt. ngspice fell back to its transient operating point, and because the analog and event-driven parts iterate, it did so several times before the transient began. With power-down high it converged at tt and ss_hot, and at ff_hot only through source stepping. At ss_cold gmin stepping, source stepping and the transient operating point all ended in NaN, so the sine and wake benches gave no figure there.

## Cause

With the stages running, the amplifier inputs of the amplifying sets connect only to capacitors, so their DC level is undefined and the high-gain loops make the matrix ill-conditioned. Without the stages the same circuit converged.

With power-down high the replica amplifier that sets `vx` is off. The amplifier inputs, the top plates of every set and the plates of C1 then reach `vx` only through off switches, and at -20 C on slow devices that leakage is too small to fix their DC level. Every node of the converter has at least one channel or resistor on it, so this is a numerical matter and not a missing power-down pull. We found the group with operating-point runs at ss_cold that put a 1 GOhm resistor on chosen floating nodes:

- The 28 nodes on the input side of the amplifiers (amplifier inputs, set top plates and C1) were enough for dynamic gmin stepping to converge.
- The 12 amplifier inputs alone, the set top plates and C1 alone, the bottom plates, the amplifier internal nodes, the stage outputs, and `vx` with the bias nodes each were not.
- A shunt on every node converged with 100 GOhm and failed with 1 TOhm.

## Fix

The converter netlist shared by the whole-converter benches sets `rshunt` to 10 GOhm. A plate at 0.5 V then loses 50 pA, which moves a 150 fF plate by under 10 uV in a cycle, and it adds about 22 nA to the analog supply current in power-down (19 to 41 nA at tt, 1.054 to 1.077 uA at ff_hot). The sine and wake benches still hold pd high through the operating point and release it at 5 ns, 12 cycles before the first sample that counts. The ramp bench keeps its own 1 GOhm setting, which comes later in its deck and takes precedence.

With the shunt, operating-point runs converged by dynamic gmin stepping at tt, ss_cold, ss_hot and ff_hot, and so did the operating point of the wake bench at ss_cold. A 300 ns copy of the sine bench at ss_cold ran with clk, both phases and the master switch toggling from the first clk edge, and the codes moved from the seventh clk edge on. The full sine bench at ss_cold then ran to the end (29 minutes of CPU) and printed 25 LSB of code error, which came from the top-plate switches (see their note).
