loop: phase margin of the MDAC amplifier loops, broken by voltage and current injection

* sel picks the replica under test, sign is -1 for differential and 1 for common-mode injection,
* and kv or ki selects the voltage or the current run.
.param sel=1 sign=-1 code=1 kv=1 ki=0
* Floating plates in the loads need a DC path, or the operating point fails.
.option rshunt=1e9

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp_source vrefp_source 0 0.80
rrefp vrefp_source vrefp 10
crefp vrefp 0 1n
vrefn_source vrefn_source 0 0.30
rrefn vrefn_source vrefn 10
crefn vrefn 0 1n
vcm_source vcm 0 0.55

* BIAS
iref_source 0 iref 10u
riref iref 0 10meg
ciref iref 0 1p
vpd pd 0 0
xbias iref pd vbp vbpc vbnc vx vdda 0 bias

* DAC CODE
* code=1 is a decision of +1 (hi and lo high) and code=0 a decision of 0 (lo high only). The
* cells' own gating turns them into reference switch states.
vhi hi 0 {vdd*code}
vhib hib 0 {vdd*(1-code)}

* PREDICTIVE REPLICA
* The three capacitor sets of mdac_cds, C1 and its switches, with the predictive set amplifying
* and both main sets idle, their switches off. Wire loads follow the cell. A 1 MH inductor sets
* each amplifier input at its trip point and is open from 100 kHz up.
.subckt predictive_replica aout_p aout_n out_p out_n hi hib vrefp vrefn vx vcm vbp vbpc vbnc vdda vddd vss
XAP gate_p aout_p vbp vbpc vbnc vdda vss amp
LDCP aout_p gate_p 1meg
XAN gate_n aout_n vbp vbpc vbnc vdda vss amp
LDCN aout_n gate_n 1meg
XPRED vcm vcm top_pred_p top_pred_n bots_pred_p bots_pred_n out_p out_n gate_p gate_n vss vddd
+ vss vddd vddd vss vddd vss hi hib vddd vss vrefp vrefn vx vdda vddd vss mdac_set
XA vcm vcm top_a_p top_a_n bots_a_p bots_a_n out_p out_n c1_p c1_n vss vddd
+ vss vddd vss vddd vss vddd hi hib vddd vss vrefp vrefn vx vdda vddd vss mdac_set
XB vcm vcm top_b_p top_b_n bots_b_p bots_b_n out_p out_n c1_p c1_n vss vddd
+ vss vddd vss vddd vss vddd hi hib vddd vss vrefp vrefn vx vdda vddd vss mdac_set
XC1P1 gate_p c1_p cap_cmim w=7.05u l=7.05u
XC1P2 gate_p c1_p cap_cmim w=7.05u l=7.05u
XC1N1 gate_n c1_n cap_cmim w=7.05u l=7.05u
XC1N2 gate_n c1_n cap_cmim w=7.05u l=7.05u
XSC1PN c1_p vddd vx vss sg13_lv_nmos w=2u l=0.13u ng=1
XSC1PP c1_p vss vx vdda sg13_lv_pmos w=4u l=0.13u ng=2
XSC1NN c1_n vddd vx vss sg13_lv_nmos w=2u l=0.13u ng=1
XSC1NP c1_n vss vx vdda sg13_lv_pmos w=4u l=0.13u ng=2
XWGATEP gate_p vss cparasitic c=5f
XWGATEN gate_n vss cparasitic c=5f
XWC1P c1_p vss cparasitic c=3f
XWC1N c1_n vss cparasitic c=3f
XWPREDP top_pred_p vss cparasitic c=3f
XWPREDN top_pred_n vss cparasitic c=3f
XWAP top_a_p vss cparasitic c=3f
XWAN top_a_n vss cparasitic c=3f
XWBP top_b_p vss cparasitic c=3f
XWBN top_b_n vss cparasitic c=3f
XWOUTP out_p vss cparasitic c=10f
XWOUTN out_n vss cparasitic c=10f
.ends

