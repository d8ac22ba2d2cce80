foupipe wake-up after power-down

.param tperiod=25n
.param level=0.44
.param release=106n

.include converter.sp

* SIMULATOR
* A 1e-3 relative tolerance keeps the whole-converter runs near 20 s of CPU a
* cycle. It is 0.6 mV on a residue, well under the code-error rows.
.option reltol=1e-3

* INPUT AND POWER-DOWN
* A DC input near the -1 dBFS peak. Power-down is held through the operating
* point, which does not converge with the stages running. It is released in
* the middle of phase 2, away from any clk edge.
vinp_source vinp_source 0 {0.55+level/2}
vinn_source vinn_source 0 {0.55-level/2}
vpd_source pd_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)

.control
* ngspice cuts trtol to 1 when d_cosim is present, which triples the step
* count. The logic samples only on clk edges, so the default is kept.
set xtrtol=7
save v(clk) v(pd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda)

* steady-state reference, released at 5 ns and run well past the bias start-up
alterparam release=5n
reset
tran 1n 625n
let clock = v(clk)
let code = 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
set wr_singlescale
set wr_vecnames
wrdata wake_reference.txt clock code

* powered down for 106 ns, then released
alterparam release=106n
reset
tran 1n 1450n
let clock = v(clk)
let powerdown = v(pd)
let code = 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
let idda = i(vdda)
wrdata wake.txt clock powerdown code idda
.endc
.end
