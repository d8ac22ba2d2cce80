.subckt mdac_cds vinp vinn vsp vsn voutp voutn hi hib lo lob master sample_pred early_pred amplify_pred
+ sample_a early_a amplify_a sample_b early_b amplify_b vrefp vrefn vx vbp vbpc vbnc vdda vddd vss

* AMPLIFIERS
XAP gate_p voutp vbp vbpc vbnc vdda vss amp
XAN gate_n voutn vbp vbpc vbnc vdda vss amp

* MASTER TIMING
* Every top-plate switch opens on the falling edge of master, three gate delays ahead of the
* master switch itself. The master charge then lands on floating plates, where it cannot change
* the sample, and all sets still share one instant.
XBM1N master_bar master vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the master buffer, light on the phase line
XBM1P master_bar master vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XBM2N master_buf master_bar vss vss sg13_lv_nmos w=6u l=0.13u ng=1 $ feeds three top-plate gate NANDs and the delay
XBM2P master_buf master_bar vddd vddd sg13_lv_pmos w=12u l=0.13u ng=1 $ twice the NMOS for equal edges
XBM3N master_delayed_bar master_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ delay stage
XBM3P master_delayed_bar master_buf vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XBM4N master_delayed master_delayed_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ delay stage
XBM4P master_delayed master_delayed_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XBM5N mgate_b master_delayed vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the master PMOS gates
XBM5P mgate_b master_delayed vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XBM6N mgate mgate_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ opens the master switch in about 100 ps
XBM6P mgate mgate_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the NMOS for equal edges

* PHASE BUFFERS
* The input switches of a set stay closed until its top-plate switch has opened, so their
* signal-dependent charge lands on a floating plate and cannot change the sampled charge.
XB1AP1 early_pred_bar early_pred vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives two 16u top-plate PMOS gates
XB1AP2 early_pred_bar master_buf vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ one per input
XB1AN1 early_pred_bar early_pred early_pred_bar_stack1 vss sg13_lv_nmos w=8u l=0.13u ng=1 $ stack of 2, widened to match
XB1AN2 early_pred_bar_stack1 master_buf vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ stack of 2, widened to match
XB1BN early_pred_buf early_pred_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives two 8u top-plate NMOS gates
XB1BP early_pred_buf early_pred_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the NMOS for equal edges
XB2AN1 sample_pred_bar sample_pred vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB2AN2 sample_pred_bar early_pred_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down
XB2AP1 sample_pred_bar_stack sample_pred vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB2AP2 sample_pred_bar early_pred_buf sample_pred_bar_stack vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB2BN sample_pred_buf sample_pred_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives four input switches in about 100 ps
XB2BP sample_pred_buf sample_pred_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XB3AN amplify_pred_bar amplify_pred vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB3AP amplify_pred_bar amplify_pred vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XB3BN amplify_pred_buf amplify_pred_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the loop switches of both halves
XB3BP amplify_pred_buf amplify_pred_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XB4AP1 early_a_bar early_a vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives two top-plate PMOS gates
XB4AP2 early_a_bar master_buf vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ one per input
XB4AN1 early_a_bar early_a early_a_bar_stack1 vss sg13_lv_nmos w=8u l=0.13u ng=1 $ stack of 2, widened to match
XB4AN2 early_a_bar_stack1 master_buf vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ stack of 2, widened to match
XB4BN early_a_buf early_a_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives two top-plate NMOS gates
XB4BP early_a_buf early_a_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the NMOS for equal edges
XB5AN1 sample_a_bar sample_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB5AN2 sample_a_bar early_a_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down
XB5AP1 sample_a_bar_stack sample_a vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB5AP2 sample_a_bar early_a_buf sample_a_bar_stack vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB5BN sample_a_buf sample_a_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives four input switches in about 100 ps
XB5BP sample_a_buf sample_a_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XB6AN amplify_a_bar amplify_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB6AP amplify_a_bar amplify_a vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XB6BN amplify_a_buf amplify_a_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the loop switches of both halves
XB6BP amplify_a_buf amplify_a_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XB7AP1 early_b_bar early_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ drives two top-plate PMOS gates
XB7AP2 early_b_bar master_buf vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ one per input
XB7AN1 early_b_bar early_b early_b_bar_stack1 vss sg13_lv_nmos w=8u l=0.13u ng=1 $ stack of 2, widened to match
XB7AN2 early_b_bar_stack1 master_buf vss vss sg13_lv_nmos w=8u l=0.13u ng=1 $ stack of 2, widened to match
XB7BN early_b_buf early_b_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives two top-plate NMOS gates
XB7BP early_b_buf early_b_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the NMOS for equal edges
XB8AN1 sample_b_bar sample_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB8AN2 sample_b_bar early_b_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down
XB8AP1 sample_b_bar_stack sample_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB8AP2 sample_b_bar early_b_buf sample_b_bar_stack vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB8BN sample_b_buf sample_b_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives four input switches in about 100 ps
XB8BP sample_b_buf sample_b_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XB9AN amplify_b_bar amplify_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB9AP amplify_b_bar amplify_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XB9BN amplify_b_buf amplify_b_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the loop switches of both halves
XB9BP amplify_b_buf amplify_b_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
* The predictive set lets go of the amplifier input and C1 before its bottom plates are released,
* so the charge of the bottom-plate switches cannot reach the error stored on C1.
XB10AN1 amplify_pred_late_bar amplify_pred vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB10AN2 amplify_pred_late_bar amplify_pred_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down
XB10AP1 amplify_pred_late_bar_stack amplify_pred vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB10AP2 amplify_pred_late_bar amplify_pred_buf amplify_pred_late_bar_stack vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB10BN amplify_pred_late amplify_pred_late_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two feedback switches and the gating
XB10BP amplify_pred_late amplify_pred_late_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges

