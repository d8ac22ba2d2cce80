mdac1_offset: stage-1 main residue offsets at zero input

.param tperiod=25n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

.include references.sp

* BIAS
iref_source 0 iref 10u
riref iref 0 10meg
ciref iref 0 1p
xbias iref pd vbp vbpc vbnc vx vdda 0 bias

* CLOCK AND POWER-DOWN
vclk_source clk_source 0 pulse(0 {vdd} {tperiod/2} 100p 100p {tperiod/2-200p} {tperiod})
rclk clk_source clk 50
vpd_source pd_source 0 0
rpd pd_source pd 50
xclock clk pd p1 p1e p2 p2e p1a p1b vddd 0 clockgen

* INPUT
* Both sides at the common mode. The last two samples, one for each main set, are measured.
vinp_source vinp_source 0 0.55
vinn_source vinn_source 0 0.55
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vwindow window 0 pwl(0 0 62.5n 0 62.6n 1 112.5n 1 112.6n 0)

* START
* The references and the bias lines start near their settled values at tt and pd is never
* asserted. From zero with pd held for 20 ns, the 1 pF on iref charged at 10 uA and the
* bias took about 130 ns after the release, so set B still read 0.46 mV high at 125 ns.
* iref starts 0.1 V above its settled 0.39 V, which overdrives the mirrors. On mismatch
* samples 1 to 3 both sets then read within 30 uV of their values two cycles later from the
* sample at 75 ns on.
.ic v(vrefp)=0.80 v(vrefn)=0.30 v(iref)=0.5 v(vbp)=0.744 v(vbpc)=0.550 v(vbnc)=0.463 v(vx)=0.496

* SIMULATOR
* KLU solves the same matrix as the default solver in less CPU time.
.option klu

* STAGE 1
xstage1 vinp vinn s1sp s1sn s1p s1n hi1 hi1b lo1 lo1b p1e vddd p1 p1 p2 p1a p1a p1b p1b p1b p1a
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
xcomp1h s1sp s1sn vrefp vrefn vrefn vrefn p1 p1 p2 hi1 hi1b done1h vdda vddd 0 comparator
xcomp1l s1sp s1sn vrefn vrefp vrefn vrefn p1 p1 p2 lo1 lo1b done1l vdda vddd 0 comparator
xw1p s1p 0 cparasitic c=15f
xw1n s1n 0 cparasitic c=15f

* STAGE 2 AS LOAD
xstage2 s1p s1n s2sp s2sn s2p s2n hi2 hi2b lo2 lo2b vddd 0 p2 p2e p1 p1 p1e p2 0 0 0
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
xcomp2h s1p s1n vrefp vrefn vrefn vrefn p2 p2e p1 hi2 hi2b done2h vdda vddd 0 comparator
xcomp2l s1p s1n vrefn vrefp vrefn vrefn p2 p2e p1 lo2 lo2b done2l vdda vddd 0 comparator
xload2p s2p 0 cap_cmim w=11.5u l=11.5u
xload2n s2n 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
save vinp vinn s1p s1n p1 p1a p1b hi1 lo1 window xstage1.mgate
* Start from the initial conditions, because the floating plates of the idle sets leave the
* operating point without a solution and some mismatch samples then fail to start.
tran 1n 130n uic
let vin = v(vinp) - v(vinn)
let mgate = v(xstage1.mgate)
let phase1 = v(p1)
let phase1a = v(p1a)
let phase1b = v(p1b)
let high = v(hi1)
let low = v(lo1)
let measured = v(window)
set wr_singlescale
set wr_vecnames
wrdata mdac1_offset.txt vin s1p s1n mgate phase1 phase1a phase1b high low measured
rusage totalcputime
.endc
.end
