# Top-plate switches too weak at ss_cold

## What failed

Once the whole-converter operating point converged at ss_cold, the sine bench there gave 25 LSB of code error, with a fitted gain of 0.90. The codes followed the input several nanoseconds before the sampling instant.

## Cause

The switches that hold the top plates at `vx` while a set samples were 2 um NMOS and 4 um PMOS transmission gates. `vx` sits near 0.58 V, where both halves of a transmission gate have little overdrive. A DC sweep of that gate at 0.575 V gave 2.3 kOhm at tt, 4.9 kOhm at ss_hot and 15.6 kOhm at ss_cold. With the 300 fF of Cs and Cf on the top plate of a stage-1 set, the voltage across Cs lagged the input by about 5 ns at ss_cold and did not settle in the sampling phase. At tt the same switch already added 0.5 ns to the 0.2 ns lag of the input switches (see the note on the sampling instant).

## Fix

The top-plate switches are 8 um NMOS and 16 um PMOS in `mdac_cds` (2.4 kOhm at ss_cold) and 6 um and 12 um in `mdac` (3.6 kOhm at ss_cold), and the buffers that drive their gates, the master buffer included, were scaled with them. Their channel charge lands on the top plates at `vx`, so it is common mode and does not follow the signal.

With the fix the sine bench gave 1 LSB at tt with 0.32 ns of lag across Cs, and 2 LSB at ss_cold with 1.84 ns (`signoff sim signoff/foupipe.toml sine --corner tt` and `--corner ss_cold`, about 30 minutes of CPU each). The loop bench at ss_cold did not move (20.9 deg).
