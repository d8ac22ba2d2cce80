foupipe wake-up after power-down

.param tperiod=25n
.param level=0.44
.param asleep=360n
.param release=456n
.param stop=1260n
.csparam record={stop}

.include converter.sp

* SIMULATOR
* A 1e-3 relative tolerance keeps the whole-converter runs near 20 s of CPU a
* cycle. It is 0.6 mV on a residue, well under the code-error rows. KLU takes
* the same steps as the default solver in a quarter less CPU time.
.option reltol=1e-3
.option klu

* INPUT AND POWER-DOWN
* A DC input near the -1 dBFS peak. Power-down is held through the operating
* point, which does not converge with the stages running, and released at 5 ns.
* It is asserted again at 360 ns, once the first codes are out at every corner.
* The bias outputs reach their power-down levels within 30 ns at tt and
* ss_cold, so 96 ns of power-down is enough, and the current is averaged over
* its second half. It is released in the middle of phase 2 at 456 ns, away from
* any clk edge. The steady state is read from the last codes of the record,
* 804 ns after the release, so a wake time of up to about 600 ns is measured
* with 8 settled codes behind it and a slower one fails. One transient holds
* both parts, because a reset of the d_cosim instance between two transients
* hung ngspice.
vinp_source vinp_source 0 {0.55+level/2}
vinn_source vinn_source 0 {0.55-level/2}
vpd_source pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {asleep} 0 {asleep+100p} {vdd} {release} {vdd} {release+100p} 0)

.control
* ngspice cuts trtol to 1 when d_cosim is present, which triples the step
* count. The logic samples only on clk edges, so the default is kept.
set xtrtol=7
save v(clk) v(pd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda)
* At ff_hot the first phase 1 after the release stopped the run with a timestep too small, and
* a 0.5 ns step limit carries it through with the same codes and wake time.
tran 1n $&record 0 0.5n
let clock = v(clk)
let powerdown = v(pd)
let flag = v(valid)
let code = 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
let idda = i(vdda)
set wr_singlescale
set wr_vecnames
wrdata wake.txt clock powerdown code idda flag
rusage totalcputime
.endc
.end