* MAIN REPLICA
* The same with main set A amplifying through C1, which floats, and the predictive set and main
* set B idle. A second 1 MH inductor holds each C1 node at vx for the operating point.
.subckt main_replica aout_p aout_n out_p out_n hi hib vrefp vrefn vx vcm vbp vbpc vbnc vdda vddd vss
XAP gate_p aout_p vbp vbpc vbnc vdda vss amp
LDCP aout_p gate_p 1meg
LDCC1P c1_p vx 1meg
XAN gate_n aout_n vbp vbpc vbnc vdda vss amp
LDCN aout_n gate_n 1meg
LDCC1N c1_n vx 1meg
XPRED vcm vcm top_pred_p top_pred_n bots_pred_p bots_pred_n out_p out_n gate_p gate_n vss vddd
+ vss vddd vss vddd vss vddd hi hib vddd vss vrefp vrefn vx vdda vddd vss mdac_set
XA vcm vcm top_a_p top_a_n bots_a_p bots_a_n out_p out_n c1_p c1_n vss vddd
+ vss vddd vddd vss vddd vss hi hib vddd vss vrefp vrefn vx vdda vddd vss mdac_set
XB vcm vcm top_b_p top_b_n bots_b_p bots_b_n out_p out_n c1_p c1_n vss vddd
+ vss vddd vss vddd vss vddd hi hib vddd vss vrefp vrefn vx vdda vddd vss mdac_set
XC1P1 gate_p c1_p cap_cmim w=7.05u l=7.05u
XC1P2 gate_p c1_p cap_cmim w=7.05u l=7.05u
XC1N1 gate_n c1_n cap_cmim w=7.05u l=7.05u
XC1N2 gate_n c1_n cap_cmim w=7.05u l=7.05u
XSC1PN c1_p vss vx vss sg13_lv_nmos w=2u l=0.13u ng=1
XSC1PP c1_p vddd vx vdda sg13_lv_pmos w=4u l=0.13u ng=2
XSC1NN c1_n vss vx vss sg13_lv_nmos w=2u l=0.13u ng=1
XSC1NP c1_n vddd vx vdda sg13_lv_pmos w=4u l=0.13u ng=2
XWGATEP gate_p vss cparasitic c=5f
XWGATEN gate_n vss cparasitic c=5f
XWC1P c1_p vss cparasitic c=3f
XWC1N c1_n vss cparasitic c=3f
XWPREDP top_pred_p vss cparasitic c=3f
XWPREDN top_pred_n vss cparasitic c=3f
XWAP top_a_p vss cparasitic c=3f
XWAN top_a_n vss cparasitic c=3f
XWBP top_b_p vss cparasitic c=3f
XWBN top_b_n vss cparasitic c=3f
XWOUTP out_p vss cparasitic c=10f
XWOUTN out_n vss cparasitic c=10f
.ends

* PLAIN REPLICA
* One plain stage built from the cell's own network, amplifying with both comparators done.
* A 1 MH inductor sets each amplifier input at its trip point and is open from 100 kHz up.
.subckt plain_replica aout_p aout_n out_p out_n hi hib vrefp vrefn vx vcm vbp vbpc vbnc vdda vddd vss
XNETWORK vcm vcm out_p out_n sum_p sum_n hi hib vddd vss vddd vddd vss vss vddd
+ vrefp vrefn vx vdda vddd vss mdac_network
XAP sum_p aout_p vbp vbpc vbnc vdda vss amp
LDCP aout_p sum_p 1meg
XAN sum_n aout_n vbp vbpc vbnc vdda vss amp
LDCN aout_n sum_n 1meg
.ends

* STAGE-1 PREDICTIVE INTO STAGE 2 SAMPLING
xpredictive1 ap1 an1 bp1 bn1 hi hib
+ vrefp vrefn vx vcm vbp vbpc vbnc vdda vddd 0 predictive_replica
vsp1 bp1 ap1 dc 0 ac {(sel==1)*kv}
vsn1 bn1 an1 dc 0 ac {(sel==1)*kv*sign}
isp1 0 ap1 dc 0 ac {(sel==1)*ki}
isn1 0 an1 dc 0 ac {(sel==1)*ki*sign}
xwp1 bp1 0 cparasitic c=15f
xwn1 bn1 0 cparasitic c=15f
* Stage 2 samples on its predictive set and amplifies on its main set, and its comparators sample.
xload1 bp1 bn1 s2sp1 s2sn1 s2p1 s2n1 0 vddd vddd 0 vddd 0 vddd vddd 0 0 0 vddd 0 0 0
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
xcomp1h bp1 bn1 vrefp vrefn vrefn vrefn vddd vddd 0 h1 hb1 dh1 vdda vddd 0 comparator
xcomp1l bp1 bn1 vrefn vrefp vrefn vrefn vddd vddd 0 l1 lb1 dl1 vdda vddd 0 comparator

* STAGE-1 MAIN INTO STAGE 2 SAMPLING
xmain2 ap2 an2 bp2 bn2 hi hib
+ vrefp vrefn vx vcm vbp vbpc vbnc vdda vddd 0 main_replica
vsp2 bp2 ap2 dc 0 ac {(sel==2)*kv}
vsn2 bn2 an2 dc 0 ac {(sel==2)*kv*sign}
isp2 0 ap2 dc 0 ac {(sel==2)*ki}
isn2 0 an2 dc 0 ac {(sel==2)*ki*sign}
xwp2 bp2 0 cparasitic c=15f
xwn2 bn2 0 cparasitic c=15f
* Stage 2 samples on its main set and amplifies on its predictive set. Its comparators hold.
xload2 bp2 bn2 s2sp2 s2sn2 s2p2 s2n2 0 vddd vddd 0 vddd 0 0 0 vddd vddd vddd 0 0 0 0
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
xcomp2h bp2 bn2 vrefp vrefn vrefn vrefn 0 0 0 h2 hb2 dh2 vdda vddd 0 comparator
xcomp2l bp2 bn2 vrefn vrefp vrefn vrefn 0 0 0 l2 lb2 dl2 vdda vddd 0 comparator

