model characterisation: stage-1 main residue of both main sets at three DC inputs

.include HEADER
.include NETLIST
.include BIAS

* SUPPLIES, REFERENCES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 0.80
vrefn vrefn 0 0.30
vbp vbp 0 {vbp_bias}
vbpc vbpc 0 {vbpc_bias}
vbnc vbnc 0 {vbnc_bias}
vx vx 0 {vx_bias}
vhalf half 0 {vdd/2}

* PHASES
* Ideal phases on the pattern of clockgen at 40 MHz: master (p1e) falls 0.5 ns before phase 1,
* and the phases are 0.5 ns apart. Set A samples in even cycles and set B in odd ones.
vp1 p1 0 pulse(0 {vdd} 0.3n 100p 100p 11.8n 25n)
vp1e p1e 0 pulse(0 {vdd} 0.3n 100p 100p 11.3n 25n)
vp2 p2 0 pulse(0 {vdd} 12.7n 100p 100p 11.6n 25n)
vp1a p1a 0 pulse(0 {vdd} 0.3n 100p 100p 11.8n 50n)
vp1b p1b 0 pulse(0 {vdd} 25.3n 100p 100p 11.8n 50n)

* INPUT AND DECISIONS
* Samples 0 to 4 at -0.37 V (code -1), 5 to 9 at +0.10 V (code 0), 10 to 14 at +0.37 V (code +1),
* differential around 0.55 V, so that each set meets every region after a code of its own
* that differs and again after the same code. The input moves in the phase 2 before the first
* sample of a region, and the code once that sample is taken, after the main residue of the
* sample before has been amplified.
vdiff diff 0 pwl(0 -0.37 114n -0.37 114.1n 0.10 239n 0.10 239.1n 0.37)
vcommon common 0 0.55
epsource vinp_source common diff 0 0.5
ensource vinn_source common diff 0 -0.5
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vhi hi 0 pwl(0 0 262.4n 0 262.5n {vdd})
vhib hib 0 pwl(0 {vdd} 262.4n {vdd} 262.5n 0)
vlo lo 0 pwl(0 0 137.4n 0 137.5n {vdd})
vlob lob 0 pwl(0 {vdd} 137.4n {vdd} 137.5n 0)

* STAGE 1
xdut vinp vinn vsp vsn voutp voutn hi hib lo lob p1e vddd p1 p1 p2 p1a p1a p1b p1b p1b p1a
+ vrefp vrefn vx vbp vbpc vbnc vdda vddd 0 mdac_cds
* comparator inputs on the sampled nodes, stage 2 and its comparators on the outputs
cvsp vsp 0 30f
cvsn vsn 0 30f
cloadp voutp 0 450f
cloadn voutn 0 450f

.control
set num_threads=1
* Start from zero, because the floating plates of the idle sets leave the operating point
* without a solution.
tran 50p 388n uic

* MAIN RESIDUES
* The main residue of sample k is read 0.2 ns before phase 1 of cycle k+1 ends. Set A
* takes the even samples and set B the odd ones.
let residue = v(voutp) - v(voutn)
meas tran residue2 find residue at=86.9n
meas tran residue3 find residue at=111.9n
meas tran residue4 find residue at=136.9n
meas tran residue5 find residue at=161.9n
meas tran residue6 find residue at=186.9n
meas tran residue7 find residue at=211.9n
meas tran residue8 find residue at=236.9n
meas tran residue9 find residue at=261.9n
meas tran residue10 find residue at=286.9n
meas tran residue11 find residue at=311.9n
meas tran residue12 find residue at=336.9n
meas tran residue13 find residue at=361.9n
meas tran residue14 find residue at=386.9n

* SAMPLING INSTANTS
* Top-plate gate of each set against the master phase, samples 2 and 3.
meas tran master_a when v(p1e)=v(half) fall=1 td=55n
meas tran gate_a when v(xdut.early_a_buf)=v(half) fall=1 td=55n
meas tran master_b when v(p1e)=v(half) fall=1 td=80n
meas tran gate_b when v(xdut.early_b_buf)=v(half) fall=1 td=80n
let delay_a_ns = (gate_a - master_a) * 1e9
let delay_b_ns = (gate_b - master_b) * 1e9
print delay_a_ns delay_b_ns
rusage totalcputime
.endc
.end
