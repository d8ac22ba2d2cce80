amp_window: least small-signal gain of the amplifier over a 0.25 to 0.85 V output window

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
iref_source 0 iref 10u
riref iref 0 10meg
vpd pd 0 0
xbias iref pd vbp vbpc vbnc vx vdda 0 bias

* AMPLIFIER
* Open loop, driven straight at its input, loaded by a stage-2 sized capacitor.
vin in 0 0.5
xamp in out vbp vbpc vbnc vdda 0 amp
xload out 0 cap_cmim w=20u l=20u

.control
set num_threads=1
dc vin 0.25 0.75 0.1m
let gain = abs(deriv(v(out)))
let inside = (v(out) ge 0.25) and (v(out) le 0.85)
let masked = inside * gain + (1 - inside) * 1e9
let least = vecmin(masked)
meas dc mid_gain find gain when v(out)=0.55
let least_gain_db = 20 * log10(least)
let mid_gain_db = 20 * log10(mid_gain)
print least_gain_db mid_gain_db
.endc
.end
