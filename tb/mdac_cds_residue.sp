mdac_cds_residue: stage-1 main residue at three DC inputs, one in each decision region

.param vbp_bias=0.7425 vbpc_bias=0.5492 vbnc_bias=0.4636 vx_bias=0.4976

* SUPPLIES, REFERENCES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 0.80
vrefn vrefn 0 0.30
vbp vbp 0 {vbp_bias}
vbpc vbpc 0 {vbpc_bias}
vbnc vbnc 0 {vbnc_bias}
vx vx 0 {vx_bias}

* PHASES
* Ideal phases on the pattern of clockgen at 40 MHz: master (p1e) falls 0.5 ns before phase 1,
* and the phases are 0.5 ns apart. Set A samples in even cycles and set B in odd ones.
vp1 p1 0 pulse(0 {vdd} 0.3n 100p 100p 11.8n 25n)
vp1e p1e 0 pulse(0 {vdd} 0.3n 100p 100p 11.3n 25n)
vp2 p2 0 pulse(0 {vdd} 12.7n 100p 100p 11.6n 25n)
vp1a p1a 0 pulse(0 {vdd} 0.3n 100p 100p 11.8n 50n)
vp1b p1b 0 pulse(0 {vdd} 25.3n 100p 100p 11.8n 50n)

* INPUT AND DECISIONS
* Samples 0 to 3 at -0.37 V (code -1), 4 to 6 at +0.10 V (code 0), 7 to 9 at +0.37 V (code +1),
* differential around 0.55 V. The input moves in the phase 2 before the first sample of a region,
* and the code one cycle later, once the main residue of the region before has been amplified.
vdiff diff 0 pwl(0 -0.37 89n -0.37 89.1n 0.10 164n 0.10 164.1n 0.37)
vcommon common 0 0.55
epsource vinp_source common diff 0 0.5
ensource vinn_source common diff 0 -0.5
rinp vinp_source vinp 50
rinn vinn_source vinn 50
vhi hi 0 pwl(0 0 187.4n 0 187.5n {vdd})
vhib hib 0 pwl(0 {vdd} 187.4n {vdd} 187.5n 0)
vlo lo 0 pwl(0 0 112.4n 0 112.5n {vdd})
vlob lob 0 pwl(0 {vdd} 112.4n {vdd} 112.5n 0)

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
tran 50p 263n uic

* MAIN RESIDUES
* The main residue of sample k is read 0.2 ns before phase 1 of cycle k+1 ends.
let residue = v(voutp) - v(voutn)
meas tran r2 find residue at=86.9n
meas tran r3 find residue at=111.9n
meas tran r4 find residue at=136.9n
meas tran r5 find residue at=161.9n
meas tran r6 find residue at=186.9n
meas tran r7 find residue at=211.9n
meas tran r8 find residue at=236.9n
meas tran r9 find residue at=261.9n

* ERRORS FROM 2 VIN - 0.5 V x CODE
let minus = vector(2)
let minus[0] = abs(r2 + 0.24) * 1000
let minus[1] = abs(r3 + 0.24) * 1000
let zero = vector(3)
let zero[0] = abs(r4 - 0.20) * 1000
let zero[1] = abs(r5 - 0.20) * 1000
let zero[2] = abs(r6 - 0.20) * 1000
let plus = vector(3)
let plus[0] = abs(r7 - 0.24) * 1000
let plus[1] = abs(r8 - 0.24) * 1000
let plus[2] = abs(r9 - 0.24) * 1000
let error_minus = vecmax(minus)
let error_zero = vecmax(zero)
let error_plus = vecmax(plus)
let regions = vector(3)
let regions[0] = error_minus
let regions[1] = error_zero
let regions[2] = error_plus
let error_worst = vecmax(regions)
echo "residue_error_minus_mv = $&error_minus"
echo "residue_error_zero_mv = $&error_zero"
echo "residue_error_plus_mv = $&error_plus"
echo "residue_error_mv = $&error_worst"
rusage totalcputime
.endc
.end
