model characterisation: amplifier transfer, gm, input capacitance and noise with the bias cell

.include HEADER
.include NETLIST

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
iref_source 0 iref 10u
riref iref 0 10meg
vpd pd 0 0
xbias iref pd vbp vbpc vbnc vx vdda 0 bias

* AMPLIFIER IN OPEN LOOP
vin in vx 0
xamp in out vbp vbpc vbnc vdda 0 amp
cload out 0 0.5p

* AMPLIFIER WITH ITS OUTPUT HELD
* The inductor closes the loop for DC only, so this copy sits at its trip point.
vdrive drive 0 dc 0 ac 1
cdrive drive in2 1
lfeedback out2 in2 1meg
xheld in2 out2 vbp vbpc vbnc vdda 0 amp
vsense out2 held 0
chold held 0 1

* AMPLIFIER FOR NOISE
* The same DC loop, with the output free above a few hertz and loaded by 0.5 pF.
vquiet quiet 0 dc 0 ac 1
cquiet quiet in3 1
lnoise out3 in3 1meg
xnoisy in3 out3 vbp vbpc vbnc vdda 0 amp
cnoise out3 0 0.5p

.control
set num_threads=1
op
let vbp_op = v(vbp)
let vbpc_op = v(vbpc)
let vbnc_op = v(vbnc)
let vx_op = v(vx)
print vbp_op vbpc_op vbnc_op vx_op

dc vin -30m 30m 0.2m
set wr_singlescale
set wr_vecnames
wrdata amp_dc.txt v(out)

ac dec 20 1meg 100meg
let transconductance = -i(vsense)
let conductance = abs(transconductance)
let capacitance = abs(imag(i(vdrive))) / (2 * pi * frequency)
meas ac gm find conductance at=1meg
meas ac cin find capacitance at=10meg

noise v(out3) vquiet dec 20 1meg 100meg
setplot noise1
* point 20 of the sweep is 10 MHz
let noise_frequency = frequency[20]
let input_density = inoise_spectrum[20]
print noise_frequency input_density
rusage totalcputime
.endc
.end