* DAC GATING
* up is code +1, down is code -1 and zero is code 0, each gated by the amplify phase of its set.
XGPREDUP1 up_pred_bar amplify_pred_late vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGPREDUP2 up_pred_bar hi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGPREDUN1 up_pred_bar amplify_pred_late up_pred_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGPREDUN2 up_pred_bar_stack1 hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGPREDUIN up_pred up_pred_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGPREDUIP up_pred up_pred_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGPREDDP1 down_pred_bar amplify_pred_late vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGPREDDP2 down_pred_bar lob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGPREDDN1 down_pred_bar amplify_pred_late down_pred_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGPREDDN2 down_pred_bar_stack1 lob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGPREDDIN down_pred down_pred_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGPREDDIP down_pred down_pred_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGPREDZP1 zero_pred_bar amplify_pred_late vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives one short switch
XGPREDZP2 zero_pred_bar hib vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGPREDZP3 zero_pred_bar lo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGPREDZN1 zero_pred_bar amplify_pred_late zero_pred_bar_stack1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGPREDZN2 zero_pred_bar_stack1 hib zero_pred_bar_stack2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGPREDZN3 zero_pred_bar_stack2 lo vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGPREDZIN zero_pred zero_pred_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one short switch
XGPREDZIP zero_pred zero_pred_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XGAUP1 up_a_bar amplify_a_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGAUP2 up_a_bar hi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGAUN1 up_a_bar amplify_a_buf up_a_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGAUN2 up_a_bar_stack1 hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGAUIN up_a up_a_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGAUIP up_a up_a_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGADP1 down_a_bar amplify_a_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGADP2 down_a_bar lob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGADN1 down_a_bar amplify_a_buf down_a_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGADN2 down_a_bar_stack1 lob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGADIN down_a down_a_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGADIP down_a down_a_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGAZP1 zero_a_bar amplify_a_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives one short switch
XGAZP2 zero_a_bar hib vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGAZP3 zero_a_bar lo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGAZN1 zero_a_bar amplify_a_buf zero_a_bar_stack1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGAZN2 zero_a_bar_stack1 hib zero_a_bar_stack2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGAZN3 zero_a_bar_stack2 lo vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGAZIN zero_a zero_a_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one short switch
XGAZIP zero_a zero_a_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XGBUP1 up_b_bar amplify_b_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGBUP2 up_b_bar hi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGBUN1 up_b_bar amplify_b_buf up_b_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGBUN2 up_b_bar_stack1 hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGBUIN up_b up_b_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGBUIP up_b up_b_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGBDP1 down_b_bar amplify_b_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGBDP2 down_b_bar lob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGBDN1 down_b_bar amplify_b_buf down_b_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGBDN2 down_b_bar_stack1 lob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGBDIN down_b down_b_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGBDIP down_b down_b_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGBZP1 zero_b_bar amplify_b_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives one short switch
XGBZP2 zero_b_bar hib vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGBZP3 zero_b_bar lo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGBZN1 zero_b_bar amplify_b_buf zero_b_bar_stack1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGBZN2 zero_b_bar_stack1 hib zero_b_bar_stack2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGBZN3 zero_b_bar_stack2 lo vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGBZIN zero_b zero_b_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one short switch
XGBZIP zero_b zero_b_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges

