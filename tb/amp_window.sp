amp_window: small-signal gain of the amplifier over its output window, with its current, gm, input capacitance and cascode pole

* SUPPLIES AND BIAS
* The amplifier under test has a supply of its own so that its current can be read alone.
vdda vdda 0 {vdd}
vamp vddamp 0 {vdd}
iref_source 0 iref 10u
riref iref 0 10meg
vpd pd 0 0
xbias iref pd vbp vbpc vbnc vx vdda 0 bias

* AMPLIFIER IN OPEN LOOP
* The input is swept around vx, the trip point set by the replica in the bias block,
* and the output carries 0.5 pF like a stage-1 output.
vin in vx 0
xamp in out vbp vbpc vbnc vddamp 0 amp
xload out 0 cap_cmim w=18u l=18u

* AMPLIFIER WITH ITS OUTPUT HELD
* The 1 MH inductor closes the loop for DC only, so this copy sits at its trip point, and the
* 1 F capacitor holds its output for AC. The output current over the input voltage is then gm,
* and the frequency where its phase lags by 45 deg is the cascode pole.
vdrive drive 0 dc 0 ac 1
cdrive drive in2 1
lfeedback out2 in2 1meg
xheld in2 out2 vbp vbpc vbnc vdda 0 amp
vsense out2 held 0
chold held 0 1

.control
set num_threads=1

* GAIN OVER THE WINDOW
* A window that the output does not reach gives 1e-3, so its row fails.
dc vin -25m 25m 10u
let gain = abs(deriv(v(out)))
let reached = (vecmin(v(out)) le 0.245) and (vecmax(v(out)) ge 0.855)
let inside = (v(out) ge 0.27) and (v(out) le 0.83)
let least = vecmin(inside * gain + (1 - inside) * 1e9) * reached + 1e-3 * (1 - reached)
let inside = (v(out) ge 0.245) and (v(out) le 0.805)
let least_low = vecmin(inside * gain + (1 - inside) * 1e9) * reached + 1e-3 * (1 - reached)
let inside = (v(out) ge 0.295) and (v(out) le 0.855)
let least_high = vecmin(inside * gain + (1 - inside) * 1e9) * reached + 1e-3 * (1 - reached)
meas dc mid_gain find gain when v(out)=0.55
meas dc supply find i(vamp) when v(out)=0.55
meas dc drain_low find v(xamp.ndrain) when v(out)=0.27
let least_gain_db = 20 * log10(least)
let mid_gain_db = 20 * log10(mid_gain)
let least_gain_cm525_db = 20 * log10(least_low)
let least_gain_cm575_db = 20 * log10(least_high)
let amp_current_ua = -1e6 * supply
let input_drain_mv = 1e3 * drain_low
print least_gain_db mid_gain_db least_gain_cm525_db least_gain_cm575_db amp_current_ua input_drain_mv

* GM, INPUT CAPACITANCE AND CASCODE POLE
ac dec 100 1meg 10g
let transconductance = -i(vsense)
let lag = 180 / pi * (cph(transconductance)[0] - cph(transconductance))
let conductance = abs(transconductance)
let capacitance = abs(imag(i(vdrive))) / (2 * pi * frequency)
meas ac gm find conductance at=1meg
meas ac cin find capacitance at=10meg
meas ac pole when lag=45
let gm_ms = 1e3 * gm
let input_cap_ff = 1e15 * cin
let cascode_pole_ghz = 1e-9 * pole
print gm_ms input_cap_ff cascode_pole_ghz
.endc
.end
