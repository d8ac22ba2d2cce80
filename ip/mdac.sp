.subckt mdac_network vinp vinn voutp voutn sum_p sum_n hi hib lo lob donehi donelo sample early amplify vrefp vrefn vx vdda vddd vss

* PHASE BUFFERS
* The input switches stay closed until the top-plate switches have opened.
XB1AN early_bar early vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ drives the join PMOS gate and the next inverter
XB1AP early_bar early vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1
XB1BN early_buf early_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XB1BP early_buf early_bar vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1
XB1CN early_late_bar early_buf vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ drives the reset PMOS gates
XB1CP early_late_bar early_buf vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1
XB1DN early_late early_late_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ keeps the input switches closed until the reset PMOS is off
XB1DP early_late early_late_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XB2AN1 sample_bar sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB2AN2 sample_bar early_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB2AP1 sample_bar_stack sample vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB2AP2 sample_bar early_late sample_bar_stack vddd sg13_lv_pmos w=4u l=0.13u ng=1
XB2BN sample_buf sample_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives six input switches in about 100 ps
XB2BP sample_buf sample_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
XB3AN amplify_bar amplify vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB3AP amplify_bar amplify vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XB3BN amplify_buf amplify_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the loop switches and the gating
XB3BP amplify_buf amplify_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1

* DAC ENABLE
* The latches hold the previous decision until the StrongARMs resolve, so no bottom plate
* moves before both comparators are done. The bottoms of Cs float until then.
XGEP1 enable_bar amplify_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGEP2 enable_bar donehi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGEP3 enable_bar donelo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGEN1 enable_bar amplify_buf enable_stack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack of 3, widened to match
XGEN2 enable_stack1 donehi enable_stack2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XGEN3 enable_stack2 donelo vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XGEIN enable enable_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives eight gating inputs
XGEIP enable enable_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1

* DAC GATING
* Each Cs is split in halves a and b. Half a goes to vrefp at codes 0 and +1 (lo high), half b
* only at code +1 (hi high), and the n half takes the opposite reference. At code 0 the two
* halves of a Cs go to opposite references, so the mean of the bottoms is 0.55 V at every code.
XGUAP1 up_a_bar enable vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGUAP2 up_a_bar lo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGUAN1 up_a_bar enable up_a_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGUAN2 up_a_stack lo vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGUAIN up_a up_a_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGUAIP up_a up_a_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XGDAP1 down_a_bar enable vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGDAP2 down_a_bar lob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGDAN1 down_a_bar enable down_a_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
XGDAN2 down_a_stack lob vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGDAIN down_a down_a_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGDAIP down_a down_a_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XGUBP1 up_b_bar enable vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGUBP2 up_b_bar hi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGUBN1 up_b_bar enable up_b_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
XGUBN2 up_b_stack hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGUBIN up_b up_b_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGUBIP up_b up_b_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XGDBP1 down_b_bar enable vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGDBP2 down_b_bar hib vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XGDBN1 down_b_bar enable down_b_stack vss sg13_lv_nmos w=2u l=0.13u ng=1
XGDBN2 down_b_stack hib vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XGDBIN down_b down_b_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGDBIP down_b down_b_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1

* CAPACITORS
XCFAP sum_p botf_p cap_cmim w=5.7u l=5.7u $ two 50 fF units, matched to the two halves of Cs
XCFBP sum_p botf_p cap_cmim w=5.7u l=5.7u
XCSAP top_p botsa_p cap_cmim w=5.7u l=5.7u
XCSBP top_p botsb_p cap_cmim w=5.7u l=5.7u
XCFAN sum_n botf_n cap_cmim w=5.7u l=5.7u
XCFBN sum_n botf_n cap_cmim w=5.7u l=5.7u
XCSAN top_n botsa_n cap_cmim w=5.7u l=5.7u
XCSBN top_n botsb_n cap_cmim w=5.7u l=5.7u

