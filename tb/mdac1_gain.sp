mdac1_gain: stage-1 main residue over a full-scale stepped ramp

.param tperiod=25n
.param cut=0

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp_source vrefp_source 0 0.80
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_source 0 0.30
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n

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
* Four flush samples at zero, then the 32 levels from both ends inwards, one more zero so that
* the main sets swap, and the 32 levels again. Each level is set 1 ns after the previous sample.
vinp_source vinp_source 0 pwl(
+ 0.0n 0.550000 26.0n 0.550000 26.1n 0.550000 51.0n 0.550000 51.1n 0.550000 76.0n 0.550000
+ 76.1n 0.550000 101.0n 0.550000 101.1n 0.300000 126.0n 0.300000 126.1n 0.800000 151.0n 0.800000
+ 151.1n 0.316129 176.0n 0.316129 176.1n 0.783871 201.0n 0.783871 201.1n 0.332258 226.0n 0.332258
+ 226.1n 0.767742 251.0n 0.767742 251.1n 0.348387 276.0n 0.348387 276.1n 0.751613 301.0n 0.751613
+ 301.1n 0.364516 326.0n 0.364516 326.1n 0.735484 351.0n 0.735484 351.1n 0.380645 376.0n 0.380645
+ 376.1n 0.719355 401.0n 0.719355 401.1n 0.396774 426.0n 0.396774 426.1n 0.703226 451.0n 0.703226
+ 451.1n 0.412903 476.0n 0.412903 476.1n 0.687097 501.0n 0.687097 501.1n 0.429032 526.0n 0.429032
+ 526.1n 0.670968 551.0n 0.670968 551.1n 0.445161 576.0n 0.445161 576.1n 0.654839 601.0n 0.654839
+ 601.1n 0.461290 626.0n 0.461290 626.1n 0.638710 651.0n 0.638710 651.1n 0.477419 676.0n 0.477419
+ 676.1n 0.622581 701.0n 0.622581 701.1n 0.493548 726.0n 0.493548 726.1n 0.606452 751.0n 0.606452
+ 751.1n 0.509677 776.0n 0.509677 776.1n 0.590323 801.0n 0.590323 801.1n 0.525806 826.0n 0.525806
+ 826.1n 0.574194 851.0n 0.574194 851.1n 0.541935 876.0n 0.541935 876.1n 0.558065 901.0n 0.558065
+ 901.1n 0.550000 926.0n 0.550000 926.1n 0.300000 951.0n 0.300000 951.1n 0.800000 976.0n 0.800000
+ 976.1n 0.316129 1001.0n 0.316129 1001.1n 0.783871 1026.0n 0.783871 1026.1n 0.332258 1051.0n 0.332258
+ 1051.1n 0.767742 1076.0n 0.767742 1076.1n 0.348387 1101.0n 0.348387 1101.1n 0.751613 1126.0n 0.751613
+ 1126.1n 0.364516 1151.0n 0.364516 1151.1n 0.735484 1176.0n 0.735484 1176.1n 0.380645 1201.0n 0.380645
+ 1201.1n 0.719355 1226.0n 0.719355 1226.1n 0.396774 1251.0n 0.396774 1251.1n 0.703226 1276.0n 0.703226
+ 1276.1n 0.412903 1301.0n 0.412903 1301.1n 0.687097 1326.0n 0.687097 1326.1n 0.429032 1351.0n 0.429032
+ 1351.1n 0.670968 1376.0n 0.670968 1376.1n 0.445161 1401.0n 0.445161 1401.1n 0.654839 1426.0n 0.654839
+ 1426.1n 0.461290 1451.0n 0.461290 1451.1n 0.638710 1476.0n 0.638710 1476.1n 0.477419 1501.0n 0.477419
+ 1501.1n 0.622581 1526.0n 0.622581 1526.1n 0.493548 1551.0n 0.493548 1551.1n 0.606452 1576.0n 0.606452
+ 1576.1n 0.509677 1601.0n 0.509677 1601.1n 0.590323 1626.0n 0.590323 1626.1n 0.525806 1651.0n 0.525806
+ 1651.1n 0.574194 1676.0n 0.574194 1676.1n 0.541935 1701.0n 0.541935 1701.1n 0.558065 )
vinn_source vinn_source 0 pwl(
+ 0.0n 0.550000 26.0n 0.550000 26.1n 0.550000 51.0n 0.550000 51.1n 0.550000 76.0n 0.550000
+ 76.1n 0.550000 101.0n 0.550000 101.1n 0.800000 126.0n 0.800000 126.1n 0.300000 151.0n 0.300000
+ 151.1n 0.783871 176.0n 0.783871 176.1n 0.316129 201.0n 0.316129 201.1n 0.767742 226.0n 0.767742
+ 226.1n 0.332258 251.0n 0.332258 251.1n 0.751613 276.0n 0.751613 276.1n 0.348387 301.0n 0.348387
+ 301.1n 0.735484 326.0n 0.735484 326.1n 0.364516 351.0n 0.364516 351.1n 0.719355 376.0n 0.719355
+ 376.1n 0.380645 401.0n 0.380645 401.1n 0.703226 426.0n 0.703226 426.1n 0.396774 451.0n 0.396774
+ 451.1n 0.687097 476.0n 0.687097 476.1n 0.412903 501.0n 0.412903 501.1n 0.670968 526.0n 0.670968
+ 526.1n 0.429032 551.0n 0.429032 551.1n 0.654839 576.0n 0.654839 576.1n 0.445161 601.0n 0.445161
+ 601.1n 0.638710 626.0n 0.638710 626.1n 0.461290 651.0n 0.461290 651.1n 0.622581 676.0n 0.622581
+ 676.1n 0.477419 701.0n 0.477419 701.1n 0.606452 726.0n 0.606452 726.1n 0.493548 751.0n 0.493548
+ 751.1n 0.590323 776.0n 0.590323 776.1n 0.509677 801.0n 0.509677 801.1n 0.574194 826.0n 0.574194
+ 826.1n 0.525806 851.0n 0.525806 851.1n 0.558065 876.0n 0.558065 876.1n 0.541935 901.0n 0.541935
+ 901.1n 0.550000 926.0n 0.550000 926.1n 0.800000 951.0n 0.800000 951.1n 0.300000 976.0n 0.300000
+ 976.1n 0.783871 1001.0n 0.783871 1001.1n 0.316129 1026.0n 0.316129 1026.1n 0.767742 1051.0n 0.767742
+ 1051.1n 0.332258 1076.0n 0.332258 1076.1n 0.751613 1101.0n 0.751613 1101.1n 0.348387 1126.0n 0.348387
+ 1126.1n 0.735484 1151.0n 0.735484 1151.1n 0.364516 1176.0n 0.364516 1176.1n 0.719355 1201.0n 0.719355
+ 1201.1n 0.380645 1226.0n 0.380645 1226.1n 0.703226 1251.0n 0.703226 1251.1n 0.396774 1276.0n 0.396774
+ 1276.1n 0.687097 1301.0n 0.687097 1301.1n 0.412903 1326.0n 0.412903 1326.1n 0.670968 1351.0n 0.670968
+ 1351.1n 0.429032 1376.0n 0.429032 1376.1n 0.654839 1401.0n 0.654839 1401.1n 0.445161 1426.0n 0.445161
+ 1426.1n 0.638710 1451.0n 0.638710 1451.1n 0.461290 1476.0n 0.461290 1476.1n 0.622581 1501.0n 0.622581
+ 1501.1n 0.477419 1526.0n 0.477419 1526.1n 0.606452 1551.0n 0.606452 1551.1n 0.493548 1576.0n 0.493548
+ 1576.1n 0.590323 1601.0n 0.590323 1601.1n 0.509677 1626.0n 0.509677 1626.1n 0.574194 1651.0n 0.574194
+ 1651.1n 0.525806 1676.0n 0.525806 1676.1n 0.558065 1701.0n 0.558065 1701.1n 0.541935 )
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vwindow window 0 pwl(0 0 112.5n 0 112.6n 1 1737.5n 1 1737.6n 0)

