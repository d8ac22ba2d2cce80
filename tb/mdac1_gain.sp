mdac1_gain: stage-1 main residue over a full-scale stepped ramp

.param tperiod=25n
.param cut=0
.param monotonic=0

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
* cut moves the rising edge of clk earlier, so phase 2 shortens while every sampling edge stays put.
vclk_source clk_source 0 pulse(0 {vdd} {tperiod/2-cut} 100p 100p {tperiod/2+cut-200p} {tperiod})
rclk clk_source clk 50
vpd_source pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50
xclock clk pd p1 p1e p2 p2e p1a p1b vddd 0 clockgen

* INPUT
* Four flush samples at zero, then the 32 levels from -0.5 V to +0.5 V differential
* in one pass, each set 3 ns after the previous sample, once the mgate edge that the
* post script reads the level at has passed at every corner. Pairs are taken from
* alternate ends, and every other pair is swapped, so that each main set gets levels
* from both ends. Twelve levels lie within +-90 mV and ten in each outer region, so
* every decision region of each set keeps 5 or 6 points when a comparator threshold
* moves by 30 mV. monotonic=1 sends the same levels in rising order.
.func level(k) {ternary_fcn(k<10, -0.5 + k*0.34/9, ternary_fcn(k<22, -0.09 + (k-10)*0.18/11, 0.16 + (k-22)*0.34/9))}
.func change(j) {103n + j*tperiod}
vmixed mixed 0 pwl(0 0 {change(0)} 0 {change(0)+100p} {level(0)}
+ {change(1)} {level(0)} {change(1)+100p} {level(31)}
+ {change(2)} {level(31)} {change(2)+100p} {level(30)}
+ {change(3)} {level(30)} {change(3)+100p} {level(1)}
+ {change(4)} {level(1)} {change(4)+100p} {level(2)}
+ {change(5)} {level(2)} {change(5)+100p} {level(29)}
+ {change(6)} {level(29)} {change(6)+100p} {level(28)}
+ {change(7)} {level(28)} {change(7)+100p} {level(3)}
+ {change(8)} {level(3)} {change(8)+100p} {level(4)}
+ {change(9)} {level(4)} {change(9)+100p} {level(27)}
+ {change(10)} {level(27)} {change(10)+100p} {level(26)}
+ {change(11)} {level(26)} {change(11)+100p} {level(5)}
+ {change(12)} {level(5)} {change(12)+100p} {level(6)}
+ {change(13)} {level(6)} {change(13)+100p} {level(25)}
+ {change(14)} {level(25)} {change(14)+100p} {level(24)}
+ {change(15)} {level(24)} {change(15)+100p} {level(7)}
+ {change(16)} {level(7)} {change(16)+100p} {level(8)}
+ {change(17)} {level(8)} {change(17)+100p} {level(23)}
+ {change(18)} {level(23)} {change(18)+100p} {level(22)}
+ {change(19)} {level(22)} {change(19)+100p} {level(9)}
+ {change(20)} {level(9)} {change(20)+100p} {level(10)}
+ {change(21)} {level(10)} {change(21)+100p} {level(21)}
+ {change(22)} {level(21)} {change(22)+100p} {level(20)}
+ {change(23)} {level(20)} {change(23)+100p} {level(11)}
+ {change(24)} {level(11)} {change(24)+100p} {level(12)}
+ {change(25)} {level(12)} {change(25)+100p} {level(19)}
+ {change(26)} {level(19)} {change(26)+100p} {level(18)}
+ {change(27)} {level(18)} {change(27)+100p} {level(13)}
+ {change(28)} {level(13)} {change(28)+100p} {level(14)}
+ {change(29)} {level(14)} {change(29)+100p} {level(17)}
+ {change(30)} {level(17)} {change(30)+100p} {level(16)}
+ {change(31)} {level(16)} {change(31)+100p} {level(15)})
vrising rising 0 pwl(0 0 {change(0)} 0 {change(0)+100p} {level(0)}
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
epmixed vinp_mixed common mixed 0 {0.5*(1-monotonic)}
eprising vinp_source vinp_mixed rising 0 {0.5*monotonic}
enmixed vinn_mixed common mixed 0 {-0.5*(1-monotonic)}
enrising vinn_source vinn_mixed rising 0 {-0.5*monotonic}
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vwindow window 0 pwl(0 0 112.5n 0 112.6n 1 912.5n 1 912.6n 0)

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

* SIMULATOR
* KLU solves the same matrix as the default solver in less CPU time.
.option klu

.control
set num_threads=1
save vinp_source vinn_source s1p s1n p1 p1a p1b hi1 lo1 window xstage1.mgate
* Start from zero with pd held, because the floating plates of the idle sets leave the operating
* point without a solution.
tran 200p 935n uic
* The stepped source is the reference, not the pins. The master boosters kick the pins as they
* turn off, after the top plates have frozen the sample, and a pin reading at the mgate edge
* would count that kick as residue error.
let vin = v(vinp_source) - v(vinn_source)
let mgate = v(xstage1.mgate)
let phase1 = v(p1)
let phase1a = v(p1a)
let phase1b = v(p1b)
let high = v(hi1)
let low = v(lo1)
let measured = v(window)
set wr_singlescale
set wr_vecnames
wrdata mdac1_gain.txt vin s1p s1n mgate phase1 phase1a phase1b high low measured
rusage totalcputime
.endc
.end
