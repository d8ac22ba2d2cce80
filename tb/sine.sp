foupipe sine conversion

.param tperiod=25n
.param amplitude={0.5*10**(-1/20)}
.param fin={3/32/tperiod}

.include converter.sp

* SIMULATOR
* A 1e-3 relative tolerance keeps the whole-converter runs near 20 s of CPU a
* cycle. It is 0.6 mV on a residue, well under the code-error rows. KLU takes
* the same steps as the default solver in a quarter less CPU time.
.option reltol=1e-3
.option klu

* INPUT
* 3 cycles in 32 samples at -1 dBFS about 0.55 V, started so that the
* first converted sample is not at a zero crossing.
vinp_source vinp_source 0 sin(0.55 {amplitude/2} {fin} 0 0 20)
vinn_source vinn_source 0 sin(0.55 {-amplitude/2} {fin} 0 0 20)

* POWER-UP
* pd is held through the operating point and released at 5 ns, because the
* operating point with the switched-capacitor stages running does not converge.
* The first 10 samples are left for the bias to settle, and the post script
* takes the last 32. In the CI run of commit e2812a6 the codes of the samples
* from 225 ns on were as close to the ideal quantizer as the 32 taken then, at
* every corner.
vpd_source pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)

.control
* ngspice cuts trtol to 1 when d_cosim is present, which triples the step
* count. The logic samples only on clk edges, so the default is kept.
set xtrtol=7
save v(vinp) v(vinn) v(clk) v(xadc.xstage1.early_a_buf) v(xadc.xstage1.early_b_buf) v(xadc.xstage1.bots_a_p) v(xadc.xstage1.bots_a_n) v(xadc.xstage1.bots_b_p) v(xadc.xstage1.bots_b_n) v(xadc.xstage1.top_a_p) v(xadc.xstage1.top_a_n) v(xadc.xstage1.top_b_p) v(xadc.xstage1.top_b_n) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vddd)
save v(xadc.s1p) v(xadc.s1n) v(xadc.s2p) v(xadc.s2n) v(xadc.s3p) v(xadc.s3n) v(xadc.s4p) v(xadc.s4n) v(xadc.s5p) v(xadc.s5n) v(xadc.s6p) v(xadc.s6n)
tran 1n 1200n
let vin = v(vinp) - v(vinn)
let top_a = v(xadc.xstage1.early_a_buf)
let top_b = v(xadc.xstage1.early_b_buf)
* voltage across Cs of each main set, both halves
let plate_a = v(xadc.xstage1.bots_a_p) - v(xadc.xstage1.top_a_p) - v(xadc.xstage1.bots_a_n) + v(xadc.xstage1.top_a_n)
let plate_b = v(xadc.xstage1.bots_b_p) - v(xadc.xstage1.top_b_p) - v(xadc.xstage1.bots_b_n) + v(xadc.xstage1.top_b_n)
let clock = v(clk)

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
let idda = i(vdda)
let iddd = i(vddd)
set wr_singlescale
set wr_vecnames
wrdata sine.txt vin top_a top_b plate_a plate_b clock bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n idda iddd
rusage totalcputime
.endc
.end
