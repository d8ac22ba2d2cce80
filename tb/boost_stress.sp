master switch booster: gate drive and device voltages over the input range

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* PHASE
* The master phase of the sine bench, 11.3 ns high in every 25 ns, through the driver pair that
* mdac_cds uses for mgate_b and mgate.
vmaster master 0 pulse(0 {vdd} 2n 100p 100p 11.3n 25n)
xdriveb_n mgate_b master 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xdriveb_p mgate_b master vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1
xdrive_n mgate mgate_b 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xdrive_p mgate mgate_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1
xwire_gate mgate 0 cparasitic c=105f
xwire_gate_b mgate_b 0 cparasitic c=125f

* INPUT
* A slow ramp from 0.25 V to 0.90 V through 50 ohm, past both ends of the 0.275 to 0.825 V
* that an input half spans with its common-mode range.
vsource source 0 pwl(0 0.25 1000n 0.9)
rsource source vin 50

* SWITCH
xboost mgate mgate_b vin gate vddd 0 master_boost
xwire_boost gate 0 cparasitic c=18f
xswitch_n vin gate held 0 sg13_lv_nmos w=24u l=0.13u ng=4
xswitch_p vin mgate_b held vdda sg13_lv_pmos w=48u l=0.13u ng=8
cheld held 0 1p

.control
set num_threads=1
tran 20p 1000n
let drive = v(gate) - v(vin)
let capacitor = v(xboost.top) - v(xboost.bottom)
let cascode = v(gate) - v(xboost.mid)
let pass = v(xboost.top) - v(xboost.x)
let well = v(xboost.top) - v(vddd)

* GATE DRIVE
* at the end of the on phases that start at 202 ns (input 0.39 V) and 877 ns (0.82 V)
meas tran drive_low_v find drive at=213n
meas tran drive_high_v find drive at=888n
meas tran input_low_v find v(vin) at=213n
meas tran input_high_v find v(vin) at=888n

* DEVICE VOLTAGES
* Over the input range up to 0.83 V (890 ns) and over the whole ramp.
meas tran capacitor_max_v max capacitor from=20n to=890n
meas tran cascode_max_v max cascode from=20n to=890n
meas tran pass_max_v max pass from=20n to=890n
meas tran well_max_v max well from=20n to=890n
meas tran gate_max_v max v(gate) from=20n to=890n
meas tran cascode_ramp_max_v max cascode from=20n to=1000n
meas tran bottom_min_v min v(xboost.bottom) from=20n to=1000n

* TURN-OFF
* From the master edge at 888.4 ns until the gate is 0.3 V above the input.
meas tran off_delay trig at=888.45n targ drive val=0.3 td=885n fall=1
let off_delay_ns = off_delay * 1e9
print off_delay_ns
meas tran kick_v pp v(vin) from=888n to=892n
.endc
.end
