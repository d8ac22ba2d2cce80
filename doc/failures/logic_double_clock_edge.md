# Alignment logic skipped a sample in the sine bench

## What failed

The first whole-converter sine run at tt gave 61 LSB of code error. Stage 1 was correct in every cycle, but for seven consecutive samples every code belonged to the next sample, and one sample never appeared. Later the latency went back from 5 to 6 clk edges.

## Cause

The adc_bridge that feeds clk to the logic in d_cosim reports an unknown state while its input lies between in_low and in_high. When ngspice placed a time point inside that band on a clock edge, the logic saw 0, x, 1, which Verilog counts as two rising edges, and every delay line shifted twice. Whether a time point lands in the band depends on the step sizes, so the slip came and went.

## Fix

The d_cosim wrapper holds clk at its last known level while the bridge reports it unknown. A one-bit test deck in ngspice counted two edges for one slow rising ramp before the change and one after it.

The first version of the fix held every input bit in the same way. That also hid a comparator that had not decided by the capture edge, because the logic took its previous decision. The decisions now pass as they are, so such a case reaches the code as an unknown bit, and the post scripts fail on it.