* MASTER SWITCHES
XSMPN vinp mgate vsp vss sg13_lv_nmos w=24u l=0.13u ng=4 $ 1 kOhm at 0.6 V at ss_cold into about 0.7 pF
XSMPP vinp mgate_b vsp vdda sg13_lv_pmos w=48u l=0.13u ng=8 $ twice the NMOS for the 0.8 V end
XSMNN vinn mgate vsn vss sg13_lv_nmos w=24u l=0.13u ng=4 $ same as the p half
XSMNP vinn mgate_b vsn vdda sg13_lv_pmos w=48u l=0.13u ng=8 $ same as the p half

* PREDICTIVE SET
XCPREDFP top_pred_p botf_pred_p cap_cmim w=10u l=10u $ 150 fF feedback capacitor
XCPREDSP top_pred_p bots_pred_p cap_cmim w=10u l=10u $ 150 fF, equal to Cf for a gain of two
XCPREDFN top_pred_n botf_pred_n cap_cmim w=10u l=10u $ same as the p half
XCPREDSN top_pred_n bots_pred_n cap_cmim w=10u l=10u $ same as the p half
XSPREDIFPN vsp sample_pred_buf botf_pred_p vss sg13_lv_nmos w=6u l=0.13u ng=1 $ 150 fF settles in 0.6 ns in the weak zone at ss_cold
XSPREDIFPP vsp sample_pred_bar botf_pred_p vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ twice the NMOS for the 0.8 V end
XSPREDISPN vsp sample_pred_buf bots_pred_p vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the Cf input switch
XSPREDISPP vsp sample_pred_bar bots_pred_p vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the Cf input switch
XSPREDTPN top_pred_p early_pred_buf vx vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 2.4 kOhm at vx at ss_cold, so Cs and Cf track within 1 ns; its charge is common mode
XSPREDTPP top_pred_p early_pred_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4 $ twice the NMOS, because vx sits mid-rail where either half alone is weak
XSPREDFPN botf_pred_p amplify_pred_late voutp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ inside the loop, 0.5 kOhm against 150 fF
XSPREDFPP botf_pred_p amplify_pred_late_bar voutp vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for the 0.83 V end
XSPREDGPN top_pred_p amplify_pred_buf gate_p vss sg13_lv_nmos w=2u l=0.13u ng=1 $ in series with the summing node, small for low charge
XSPREDGPP top_pred_p amplify_pred_bar gate_p vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS
XSPREDIFNN vsn sample_pred_buf botf_pred_n vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the p half
XSPREDIFNP vsn sample_pred_bar botf_pred_n vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the p half
XSPREDISNN vsn sample_pred_buf bots_pred_n vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the p half
XSPREDISNP vsn sample_pred_bar bots_pred_n vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the p half
XSPREDTNN top_pred_n early_pred_buf vx vss sg13_lv_nmos w=8u l=0.13u ng=2 $ same as the p half
XSPREDTNP top_pred_n early_pred_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4 $ same as the p half
XSPREDFNN botf_pred_n amplify_pred_late voutn vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the p half
XSPREDFNP botf_pred_n amplify_pred_late_bar voutn vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the p half
XSPREDGNN top_pred_n amplify_pred_buf gate_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSPREDGNP top_pred_n amplify_pred_bar gate_n vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the p half
XSPREDRPP bots_pred_p up_pred_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ 0.8 V leaves 0.8 V of gate drive
XSPREDRNP bots_pred_p down_pred vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.3 V leaves 0.9 V of gate drive
XSPREDRPN bots_pred_n down_pred_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ same as the p half
XSPREDRNN bots_pred_n up_pred vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSPREDZN bots_pred_p zero_pred bots_pred_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ shorts the bottom plates near the common mode
XSPREDZP bots_pred_p zero_pred_bar bots_pred_n vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS

