.subckt master_boost on on_b vin gate vddd vss
* The capacitor is charged to vddd while the switch is off and stacked on the input while it is
* on, so the gate sits a fixed drive above the channel over the whole input range.
XCB bottom top bottom vss sg13_lv_nmos w=20u l=2u ng=4 $ inversion capacitor, about 4 times the gate load with its wiring
XMT top gate vddd top sg13_lv_pmos w=2u l=0.13u ng=1 $ recharges the capacitor while off; well on the boosted plate
XMB0 bottom on_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ pulls the plates down ahead of the gate pull-down at turn-off
XMB1 vin gate bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stacks the capacitor on the input once the gate is up
XMB2 vin on bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the bottom plate at the start of turn-on, before XMB1 conducts
XMXP x on vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XMX1 x on bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
XMX2 x gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP top x gate top sg13_lv_pmos w=4u l=0.13u ng=1 $ passes the boosted plate to the gate in under 100 ps
XMG1 gate vddd mid vss sg13_lv_nmos w=4u l=0.13u ng=1 $ cascode, so the pull-down never sees the boosted gate
XMG0 mid on_b vss vss sg13_lv_nmos w=1u l=0.3u ng=1 $ slow, so the gate has come down with the plates before the cascode conducts
XMG2 mid on_b vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds mid at vddd while the gate is boosted, so the cascode sees no more than the input
.ends

.subckt mdac_set vsp vsn top_p top_n bots_p bots_n voutp voutn sum_p sum_n sample sample_bar
+ early early_bar amplify amplify_bar feedback feedback_bar hi hib lo lob vrefp vrefn vx vdda vddd vss

* CAPACITORS
* Every 150 fF capacitor is two units of the common-centroid array (151.4 fF together), drawn as
* separate instances so that each unit draws its own mismatch.
XCFP1 top_p botf_p cap_cmim w=7.05u l=7.05u
XCFP2 top_p botf_p cap_cmim w=7.05u l=7.05u
XCSP1 top_p bots_p cap_cmim w=7.05u l=7.05u
XCSP2 top_p bots_p cap_cmim w=7.05u l=7.05u
XCFN1 top_n botf_n cap_cmim w=7.05u l=7.05u
XCFN2 top_n botf_n cap_cmim w=7.05u l=7.05u
XCSN1 top_n bots_n cap_cmim w=7.05u l=7.05u
XCSN2 top_n bots_n cap_cmim w=7.05u l=7.05u

* INPUT SWITCHES
XSIFPN vsp sample botf_p vss sg13_lv_nmos w=12u l=0.13u ng=2 $ its resistance in the weak zone sets the level-dependent lag across Cs at ss_cold
XSIFPP vsp sample_bar botf_p vdda sg13_lv_pmos w=24u l=0.13u ng=4 $ twice the NMOS for the 0.8 V end
XSISPN vsp sample bots_p vss sg13_lv_nmos w=12u l=0.13u ng=2
XSISPP vsp sample_bar bots_p vdda sg13_lv_pmos w=24u l=0.13u ng=4
XSIFNN vsn sample botf_n vss sg13_lv_nmos w=12u l=0.13u ng=2
XSIFNP vsn sample_bar botf_n vdda sg13_lv_pmos w=24u l=0.13u ng=4
XSISNN vsn sample bots_n vss sg13_lv_nmos w=12u l=0.13u ng=2
XSISNP vsn sample_bar bots_n vdda sg13_lv_pmos w=24u l=0.13u ng=4

* TOP-PLATE SWITCHES
XSTPN top_p early vx vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 2.4 kOhm at vx at ss_cold, so Cs and Cf track within 1 ns; its charge is common mode
XSTPP top_p early_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4 $ twice the NMOS, because vx sits mid-rail where either half alone is weak
XSTNN top_n early vx vss sg13_lv_nmos w=8u l=0.13u ng=2
XSTNP top_n early_bar vx vdda sg13_lv_pmos w=16u l=0.13u ng=4

* LOOP SWITCHES
XSFPN botf_p feedback voutp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ inside the loop, 0.5 kOhm against 150 fF
XSFPP botf_p feedback_bar voutp vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for the 0.83 V end
XSGPN top_p amplify sum_p vss sg13_lv_nmos w=2u l=0.13u ng=1 $ in series with the summing node, small for low charge
XSGPP top_p amplify_bar sum_p vdda sg13_lv_pmos w=4u l=0.13u ng=2
XSFNN botf_n feedback voutn vss sg13_lv_nmos w=4u l=0.13u ng=1
XSFNP botf_n feedback_bar voutn vdda sg13_lv_pmos w=8u l=0.13u ng=2
XSGNN top_n amplify sum_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XSGNP top_n amplify_bar sum_n vdda sg13_lv_pmos w=4u l=0.13u ng=2

* REFERENCE SWITCHES
XSRPP bots_p up_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ 0.8 V leaves 0.8 V of gate drive
XSRNP bots_p down vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.3 V leaves 0.9 V of gate drive
XSRPN bots_n down_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1
XSRNN bots_n up vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
XSZN bots_p zero bots_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ shorts the bottom plates near the common mode
XSZP bots_p zero_bar bots_n vdda sg13_lv_pmos w=4u l=0.13u ng=2

