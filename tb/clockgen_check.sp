clockgen check: phases, non-overlap, early lead, stage-1 master-switch margin and restart after power-down

* The direct Newton attempt of the operating point diverges at ss_cold, so go straight to gmin stepping.
* The plates of the stage-1 cell float while pd holds every phase low, and without a shunt
* to ground on every node the operating point fails at both cold crossings.
.option noopiter rshunt=1e9

* SUPPLIES AND SOURCES
Vddd vddd 0 {vdd}
Vdda vdda 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0 100p 100p 12.4n 25n)
Rclk clksrc clk 50
Vpd pdsrc 0 PWL(0 {vdd} 56n {vdd} 56.1n 0 180n 0 180.1n {vdd} 219n {vdd} 219.1n 0)
Rpd pdsrc pd 50

* DEVICE UNDER TEST
Xclk clk pd p1 p1e p2 p2e p1a p1b vddd 0 clockgen

* LOADS
XC1 p1 0 cap_cmim w=11.5u l=11.5u
XC2 p2 0 cap_cmim w=11.5u l=11.5u
XC3 p1e 0 cap_cmim w=11.5u l=11.5u
XC4 p2e 0 cap_cmim w=11.5u l=11.5u
XC5 p1a 0 cap_cmim w=8.1u l=8.1u
XC6 p1b 0 cap_cmim w=8.1u l=8.1u

* STAGE 1
* The stage-1 cell is wired to the phases as in the converter, so its own buffers take p1e to
* the master-switch gates (mgate, mgate_b) with their real load. The input sits at mid-scale
* and the decision at code 0. The cell has a digital supply of its own to keep its buffers
* out of power_uw.
Vddds vddds 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10meg
Xbias iref pd vbp vbpc vbnc vx vdda 0 bias
.include references.sp
Vin insrc 0 0.55
Rinp insrc vinp 50
Rinn insrc vinn 50
Vhi hi 0 0
Vhib hib 0 {vdd}
Vlo lo 0 0
Vlob lob 0 {vdd}
Xstage1 vinp vinn s1sp s1sn s1p s1n hi hib lo lob p1e vddds p1 p1 p2 p1a p1a p1b p1b p1b p1a
+ vrefp vrefn vx vbp vbpc vbnc vdda vddds 0 mdac_cds

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vddd clk pd p1 p1e p2 p2e p1a p1b i(Vddd) v(xstage1.mgate) v(xstage1.mgate_b)
tran 20p 300n

* STEADY PHASES
let half = 0.5*v(vddd)[0]
let low = 0.1*v(vddd)[0]
let high = 0.9*v(vddd)[0]
meas tran p1_width trig v(p1) val=$&half rise=1 td=100n targ v(p1) val=$&half fall=1 td=100n
meas tran p2_width trig v(p2) val=$&half rise=1 td=100n targ v(p2) val=$&half fall=1 td=105n
meas tran gap12 trig v(p1) val=$&half fall=1 td=100n targ v(p2) val=$&half rise=1 td=100n
meas tran gap21 trig v(p2) val=$&half fall=1 td=100n targ v(p1) val=$&half rise=1 td=100n
meas tran lead1 trig v(p1e) val=$&half fall=1 td=100n targ v(p1) val=$&half fall=1 td=100n
meas tran lead2 trig v(p2e) val=$&half fall=1 td=100n targ v(p2) val=$&half fall=1 td=100n
meas tran skew1 trig v(p1e) val=$&half rise=1 td=100n targ v(p1) val=$&half rise=1 td=100n
meas tran skew2 trig v(p2) val=$&half rise=1 td=100n targ v(p2e) val=$&half rise=1 td=100n
meas tran p1a_width trig v(p1a) val=$&half rise=1 td=100n targ v(p1a) val=$&half fall=1 td=100n
meas tran p1b_width trig v(p1b) val=$&half rise=1 td=100n targ v(p1b) val=$&half fall=1 td=100n
meas tran p1_rise trig v(p1) val=$&low rise=1 td=100n targ v(p1) val=$&high rise=1 td=100n
meas tran p1_fall trig v(p1) val=$&high fall=1 td=100n targ v(p1) val=$&low fall=1 td=100n
meas tran p1a_rise trig v(p1a) val=$&low rise=1 td=100n targ v(p1a) val=$&high rise=1 td=100n
meas tran clk_to_p1e trig v(clk) val=$&half fall=1 td=100n targ v(p1e) val=$&half fall=1 td=100n

meas tran iddd avg i(Vddd) from=100n to=150n

* RESTART
meas tran first_p2 trig v(p2) val=$&half rise=1 td=56n targ v(p2) val=$&half fall=1 td=56n
meas tran entry_peak max v(p1b) from=170n to=224n
meas tran first_p1 trig v(p1) val=$&half rise=1 td=219n targ v(p1) val=$&half fall=1 td=219n

let p1_width_ns = p1_width*1e9
let p2_width_ns = p2_width*1e9
let p1a_width_ns = p1a_width*1e9
let p1b_width_ns = p1b_width*1e9
let nonoverlap_ns = gap12*1e9
let nonoverlap21_ns = gap21*1e9
let lead1_ns = lead1*1e9
let lead2_ns = lead2*1e9
let rise_skew1_ps = abs(skew1)*1e12
let rise_skew2_ps = abs(skew2)*1e12
let p1_rise_ps = p1_rise*1e12
let p1_fall_ps = p1_fall*1e12
let p1a_rise_ps = p1a_rise*1e12
let clk_to_p1e_ns = clk_to_p1e*1e9
let first_p1_ns = first_p1*1e9
let first_p2_ns = first_p2*1e9
let p1b_entry_peak_v = entry_peak
let power_uw = abs(iddd)*v(vddd)[0]*1e6
print p1_width_ns p2_width_ns p1a_width_ns p1b_width_ns nonoverlap_ns nonoverlap21_ns
print lead1_ns lead2_ns rise_skew1_ps rise_skew2_ps p1_rise_ps p1_fall_ps p1a_rise_ps
print clk_to_p1e_ns first_p1_ns first_p2_ns p1b_entry_peak_v power_uw
let master_gate = v(xstage1.mgate)
let master_gate_b = v(xstage1.mgate_b)
wrdata clockgen_check.txt clk pd p1 p1e p2 p2e p1a p1b master_gate master_gate_b
rusage totalcputime
.endc
.end