* MAIN SET A
XCAFP top_a_p botf_a_p cap_cmim w=10u l=10u $ same as the predictive set
XCASP top_a_p bots_a_p cap_cmim w=10u l=10u $ same as the predictive set
XCAFN top_a_n botf_a_n cap_cmim w=10u l=10u $ same as the p half
XCASN top_a_n bots_a_n cap_cmim w=10u l=10u $ same as the p half
XSAIFPN vsp sample_a_buf botf_a_p vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the predictive set
XSAIFPP vsp sample_a_bar botf_a_p vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the predictive set
XSAISPN vsp sample_a_buf bots_a_p vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the predictive set
XSAISPP vsp sample_a_bar bots_a_p vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the predictive set
XSATPN top_a_p early_a_buf vx vss sg13_lv_nmos w=8u l=0.13u ng=2 $ same as the predictive set
XSATPP top_a_p early_a_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4 $ same as the predictive set
XSAFPN botf_a_p amplify_a_buf voutp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the predictive set
XSAFPP botf_a_p amplify_a_bar voutp vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the predictive set
XSAGPN top_a_p amplify_a_buf c1_p vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the predictive set
XSAGPP top_a_p amplify_a_bar c1_p vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the predictive set
XSAIFNN vsn sample_a_buf botf_a_n vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the p half
XSAIFNP vsn sample_a_bar botf_a_n vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the p half
XSAISNN vsn sample_a_buf bots_a_n vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the p half
XSAISNP vsn sample_a_bar bots_a_n vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the p half
XSATNN top_a_n early_a_buf vx vss sg13_lv_nmos w=8u l=0.13u ng=2 $ same as the p half
XSATNP top_a_n early_a_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4 $ same as the p half
XSAFNN botf_a_n amplify_a_buf voutn vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the p half
XSAFNP botf_a_n amplify_a_bar voutn vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the p half
XSAGNN top_a_n amplify_a_buf c1_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSAGNP top_a_n amplify_a_bar c1_n vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the p half
XSARPP bots_a_p up_a_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ same as the predictive set
XSARNP bots_a_p down_a vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the predictive set
XSARPN bots_a_n down_a_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ same as the p half
XSARNN bots_a_n up_a vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSAZN bots_a_p zero_a bots_a_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the predictive set
XSAZP bots_a_p zero_a_bar bots_a_n vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the predictive set