* DAC GATING
* up is code +1, down is code -1 and zero is code 0, each gated by the set's feedback phase.
XGUP1 up_bar feedback vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGUP2 up_bar hi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGUN1 up_bar feedback up_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGUN2 up_bar_stack1 hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGUIN up up_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGUIP up up_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
XGDP1 down_bar feedback vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGDP2 down_bar lob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGDN1 down_bar feedback down_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XGDN2 down_bar_stack1 lob vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGDIN down down_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGDIP down down_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
XGZP1 zero_bar feedback vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGZP2 zero_bar hib vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGZP3 zero_bar lo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGZN1 zero_bar feedback zero_bar_stack1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGZN2 zero_bar_stack1 hib zero_bar_stack2 vss sg13_lv_nmos w=3u l=0.13u ng=1
XGZN3 zero_bar_stack2 lo vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XGZIN zero zero_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGZIP zero zero_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.subckt mdac_cds vinp vinn vsp vsn voutp voutn hi hib lo lob master boost sample_pred early_pred amplify_pred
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
XB2BN sample_pred_buf sample_pred_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives four input switches in about 100 ps
XB2BP sample_pred_buf sample_pred_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the NMOS for equal edges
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
XB5BN sample_a_buf sample_a_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives four input switches in about 100 ps
XB5BP sample_a_buf sample_a_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the NMOS for equal edges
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
XB8BN sample_b_buf sample_b_bar vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives four input switches in about 100 ps
XB8BP sample_b_buf sample_b_bar vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ twice the NMOS for equal edges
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

* MASTER SWITCHES
* Each half has a transmission gate and, in parallel, an NMOS whose gate is bootstrapped on the
* input while boost is high. The gate then sits a fixed drive above the channel, so the held
* nodes lag the input by the same 0.1 ns at every level at ss_cold, where the transmission gate
* alone lags three times as much near mid-scale as near the ends. Stage 2 samples settled
* residues and ties boost low, so its boosters never hang their capacitors on stage 1.
XSMPN vinp mgate vsp vss sg13_lv_nmos w=24u l=0.13u ng=4 $ 1 kOhm at 0.6 V at ss_cold into about 0.7 pF
XSMPP vinp mgate_b vsp vdda sg13_lv_pmos w=48u l=0.13u ng=8 $ twice the NMOS for the 0.8 V end
XSMNN vinn mgate vsn vss sg13_lv_nmos w=24u l=0.13u ng=4 $ same as the p half
XSMNP vinn mgate_b vsn vdda sg13_lv_pmos w=48u l=0.13u ng=8 $ same as the p half
XSMPB vinp mboost_p vsp vss sg13_lv_nmos w=24u l=0.13u ng=4 $ under 100 Ohm with its gate boosted
XSMNB vinn mboost_n vsn vss sg13_lv_nmos w=24u l=0.13u ng=4 $ same as the p half
XBM7P1 boost_on_b mgate vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the gates of both boosters
XBM7P2 boost_on_b boost vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XBM7N1 boost_on_b mgate boost_on_b_stack vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 2, widened to match
XBM7N2 boost_on_b_stack boost vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XBM8N boost_on boost_on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XBM8P boost_on boost_on_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XBOOSTP boost_on boost_on_b vinp mboost_p vddd vss master_boost
XBOOSTN boost_on boost_on_b vinn mboost_n vddd vss master_boost

* CAPACITOR SETS
* The predictive set sums straight into the amplifier input and the main sets through C1. The
* predictive set's feedback switch and DAC gating run on amplify_pred_late.
XPRED vsp vsn top_pred_p top_pred_n bots_pred_p bots_pred_n voutp voutn gate_p gate_n sample_pred_buf sample_pred_bar
+ early_pred_buf early_pred_bar amplify_pred_buf amplify_pred_bar amplify_pred_late amplify_pred_late_bar
+ hi hib lo lob vrefp vrefn vx vdda vddd vss mdac_set
XA vsp vsn top_a_p top_a_n bots_a_p bots_a_n voutp voutn c1_p c1_n sample_a_buf sample_a_bar
+ early_a_buf early_a_bar amplify_a_buf amplify_a_bar amplify_a_buf amplify_a_bar
+ hi hib lo lob vrefp vrefn vx vdda vddd vss mdac_set
XB vsp vsn top_b_p top_b_n bots_b_p bots_b_n voutp voutn c1_p c1_n sample_b_buf sample_b_bar
+ early_b_buf early_b_bar amplify_b_buf amplify_b_bar amplify_b_buf amplify_b_bar
+ hi hib lo lob vrefp vrefn vx vdda vddd vss mdac_set

* CDS CAPACITORS
XC1P1 gate_p c1_p cap_cmim w=7.05u l=7.05u $ two units, 151.4 fF, store the amplifier input error of the predictive phase
XC1P2 gate_p c1_p cap_cmim w=7.05u l=7.05u
XC1N1 gate_n c1_n cap_cmim w=7.05u l=7.05u
XC1N2 gate_n c1_n cap_cmim w=7.05u l=7.05u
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
XCW38 mboost_p vss cparasitic c=10f
XCW39 mboost_n vss cparasitic c=10f
.ends
