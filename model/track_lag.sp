model characterisation: tracking lag of the stage-1 main sets on a 3.75 MHz sine

.include HEADER
.include NETLIST
.include BIAS

* SUPPLIES, REFERENCES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 0.80
vrefn vrefn 0 0.30
vbp vbp 0 {vbp_bias}
vbpc vbpc 0 {vbpc_bias}
vbnc vbnc 0 {vbnc_bias}
vx vx 0 {vx_bias}

* PHASES
* Ideal phases on the pattern of clockgen at 40 MHz, as in mdac1_residue.sp.
vp1 p1 0 pulse(0 {vdd} 0.3n 100p 100p 11.8n 25n)
vp1e p1e 0 pulse(0 {vdd} 0.3n 100p 100p 11.3n 25n)
vp2 p2 0 pulse(0 {vdd} 12.7n 100p 100p 11.6n 25n)
vp1a p1a 0 pulse(0 {vdd} 0.3n 100p 100p 11.8n 50n)
vp1b p1b 0 pulse(0 {vdd} 25.3n 100p 100p 11.8n 50n)

* INPUT AND DECISIONS
* The sine of the sine bench, -1 dBFS at 3/32 of the clock, so 32 samples meet 32 phases.
* The decisions stay at code 0, so that the DAC shorts the bottom plates of each set while
* it amplifies and every tracking phase starts from the same differential zero.
vdiff diff 0 sin(0 {0.5*10**(-1/20)} 3.75meg)
vcommon common 0 0.55
epsource vinp_source common diff 0 0.5
ensource vinn_source common diff 0 -0.5
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vhi hi 0 0
vhib hib 0 {vdd}
vlo lo 0 {vdd}
vlob lob 0 0

* STAGE 1
xdut vinp vinn vsp vsn voutp voutn hi hib lo lob p1e vddd p1 p1 p2 p1a p1a p1b p1b p1b p1a
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
* comparator inputs on the sampled nodes, stage 2 and its comparators on the outputs
cvsp vsp 0 30f
cvsn vsn 0 30f
cloadp voutp 0 450f
cloadn voutn 0 450f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Start from zero, because the floating plates of the idle sets leave the operating point
* without a solution. Samples 2 to 33 are used.
tran 50p 838n uic

* VOLTAGE ACROSS CS
let source = v(diff)
let plate_a = v(xdut.bots_a_p) - v(xdut.top_a_p) - v(xdut.bots_a_n) + v(xdut.top_a_n)
let plate_b = v(xdut.bots_b_p) - v(xdut.top_b_p) - v(xdut.bots_b_n) + v(xdut.top_b_n)
let top_a = v(xdut.early_a_buf)
let top_b = v(xdut.early_b_buf)
wrdata track.txt source plate_a plate_b top_a top_b
rusage totalcputime
.endc
.end