* MAIN SET B
XCBFP top_b_p botf_b_p cap_cmim w=10u l=10u $ same as the predictive set
XCBSP top_b_p bots_b_p cap_cmim w=10u l=10u $ same as the predictive set
XCBFN top_b_n botf_b_n cap_cmim w=10u l=10u $ same as the p half
XCBSN top_b_n bots_b_n cap_cmim w=10u l=10u $ same as the p half
XSBIFPN vsp sample_b_buf botf_b_p vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the predictive set
XSBIFPP vsp sample_b_bar botf_b_p vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the predictive set
XSBISPN vsp sample_b_buf bots_b_p vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the predictive set
XSBISPP vsp sample_b_bar bots_b_p vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the predictive set
XSBTPN top_b_p early_b_buf vx vss sg13_lv_nmos w=8u l=0.13u ng=2 $ same as the predictive set
XSBTPP top_b_p early_b_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4 $ same as the predictive set
XSBFPN botf_b_p amplify_b_buf voutp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the predictive set
XSBFPP botf_b_p amplify_b_bar voutp vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the predictive set
XSBGPN top_b_p amplify_b_buf c1_p vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the predictive set
XSBGPP top_b_p amplify_b_bar c1_p vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the predictive set
XSBIFNN vsn sample_b_buf botf_b_n vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the p half
XSBIFNP vsn sample_b_bar botf_b_n vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the p half
XSBISNN vsn sample_b_buf bots_b_n vss sg13_lv_nmos w=6u l=0.13u ng=1 $ same as the p half
XSBISNP vsn sample_b_bar bots_b_n vdda sg13_lv_pmos w=12u l=0.13u ng=2 $ same as the p half
XSBTNN top_b_n early_b_buf vx vss sg13_lv_nmos w=8u l=0.13u ng=2 $ same as the p half
XSBTNP top_b_n early_b_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4 $ same as the p half
XSBFNN botf_b_n amplify_b_buf voutn vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the p half
XSBFNP botf_b_n amplify_b_bar voutn vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the p half
XSBGNN top_b_n amplify_b_buf c1_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSBGNP top_b_n amplify_b_bar c1_n vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the p half
XSBRPP bots_b_p up_b_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ same as the predictive set
XSBRNP bots_b_p down_b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the predictive set
XSBRPN bots_b_n down_b_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ same as the p half
XSBRNN bots_b_n up_b vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSBZN bots_b_p zero_b bots_b_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the predictive set
XSBZP bots_b_p zero_b_bar bots_b_n vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the predictive set

* CDS CAPACITORS
XC1P gate_p c1_p cap_cmim w=10u l=10u $ 150 fF, stores the amplifier input error of the predictive phase
XC1N gate_n c1_n cap_cmim w=10u l=10u $ same as the p half
XSC1PN c1_p amplify_pred_buf vx vss sg13_lv_nmos w=2u l=0.13u ng=1 $ holds C1 at vx, small for low charge
XSC1PP c1_p amplify_pred_bar vx vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS
XSC1NN c1_n amplify_pred_buf vx vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSC1NP c1_n amplify_pred_bar vx vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ same as the p half

* WIRE LOADS
XCW1 gate_p vss cparasitic c=5f
XCW2 gate_n vss cparasitic c=5f
XCW3 c1_p vss cparasitic c=3f
XCW4 c1_n vss cparasitic c=3f
XCW5 top_pred_p vss cparasitic c=3f
XCW6 top_pred_n vss cparasitic c=3f
XCW7 top_a_p vss cparasitic c=3f
XCW8 top_a_n vss cparasitic c=3f
XCW9 top_b_p vss cparasitic c=3f
XCW10 top_b_n vss cparasitic c=3f
XCW11 voutp vss cparasitic c=10f
XCW12 voutn vss cparasitic c=10f
XCW13 vsp vss cparasitic c=15f
XCW14 vsn vss cparasitic c=15f
XCW15 mgate vss cparasitic c=10f
XCW16 mgate_b vss cparasitic c=10f
XCW17 master_buf vss cparasitic c=5f
XCW18 amplify_pred_late vss cparasitic c=5f
XCW19 amplify_pred_late_bar vss cparasitic c=5f
XCW20 sample_pred_buf vss cparasitic c=8f
XCW21 sample_pred_bar vss cparasitic c=8f
XCW22 early_pred_buf vss cparasitic c=8f
XCW23 early_pred_bar vss cparasitic c=8f
XCW24 amplify_pred_buf vss cparasitic c=8f
XCW25 amplify_pred_bar vss cparasitic c=8f
XCW26 sample_a_buf vss cparasitic c=8f
XCW27 sample_a_bar vss cparasitic c=8f
XCW28 early_a_buf vss cparasitic c=8f
XCW29 early_a_bar vss cparasitic c=8f
XCW30 amplify_a_buf vss cparasitic c=8f
XCW31 amplify_a_bar vss cparasitic c=8f
XCW32 sample_b_buf vss cparasitic c=8f
XCW33 sample_b_bar vss cparasitic c=8f
XCW34 early_b_buf vss cparasitic c=8f
XCW35 early_b_bar vss cparasitic c=8f
XCW36 amplify_b_buf vss cparasitic c=8f
XCW37 amplify_b_bar vss cparasitic c=8f
.ends