* SAMPLING SWITCHES
XSIFPN vinp sample_buf botf_p vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 100 fF tracks the previous stage within 0.5 ns
XSIFPP vinp sample_bar botf_p vdda sg13_lv_pmos w=8u l=0.13u ng=2
XSIAPN vinp sample_buf botsa_p vss sg13_lv_nmos w=2u l=0.13u ng=1 $ half of Cf's switch for half the capacitor
XSIAPP vinp sample_bar botsa_p vdda sg13_lv_pmos w=4u l=0.13u ng=1
XSIBPN vinp sample_buf botsb_p vss sg13_lv_nmos w=2u l=0.13u ng=1
XSIBPP vinp sample_bar botsb_p vdda sg13_lv_pmos w=4u l=0.13u ng=1
XSIFNN vinn sample_buf botf_n vss sg13_lv_nmos w=4u l=0.13u ng=1
XSIFNP vinn sample_bar botf_n vdda sg13_lv_pmos w=8u l=0.13u ng=2
XSIANN vinn sample_buf botsa_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XSIANP vinn sample_bar botsa_n vdda sg13_lv_pmos w=4u l=0.13u ng=1
XSIBNN vinn sample_buf botsb_n vss sg13_lv_nmos w=2u l=0.13u ng=1
XSIBNP vinn sample_bar botsb_n vdda sg13_lv_pmos w=4u l=0.13u ng=1

* TOP-PLATE SWITCHES
* Both open on the early phase. The Cs tops of the two halves are joined rather than reset,
* so Cs samples only the differential input and the common mode keeps a gain of one. The
* reset PMOS opens one inverter after the NMOS and drains the NMOS channel charge to vx.
* The PMOS conducts at every corner, so only its own holes stay, and they offset the share
* that the T switch takes from the summing network.
XSRPN sum_p early_buf vx vss sg13_lv_nmos w=6u l=0.13u ng=2 $ vx sits mid-rail, where either half alone is weak
XSRPP sum_p early_late_bar vx vdda sg13_lv_pmos w=12u l=0.13u ng=4
XSRNN sum_n early_buf vx vss sg13_lv_nmos w=6u l=0.13u ng=2
XSRNP sum_n early_late_bar vx vdda sg13_lv_pmos w=12u l=0.13u ng=4
XSJN top_p early_buf top_n vss sg13_lv_nmos w=4u l=0.13u ng=1 $ carries only the differential charge
XSJP top_p early_bar top_n vdda sg13_lv_pmos w=8u l=0.13u ng=2

* LOOP SWITCHES
XSTPN top_p amplify_buf sum_p vss sg13_lv_nmos w=6u l=0.13u ng=2 $ inside the loop, near vx
XSTPP top_p amplify_bar sum_p vdda sg13_lv_pmos w=12u l=0.13u ng=4
XSTNN top_n amplify_buf sum_n vss sg13_lv_nmos w=6u l=0.13u ng=2
XSTNP top_n amplify_bar sum_n vdda sg13_lv_pmos w=12u l=0.13u ng=4
XSFPN botf_p amplify_buf voutp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ inside the loop, 0.5 kOhm against 100 fF
XSFPP botf_p amplify_bar voutp vdda sg13_lv_pmos w=8u l=0.13u ng=2
XSFNN botf_n amplify_buf voutn vss sg13_lv_nmos w=4u l=0.13u ng=1
XSFNP botf_n amplify_bar voutn vdda sg13_lv_pmos w=8u l=0.13u ng=2

* REFERENCE SWITCHES
XSAPP botsa_p up_a_bar vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ 0.8 V leaves 0.8 V of gate drive
XSAPN botsa_p down_a vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 0.3 V leaves 0.9 V of gate drive
XSBPP botsb_p up_b_bar vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1
XSBPN botsb_p down_b vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
XSANP botsa_n down_a_bar vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1
XSANN botsa_n up_a vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1
XSBNP botsb_n down_b_bar vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1
XSBNN botsb_n up_b vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS
XCW1 sum_p vss cparasitic c=5f
XCW2 sum_n vss cparasitic c=5f
XCW3 top_p vss cparasitic c=3f
XCW4 top_n vss cparasitic c=3f
XCW5 voutp vss cparasitic c=10f
XCW6 voutn vss cparasitic c=10f
XCW7 sample_buf vss cparasitic c=5f
XCW8 sample_bar vss cparasitic c=5f
XCW9 early_buf vss cparasitic c=5f
XCW10 early_bar vss cparasitic c=5f
XCW11 amplify_buf vss cparasitic c=5f
XCW12 amplify_bar vss cparasitic c=5f
XCW13 early_late_bar vss cparasitic c=5f
.ends

.subckt mdac vinp vinn voutp voutn hi hib lo lob donehi donelo sample early amplify vrefp vrefn vx vbp vbpc vbnc vdda vddd vss
XNETWORK vinp vinn voutp voutn sum_p sum_n hi hib lo lob donehi donelo sample early amplify vrefp vrefn vx vdda vddd vss mdac_network
XAP sum_p voutp vbp vbpc vbnc vdda vss amp
XAN sum_n voutn vbp vbpc vbnc vdda vss amp
.ends
