* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

.include references.sp

* BIAS CURRENT
* 10 uA into the pin from a source with 10 Mohm and 1 pF of its own.
iref_source 0 iref 10u
riref iref 0 10meg
ciref iref 0 1p

* CLOCK AND POWER-DOWN
vclk_source clk_source 0 pulse(0 {vdd} {tperiod/2} 100p 100p {tperiod/2-100p} {tperiod})
rclk clk_source clk 50
rpd pd_source pd 50

* INPUT
rinp vinp_source vinp 50
rinn vinn_source vinn 50

* SIMULATOR
* With pd high the amplifier inputs, the top plates and C1 reach vx only through
* off switches, and at ss_cold that leakage is too small for the operating point
* to converge. A 10 GOhm shunt on every node defines them. It moves a 150 fF plate
* at 0.5 V by under 10 uV in a cycle.
.option rshunt=1e10

* CONVERTER
xadc vinp vinn vrefp vrefn iref clk pd hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 flo fmid fhi vdda vddd 0 foupipe
.include ../ip/foupipe.sp

* LOGIC INPUT PINS
* Each decision drives one standard-cell input and its wire, and pd gets the
* same load.
xpin1h hi1 0 cparasitic c=4f
xpin1l lo1 0 cparasitic c=4f
xpin2h hi2 0 cparasitic c=4f
xpin2l lo2 0 cparasitic c=4f
xpin3h hi3 0 cparasitic c=4f
xpin3l lo3 0 cparasitic c=4f
xpin4h hi4 0 cparasitic c=4f
xpin4l lo4 0 cparasitic c=4f
xpin5h hi5 0 cparasitic c=4f
xpin5l lo5 0 cparasitic c=4f
xpin6h hi6 0 cparasitic c=4f
xpin6l lo6 0 cparasitic c=4f
xpinfh fhi 0 cparasitic c=4f
xpinfm fmid 0 cparasitic c=4f
xpinfl flo 0 cparasitic c=4f
xpinpd pd 0 cparasitic c=4f

* ALIGNMENT LOGIC
* The RTL runs in Icarus through d_cosim. The first node of each vector is its
* most significant bit.
abridge_in [clk pd hi6 hi5 hi4 hi3 hi2 hi1 lo6 lo5 lo4 lo3 lo2 lo1 fhi fmid flo]
+ [dclk dpd dhi6 dhi5 dhi4 dhi3 dhi2 dhi1 dlo6 dlo5 dlo4 dlo3 dlo2 dlo1 dfhi dfmid dflo] logic_in
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
alogic [dclk dpd dhi6 dhi5 dhi4 dhi3 dhi2 dhi1 dlo6 dlo5 dlo4 dlo3 dlo2 dlo1 dfhi dfmid dflo]
+ [dvalid dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] alignment
.model alignment d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/foupipe_cosim.vvp"]
abridge_out [dvalid dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [valid code7 code6 code5 code4 code3 code2 code1 code0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
