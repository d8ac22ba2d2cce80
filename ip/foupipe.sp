.subckt foupipe vinp vinn vrefp vrefn iref clk pd hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 flo fmid fhi vdda vddd vss

* BIAS AND CLOCKS
xbias iref pd vbp vbpc vbnc vx vdda vss bias
xclock clk pd p1 p1e p2 p2e p1a p1b vddd vss clockgen

* STAGE 1
* Sets sample through the master switch on p1e. Main set A samples on p1a and
* amplifies on p1b, set B the other way round.
xstage1 vinp vinn s1sp s1sn s1p s1n hi1 hi1b lo1 lo1b p1e vddd p1 p1 p2 p1a p1a p1b p1b p1b p1a
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd vss mdac_cds
xcomp1h s1sp s1sn vrefp vrefn vrefn vrefn p1 p1 p2 hi1 hi1b done1h vdda vddd vss comparator
xcomp1l s1sp s1sn vrefn vrefp vrefn vrefn p1 p1 p2 lo1 lo1b done1l vdda vddd vss comparator

* STAGE 2
* Phases swapped against stage 1. The master switch stays on, its boosters off, and set B idles.
xstage2 s1p s1n s2sp s2sn s2p s2n hi2 hi2b lo2 lo2b vddd vss p2 p2e p1 p1 p1e p2 vss vss vss
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd vss mdac_cds
xcomp2h s1p s1n vrefp vrefn vrefn vrefn p2 p2e p1 hi2 hi2b done2h vdda vddd vss comparator
xcomp2l s1p s1n vrefn vrefp vrefn vrefn p2 p2e p1 lo2 lo2b done2l vdda vddd vss comparator

* STAGES 3 TO 6
xstage3 s2p s2n s3p s3n hi3 hi3b lo3 lo3b done3h done3l p2 p2e p1 vrefp vrefn vx vbp vbpc vbnc vdda vddd vss mdac
xcomp3h s2p s2n vrefp vrefn vrefn vrefn p2 p2e p1 hi3 hi3b done3h vdda vddd vss comparator
xcomp3l s2p s2n vrefn vrefp vrefn vrefn p2 p2e p1 lo3 lo3b done3l vdda vddd vss comparator

xstage4 s3p s3n s4p s4n hi4 hi4b lo4 lo4b done4h done4l p1 p1e p2 vrefp vrefn vx vbp vbpc vbnc vdda vddd vss mdac
xcomp4h s3p s3n vrefp vrefn vrefn vrefn p1 p1e p2 hi4 hi4b done4h vdda vddd vss comparator
xcomp4l s3p s3n vrefn vrefp vrefn vrefn p1 p1e p2 lo4 lo4b done4l vdda vddd vss comparator

xstage5 s4p s4n s5p s5n hi5 hi5b lo5 lo5b done5h done5l p2 p2e p1 vrefp vrefn vx vbp vbpc vbnc vdda vddd vss mdac
xcomp5h s4p s4n vrefp vrefn vrefn vrefn p2 p2e p1 hi5 hi5b done5h vdda vddd vss comparator
xcomp5l s4p s4n vrefn vrefp vrefn vrefn p2 p2e p1 lo5 lo5b done5l vdda vddd vss comparator

xstage6 s5p s5n s6p s6n hi6 hi6b lo6 lo6b done6h done6l p1 p1e p2 vrefp vrefn vx vbp vbpc vbnc vdda vddd vss mdac
xcomp6h s5p s5n vrefp vrefn vrefn vrefn p1 p1e p2 hi6 hi6b done6h vdda vddd vss comparator
xcomp6l s5p s5n vrefn vrefp vrefn vrefn p1 p1e p2 lo6 lo6b done6l vdda vddd vss comparator

* FLASH
xflashh s6p s6n vrefp vrefn vrefp vrefn p2 p2e p1 fhi fhib fdoneh vdda vddd vss comparator
xflashm s6p s6n vrefp vrefn vrefn vrefp p2 p2e p1 fmid fmidb fdonem vdda vddd vss comparator
xflashl s6p s6n vrefn vrefp vrefn vrefp p2 p2e p1 flo flob fdonel vdda vddd vss comparator

* WIRE LOADS
* Top-level runs between stages, about 150 um of Metal2 each, and the phase
* trunks that reach all seven stages, about 1.5 mm each.
xw1p s1p vss cparasitic c=15f
xw1n s1n vss cparasitic c=15f
xw2p s2p vss cparasitic c=15f
xw2n s2n vss cparasitic c=15f
xw3p s3p vss cparasitic c=15f
xw3n s3n vss cparasitic c=15f
xw4p s4p vss cparasitic c=15f
xw4n s4n vss cparasitic c=15f
xw5p s5p vss cparasitic c=15f
xw5n s5n vss cparasitic c=15f
xw6p s6p vss cparasitic c=15f
xw6n s6n vss cparasitic c=15f
xwp1 p1 vss cparasitic c=150f
xwp1e p1e vss cparasitic c=150f
xwp2 p2 vss cparasitic c=150f
xwp2e p2e vss cparasitic c=150f
xwp1a p1a vss cparasitic c=40f
xwp1b p1b vss cparasitic c=40f
xwvx vx vss cparasitic c=150f
.ends
