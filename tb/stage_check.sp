stage_check: stage 3 residue and output common mode over a stepped full-scale input

.param tperiod=25n
.param cm=0.55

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
vpd_source pd_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pd_source pd 50
xclock clk pd p1 p1e p2 p2e p1a p1b vddd 0 clockgen

* INPUT
* Eight flush samples at zero cover the start-up of the bias at ss_cold. Then 16 levels from
* -0.5 V to +0.5 V differential follow, taken from alternate ends so that each decision differs
* from the one before. A level is applied in the middle of phase 1 and sampled at the end of the
* next phase 2.
.func level(k) {-0.5 + k/15}
.func change(j) {218.75n + j*tperiod}
vladder ladder 0 pwl(0 0 {change(0)} 0 {change(0)+100p} {level(0)}
+ {change(1)} {level(0)} {change(1)+100p} {level(15)}
+ {change(2)} {level(15)} {change(2)+100p} {level(1)}
+ {change(3)} {level(1)} {change(3)+100p} {level(14)}
+ {change(4)} {level(14)} {change(4)+100p} {level(2)}
+ {change(5)} {level(2)} {change(5)+100p} {level(13)}
+ {change(6)} {level(13)} {change(6)+100p} {level(3)}
+ {change(7)} {level(3)} {change(7)+100p} {level(12)}
+ {change(8)} {level(12)} {change(8)+100p} {level(4)}
+ {change(9)} {level(4)} {change(9)+100p} {level(11)}
+ {change(10)} {level(11)} {change(10)+100p} {level(5)}
+ {change(11)} {level(5)} {change(11)+100p} {level(10)}
+ {change(12)} {level(10)} {change(12)+100p} {level(6)}
+ {change(13)} {level(6)} {change(13)+100p} {level(9)}
+ {change(14)} {level(9)} {change(14)+100p} {level(7)}
+ {change(15)} {level(7)} {change(15)+100p} {level(8)})
vcommon common 0 {cm}
ep vinp_source common ladder 0 0.5
en vinn_source common ladder 0 -0.5
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vwindow window 0 pwl(0 0 230n 0 230.1n 1)

* STAGE 3
xstage3 vinp vinn s3p s3n hi3 hi3b lo3 lo3b done3h done3l p2 p2e p1 vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac
xcomp3h vinp vinn vrefp vrefn vrefn vrefn p2 p2e p1 hi3 hi3b done3h vdda vddd 0 comparator
xcomp3l vinp vinn vrefn vrefp vrefn vrefn p2 p2e p1 lo3 lo3b done3l vdda vddd 0 comparator
xw3p s3p 0 cparasitic c=15f
xw3n s3n 0 cparasitic c=15f

* STAGE 4 AS LOAD
xstage4 s3p s3n s4p s4n hi4 hi4b lo4 lo4b done4h done4l p1 p1e p2 vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac
xcomp4h s3p s3n vrefp vrefn vrefn vrefn p1 p1e p2 hi4 hi4b done4h vdda vddd 0 comparator
xcomp4l s3p s3n vrefn vrefp vrefn vrefn p1 p1e p2 lo4 lo4b done4l vdda vddd 0 comparator
xw4p s4p 0 cparasitic c=15f
xw4n s4n 0 cparasitic c=15f

.control
set num_threads=1
save vinp vinn s3p s3n p1 p2 hi3 lo3 window
* Start from zero with pd held, because the floating plates leave the operating point without a solution.
tran 200p 630n uic
let amplify = v(p1)
let sample = v(p2)
let high = v(hi3)
let low = v(lo3)
let measured = v(window)
set wr_singlescale
set wr_vecnames
wrdata stage_check.txt vinp vinn s3p s3n amplify sample high low measured
rusage totalcputime
.endc
.end
