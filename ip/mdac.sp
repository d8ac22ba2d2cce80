.subckt mdac vinp vinn voutp voutn hi hib lo lob sample early amplify vrefp vrefn vx vbp vbpc vbnc vdda vddd vss

* AMPLIFIERS
* The top plates are the amplifier inputs, so in the sampling phase the outputs run open loop
* and start the amplify phase near a rail. That start is the same every cycle.
XAP top_p voutp vbp vbpc vbnc vdda vss amp
XAN top_n voutn vbp vbpc vbnc vdda vss amp

* PHASE BUFFERS
* The input switches stay closed until the top-plate switches have opened.
XB1AN early_bar early vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ drives two 12u top-plate PMOS gates and the next inverter
XB1AP early_bar early vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 $ twice the NMOS for equal edges
XB1BN early_buf early_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ drives two 6u top-plate NMOS gates
XB1BP early_buf early_bar vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 $ twice the NMOS for equal edges
XB2AN1 sample_bar sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB2AN2 sample_bar early_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ parallel pull-down
XB2AP1 sample_bar_stack sample vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB2AP2 sample_bar early_buf sample_bar_stack vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ series pull-up, four times the NMOS
XB2BN sample_buf sample_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives four input switches in about 100 ps
XB2BP sample_buf sample_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XB3AN amplify_bar amplify vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ small load on the phase line
XB3AP amplify_bar amplify vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges
XB3BN amplify_buf amplify_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives the loop switches and the gating
XB3BP amplify_buf amplify_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges

* DAC GATING
XGUP1 up_bar amplify_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGUP2 up_bar hi vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGUN1 up_bar amplify_buf up_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGUN2 up_bar_stack1 hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGUIN up up_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGUIP up up_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGDP1 down_bar amplify_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two reference switches
XGDP2 down_bar lob vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGDN1 down_bar amplify_buf down_bar_stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGDN2 down_bar_stack1 lob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ stack of 2, widened to match
XGDIN down down_bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives two reference switches
XGDIP down down_bar vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 $ twice the NMOS for equal edges
XGZP1 zero_bar amplify_buf vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives one short switch
XGZP2 zero_bar hib vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGZP3 zero_bar lo vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 $ one per input
XGZN1 zero_bar amplify_buf zero_bar_stack1 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGZN2 zero_bar_stack1 hib zero_bar_stack2 vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGZN3 zero_bar_stack2 lo vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ stack of 3, widened to match
XGZIN zero zero_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives one short switch
XGZIP zero zero_bar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ twice the NMOS for equal edges

* CAPACITORS
XCFP top_p botf_p cap_cmim w=8.1u l=8.1u $ 100 fF feedback capacitor
XCSP top_p bots_p cap_cmim w=8.1u l=8.1u $ 100 fF, equal to Cf for a gain of two
XCFN top_n botf_n cap_cmim w=8.1u l=8.1u $ same as the p half
XCSN top_n bots_n cap_cmim w=8.1u l=8.1u $ same as the p half

* SWITCHES
XSIFPN vinp sample_buf botf_p vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 100 fF tracks the previous stage within 0.5 ns
XSIFPP vinp sample_bar botf_p vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for the 0.8 V end
XSISPN vinp sample_buf bots_p vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the Cf input switch
XSISPP vinp sample_bar bots_p vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the Cf input switch
XSTPN top_p early_buf vx vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 3.6 kOhm at vx at ss_cold, so Cs and Cf track within 1 ns; its charge is common mode
XSTPP top_p early_bar vx vdda sg13_lv_pmos w=12u l=0.13u ng=4 $ twice the NMOS, because vx sits mid-rail where either half alone is weak
XSFPN botf_p amplify_buf voutp vss sg13_lv_nmos w=4u l=0.13u ng=1 $ inside the loop, 0.5 kOhm against 100 fF
XSFPP botf_p amplify_bar voutp vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ twice the NMOS for the 0.83 V end
XSIFNN vinn sample_buf botf_n vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the p half
XSIFNP vinn sample_bar botf_n vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the p half
XSISNN vinn sample_buf bots_n vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the p half
XSISNP vinn sample_bar bots_n vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the p half
XSTNN top_n early_buf vx vss sg13_lv_nmos w=6u l=0.13u ng=2 $ same as the p half
XSTNP top_n early_bar vx vdda sg13_lv_pmos w=12u l=0.13u ng=4 $ same as the p half
XSFNN botf_n amplify_buf voutn vss sg13_lv_nmos w=4u l=0.13u ng=1 $ same as the p half
XSFNP botf_n amplify_bar voutn vdda sg13_lv_pmos w=8u l=0.13u ng=2 $ same as the p half
XSRPP bots_p up_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ 0.8 V leaves 0.8 V of gate drive
XSRNP bots_p down vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 0.3 V leaves 0.9 V of gate drive
XSRPN bots_n down_bar vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ same as the p half
XSRNN bots_n up vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ same as the p half
XSZN bots_p zero bots_n vss sg13_lv_nmos w=2u l=0.13u ng=1 $ shorts the bottom plates near the common mode
XSZP bots_p zero_bar bots_n vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ twice the NMOS

* WIRE LOADS
XCW1 top_p vss cparasitic c=5f
XCW2 top_n vss cparasitic c=5f
XCW3 voutp vss cparasitic c=10f
XCW4 voutn vss cparasitic c=10f
XCW5 sample_buf vss cparasitic c=5f
XCW6 sample_bar vss cparasitic c=5f
XCW7 early_buf vss cparasitic c=5f
XCW8 early_bar vss cparasitic c=5f
XCW9 amplify_buf vss cparasitic c=5f
XCW10 amplify_bar vss cparasitic c=5f
.ends
