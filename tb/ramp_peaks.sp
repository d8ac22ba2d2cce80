foupipe stage output peaks in a full-scale ramp

.param tperiod=25n
.param start={12*tperiod}
.func level(k) {-0.5 + k/31}
.func change(k) {start + k*tperiod + tperiod/4}

.include converter.sp

* SIMULATOR
* A 1e-3 relative tolerance keeps the whole-converter runs near 20 s of CPU a
* cycle. It is 0.6 mV on a residue, well under the 30 mV of margin in question.
* The whole-converter operating point at ss_cold ends in NaN after every
* stepping method. A 1 GOhm shunt on every node lets gmin stepping converge,
* and it moves a 150 fF plate at 0.5 V by under 0.1 mV in a cycle.
.option reltol=1e-3 rshunt=1e9

* INPUT
* 32 levels from exactly -0.5 V to exactly +0.5 V differential about 0.55 V,
* one a cycle. Each level is applied in the middle of phase 2, while the master
* switch is open, and sampled at the end of the next phase 1. The input stays
* at mid-scale while the bias settles.
vramp ramp 0 pwl(0 0 {change(0)} 0 {change(0)+100p} {level(0)}
+ {change(1)} {level(0)} {change(1)+100p} {level(1)}
+ {change(2)} {level(1)} {change(2)+100p} {level(2)}
+ {change(3)} {level(2)} {change(3)+100p} {level(3)}
+ {change(4)} {level(3)} {change(4)+100p} {level(4)}
+ {change(5)} {level(4)} {change(5)+100p} {level(5)}
+ {change(6)} {level(5)} {change(6)+100p} {level(6)}
+ {change(7)} {level(6)} {change(7)+100p} {level(7)}
+ {change(8)} {level(7)} {change(8)+100p} {level(8)}
+ {change(9)} {level(8)} {change(9)+100p} {level(9)}
+ {change(10)} {level(9)} {change(10)+100p} {level(10)}
+ {change(11)} {level(10)} {change(11)+100p} {level(11)}
+ {change(12)} {level(11)} {change(12)+100p} {level(12)}
+ {change(13)} {level(12)} {change(13)+100p} {level(13)}
+ {change(14)} {level(13)} {change(14)+100p} {level(14)}
+ {change(15)} {level(14)} {change(15)+100p} {level(15)}
+ {change(16)} {level(15)} {change(16)+100p} {level(16)}
+ {change(17)} {level(16)} {change(17)+100p} {level(17)}
+ {change(18)} {level(17)} {change(18)+100p} {level(18)}
+ {change(19)} {level(18)} {change(19)+100p} {level(19)}
+ {change(20)} {level(19)} {change(20)+100p} {level(20)}
+ {change(21)} {level(20)} {change(21)+100p} {level(21)}
+ {change(22)} {level(21)} {change(22)+100p} {level(22)}
+ {change(23)} {level(22)} {change(23)+100p} {level(23)}
+ {change(24)} {level(23)} {change(24)+100p} {level(24)}
+ {change(25)} {level(24)} {change(25)+100p} {level(25)}
+ {change(26)} {level(25)} {change(26)+100p} {level(26)}
+ {change(27)} {level(26)} {change(27)+100p} {level(27)}
+ {change(28)} {level(27)} {change(28)+100p} {level(28)}
+ {change(29)} {level(28)} {change(29)+100p} {level(29)}
+ {change(30)} {level(29)} {change(30)+100p} {level(30)}
+ {change(31)} {level(30)} {change(31)+100p} {level(31)})
vcommon common 0 0.55
einp vinp_source common ramp 0 0.5
einn vinn_source common ramp 0 -0.5

* POWER-UP
* pd is held through the operating point and released at 5 ns, because the
* operating point with the switched-capacitor stages running does not converge.
vpd_source pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

.control
* ngspice cuts trtol to 1 when d_cosim is present, which triples the step
* count. The logic samples only on clk edges, so the default is kept.
set xtrtol=7
save v(clk) v(xadc.s1p) v(xadc.s1n) v(xadc.s2p) v(xadc.s2n) v(xadc.s3p) v(xadc.s3n) v(xadc.s4p) v(xadc.s4n) v(xadc.s5p) v(xadc.s5n) v(xadc.s6p) v(xadc.s6n) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* last level sampled at 1100 ns, its code out at 1242.5 ns
tran 1n 1250n

let clock = v(clk)
let s1p = v(xadc.s1p)
let s1n = v(xadc.s1n)
let s2p = v(xadc.s2p)
let s2n = v(xadc.s2n)
let s3p = v(xadc.s3p)
let s3n = v(xadc.s3n)
let s4p = v(xadc.s4p)
let s4n = v(xadc.s4n)
let s5p = v(xadc.s5p)
let s5n = v(xadc.s5n)
let s6p = v(xadc.s6p)
let s6n = v(xadc.s6n)
* Each bit is written on its own, because an unknown bit leaves the bridge at
* 0.5 V and only the least significant one would show in a weighted sum.
let bit7 = v(code7)
let bit6 = v(code6)
let bit5 = v(code5)
let bit4 = v(code4)
let bit3 = v(code3)
let bit2 = v(code2)
let bit1 = v(code1)
let bit0 = v(code0)
set wr_singlescale
set wr_vecnames
wrdata ramp_peaks.txt clock s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
.endc
.end
