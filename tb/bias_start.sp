bias start-up after a supply ramp and after power-down

.param hold=1
.option noopiter

* SUPPLIES
* The bias and its load have their own sources so that the bias current can be read alone.
Vbias vdda 0 PWL(0 0 1u {vdd})
Vload vddl 0 PWL(0 0 1u {vdd})

* REFERENCE CURRENT AND POWER-DOWN
* pd follows the ramp, is released at 1.05 us, held again from 1.55 us to 1.70 us and released.
* The record runs 2.3 us past the last release, because the final values are read
* in its last 100 ns and must lie at least 2 us after the release.
Iref 0 irefsrc 10u
Rref irefsrc iref 50
Vpd pdsrc 0 PWL(0 0 1u {hold*vdd} 1.05u {hold*vdd} 1.0501u 0 1.55u 0 1.5501u {vdd} 1.7u {vdd} 1.7001u 0)
Rpd pdsrc pd 50

* DEVICE UNDER TEST
Xbias iref pd vbp vbpc vbnc vx vdda 0 bias

* BIAS TRUNKS
XCW1 vbp 0 cparasitic c=150f
XCW2 vbpc 0 cparasitic c=150f
XCW3 vbnc 0 cparasitic c=150f
XCW4 vx 0 cparasitic c=150f

* AMPLIFIER LOADS
* Each input is held at vx through 10 kOhm, and each output carries 0.5 pF.
XR1 vx in1 0 rppd w=0.5u l=19u b=0
XR2 vx in2 0 rppd w=0.5u l=19u b=0
XR3 vx in3 0 rppd w=0.5u l=19u b=0
XR4 vx in4 0 rppd w=0.5u l=19u b=0
XR5 vx in5 0 rppd w=0.5u l=19u b=0
XR6 vx in6 0 rppd w=0.5u l=19u b=0
XR7 vx in7 0 rppd w=0.5u l=19u b=0
XR8 vx in8 0 rppd w=0.5u l=19u b=0
XR9 vx in9 0 rppd w=0.5u l=19u b=0
XR10 vx in10 0 rppd w=0.5u l=19u b=0
XR11 vx in11 0 rppd w=0.5u l=19u b=0
XR12 vx in12 0 rppd w=0.5u l=19u b=0
XA1 in1 out1 vbp vbpc vbnc vddl 0 amp
XA2 in2 out2 vbp vbpc vbnc vddl 0 amp
XA3 in3 out3 vbp vbpc vbnc vddl 0 amp
XA4 in4 out4 vbp vbpc vbnc vddl 0 amp
XA5 in5 out5 vbp vbpc vbnc vddl 0 amp
XA6 in6 out6 vbp vbpc vbnc vddl 0 amp
XA7 in7 out7 vbp vbpc vbnc vddl 0 amp
XA8 in8 out8 vbp vbpc vbnc vddl 0 amp
XA9 in9 out9 vbp vbpc vbnc vddl 0 amp
XA10 in10 out10 vbp vbpc vbnc vddl 0 amp
XA11 in11 out11 vbp vbpc vbnc vddl 0 amp
XA12 in12 out12 vbp vbpc vbnc vddl 0 amp
XC1 out1 0 cap_cmim w=18u l=18u
XC2 out2 0 cap_cmim w=18u l=18u
XC3 out3 0 cap_cmim w=18u l=18u
XC4 out4 0 cap_cmim w=18u l=18u
XC5 out5 0 cap_cmim w=18u l=18u
XC6 out6 0 cap_cmim w=18u l=18u
XC7 out7 0 cap_cmim w=18u l=18u
XC8 out8 0 cap_cmim w=18u l=18u
XC9 out9 0 cap_cmim w=18u l=18u
XC10 out10 0 cap_cmim w=18u l=18u
XC11 out11 0 cap_cmim w=18u l=18u
XC12 out12 0 cap_cmim w=18u l=18u

.control
set num_threads=1
save vdda pd vbp vbpc vbnc vx i(Vbias) i(Vload)
set wr_singlescale
set wr_vecnames

* POWER-DOWN HELD THROUGH THE RAMP
tran 1n 4u
let supply = v(vdda)
let powerdown = v(pd)
let ibias = i(Vbias)
let iload = i(Vload)
wrdata bias_start.txt supply powerdown vbp vbpc vbnc vx ibias iload

* POWER-DOWN LOW THROUGH THE RAMP
alterparam hold=0
reset
tran 1n 4u
let supply = v(vdda)
let powerdown = v(pd)
let ibias = i(Vbias)
let iload = i(Vload)
wrdata bias_ramp.txt supply powerdown vbp vbpc vbnc vx ibias iload
rusage totalcputime
.endc
.end