* STAGE-2 PREDICTIVE INTO STAGE 3 AMPLIFYING
xpredictive3 ap3 an3 bp3 bn3 hi hib
+ vrefp vrefn vx vcm vbp vbpc vbnc vdda vddd 0 predictive_replica
vsp3 bp3 ap3 dc 0 ac {(sel==3)*kv}
vsn3 bn3 an3 dc 0 ac {(sel==3)*kv*sign}
isp3 0 ap3 dc 0 ac {(sel==3)*ki}
isn3 0 an3 dc 0 ac {(sel==3)*ki*sign}
xwp3 bp3 0 cparasitic c=15f
xwn3 bn3 0 cparasitic c=15f
* Nothing samples stage 2 in this phase, so only stage 3 and its comparators with open inputs load it.
xload3 bp3 bn3 s3p3 s3n3 0 vddd vddd 0 0 0 0 0 vddd vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac
xcomp3h bp3 bn3 vrefp vrefn vrefn vrefn 0 0 0 h3 hb3 dh3 vdda vddd 0 comparator
xcomp3l bp3 bn3 vrefn vrefp vrefn vrefn 0 0 0 l3 lb3 dl3 vdda vddd 0 comparator

* STAGE 6 INTO THE FLASH
xplain4 ap4 an4 bp4 bn4 hi hib
+ vrefp vrefn vx vcm vbp vbpc vbnc vdda vddd 0 plain_replica
vsp4 bp4 ap4 dc 0 ac {(sel==4)*kv}
vsn4 bn4 an4 dc 0 ac {(sel==4)*kv*sign}
isp4 0 ap4 dc 0 ac {(sel==4)*ki}
isn4 0 an4 dc 0 ac {(sel==4)*ki*sign}
xwp4 bp4 0 cparasitic c=15f
xwn4 bn4 0 cparasitic c=15f
xflashh bp4 bn4 vrefp vrefn vrefp vrefn vddd vddd 0 fh fhb dfh vdda vddd 0 comparator
xflashm bp4 bn4 vrefp vrefn vrefn vrefp vddd vddd 0 fm fmb dfm vdda vddd 0 comparator
xflashl bp4 bn4 vrefn vrefp vrefn vrefp vddd vddd 0 fl flb dfl vdda vddd 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ap1 an1 bp1 bn1 ap2 an2 bp2 bn2 ap3 an3 bp3 bn3 ap4 an4 bp4 bn4 vsp1#branch vsn1#branch vsp2#branch vsn2#branch vsp3#branch vsn3#branch vsp4#branch vsn4#branch
foreach replica 1 2 3 4
  if $replica = 1
    set case = stage1_predictive
  end
  if $replica = 2
    set case = stage1_main
  end
  if $replica = 3
    set case = stage2_predictive
  end
  if $replica = 4
    set case = stage6_flash
  end
  foreach mode 1 2 3

    * INJECTION MODE
    if $mode = 1
      set injection = differential
      set polarity = -1
      alterparam sign=-1
      alterparam code=1
    end
    if $mode = 2
      set injection = common
      set polarity = 1
      alterparam sign=1
      alterparam code=1
    end
    if $mode = 3
      set injection = common_zero
      set polarity = 1
      alterparam sign=1
      alterparam code=0
    end
    alterparam sel=$replica

    * VOLTAGE INJECTION
    alterparam kv=1
    alterparam ki=0
    reset
    ac dec 20 100k 20g
    set voltage_plot = $curplot
    let sign = $polarity
    let tv = -(v(ap$replica) + sign*v(an$replica))/(v(bp$replica) + sign*v(bn$replica))

    * CURRENT INJECTION
    alterparam kv=0
    alterparam ki=1
    reset
    ac dec 20 100k 20g
    let sign = $polarity
    let forward = -(i(vsp$replica) + sign*i(vsn$replica))
    let back = i(vsp$replica) + sign*i(vsn$replica) + 2
    let ti = back/forward

    * RECORD
    let tv = {$voltage_plot}.tv
    let tv_re = real(tv)
    let tv_im = imag(tv)
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata loop_{$case}_{$injection}.txt tv_re tv_im ti_re ti_im
  end
end
rusage totalcputime
.endc
.end