* STAGE 1
xstage1 vinp vinn s1sp s1sn s1p s1n hi1 hi1b lo1 lo1b p1e p1 p1 p2 p1a p1a p1b p1b p1b p1a
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
xcomp1h s1sp s1sn vrefp vrefn vrefn vrefn p1 p1 p2 hi1 hi1b vdda vddd 0 comparator
xcomp1l s1sp s1sn vrefn vrefp vrefn vrefn p1 p1 p2 lo1 lo1b vdda vddd 0 comparator
xw1p s1p 0 cparasitic c=15f
xw1n s1n 0 cparasitic c=15f

* STAGE 2 AS LOAD
xstage2 s1p s1n s2sp s2sn s2p s2n hi2 hi2b lo2 lo2b vddd p2 p2e p1 p1 p1e p2 0 0 0
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
xcomp2h s1p s1n vrefp vrefn vrefn vrefn p2 p2e p1 hi2 hi2b vdda vddd 0 comparator
xcomp2l s1p s1n vrefn vrefp vrefn vrefn p2 p2e p1 lo2 lo2b vdda vddd 0 comparator
xload2p s2p 0 cap_cmim w=11.5u l=11.5u
xload2n s2n 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1
save vinp vinn s1p s1n p1 p1a p1b hi1 lo1 window xstage1.mgate
* Start from zero with pd held, because the floating plates of the idle sets leave the operating
* point without a solution.
tran 200p 1755n uic
let vin = v(vinp) - v(vinn)
let residue = v(s1p) - v(s1n)
let mgate = v(xstage1.mgate)
let phase1 = v(p1)
let phase1a = v(p1a)
let phase1b = v(p1b)
let high = v(hi1)
let low = v(lo1)
let measured = v(window)
set wr_singlescale
set wr_vecnames
wrdata mdac1_gain.txt vin residue mgate phase1 phase1a phase1b high low measured
rusage totalcputime
.endc
.end
