foupipe sine conversion

.param tperiod=25n
.param amplitude={0.5*10**(-1/20)}
.param fin={3/32/tperiod}

.include converter.sp

* SIMULATOR
* A 1e-3 relative tolerance keeps the whole-converter runs near 20 s of CPU a
* cycle. It is 0.6 mV on a residue, well under the code-error rows.
.option reltol=1e-3

* INPUT
* 3 cycles in 32 samples at -1 dBFS about 0.55 V, started so that the
* first converted sample is not at a zero crossing.
vinp_source vinp_source 0 sin(0.55 {amplitude/2} {fin} 0 0 20)
vinn_source vinn_source 0 sin(0.55 {-amplitude/2} {fin} 0 0 20)

* POWER-UP
* pd is held through the operating point and released at 5 ns, because the
* operating point with the switched-capacitor stages running does not converge.
* The first 12 cycles let the bias settle, and the post script takes the last
* 32 samples.
vpd_source pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

.control
* ngspice cuts trtol to 1 when d_cosim is present, which triples the step
* count. The logic samples only on clk edges, so the default is kept.
set xtrtol=7
save v(vinp) v(vinn) v(clk) v(xadc.xstage1.early_a_buf) v(xadc.xstage1.early_b_buf) v(xadc.xstage1.bots_a_p) v(xadc.xstage1.bots_a_n) v(xadc.xstage1.bots_b_p) v(xadc.xstage1.bots_b_n) v(xadc.xstage1.top_a_p) v(xadc.xstage1.top_a_n) v(xadc.xstage1.top_b_p) v(xadc.xstage1.top_b_n) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
tran 1n 1275n
let vin = v(vinp) - v(vinn)
let top_a = v(xadc.xstage1.early_a_buf)
let top_b = v(xadc.xstage1.early_b_buf)
* voltage across Cs of each main set, both halves
let plate_a = v(xadc.xstage1.bots_a_p) - v(xadc.xstage1.top_a_p) - v(xadc.xstage1.bots_a_n) + v(xadc.xstage1.top_a_n)
let plate_b = v(xadc.xstage1.bots_b_p) - v(xadc.xstage1.top_b_p) - v(xadc.xstage1.bots_b_n) + v(xadc.xstage1.top_b_n)
let clock = v(clk)
let code = 128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
let idda = i(vdda)
let iddd = i(vddd)
set wr_singlescale
set wr_vecnames
wrdata sine.txt vin top_a top_b plate_a plate_b clock code idda iddd
.endc
.end
