comp_common: comparator thresholds and decision time at a set input common mode

.param common=0.55

* SUPPLIES AND CLOCK
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
Rpd pd_source pd 50
Xclock clk pd p1 p1e p2 p2e p1a p1b vddd 0 clockgen

.include references.sp

* +125 MV COMPARATOR
Vhip hip_source 0 {common}
Rhip hip_source hip 50
Vhin hin_source 0 {common}
Rhin hin_source hin 50
Xhigh hip hin vrefp vrefn vrefn vrefn p1 p1e p2 qh qbh doneh vdda vddd 0 comparator
XCqh qh 0 cparasitic c=5f
XCqbh qbh 0 cparasitic c=5f
XNqh qh_load qh 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XPqh qh_load qh vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XNqbh qbh_load qbh 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XPqbh qbh_load qbh vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1

* -125 MV COMPARATOR
Vlop lop_source 0 {common}
Rlop lop_source lop 50
Vlon lon_source 0 {common}
Rlon lon_source lon 50
Xlow lop lon vrefn vrefp vrefn vrefn p1 p1e p2 ql qbl donel vdda vddd 0 comparator
XCql ql 0 cparasitic c=5f
XCqbl qbl 0 cparasitic c=5f
XNql ql_load ql 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XPql ql_load ql vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XNqbl qbl_load qbl 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XPqbl qbl_load qbl vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1

.control
set num_threads=1
save v(qh) v(qbh) v(ql) v(qbl) v(vddd) v(p2) v(doneh) v(donel)

* Nominal thresholds are (0.80 V - 0.30 V)/4. Each step decides both comparators once, in the
* strobe phase of the first clock cycle after power-down, and q is read 3.5 ns after strobe rises.
* The search spans the whole 125 mV either side of nominal in nine steps, because a common mode
* away from 0.55 V can move the threshold further than the 64 mV of comp_offset. A threshold at
* the end of the span stops the run.
let nominal = 0.125
let span = 0.125
let common = @vhip[dc]
let high_below = nominal - span
let high_above = nominal + span
let low_below = -nominal - span
let low_above = -nominal + span
let step = 0
while step < 9
  let high_vd = (high_below + high_above)/2
  let low_vd = (low_below + low_above)/2
  let level = common + high_vd/2
  alter vhip = $&level
  let level = common - high_vd/2
  alter vhin = $&level
  let level = common + low_vd/2
  alter vlop = $&level
  let level = common - low_vd/2
  alter vlon = $&level
  let last = -1
  tran 1n 19n

  * DECISIONS
  * A transient that fails leaves an empty plot, so last keeps its value from the const plot.
  let last = length(time) - 1
  if last < 1
    echo "Error: transient failed at step $&step"
    quit 1
  end
  let rail = v(vddd)[last]
  let high_q = v(qh)[last]/rail
  let high_qb = v(qbh)[last]/rail
  let low_q = v(ql)[last]/rail
  let low_qb = v(qbl)[last]/rail
  if (high_q > 0.1 & high_q < 0.9) | (high_qb > 0.1 & high_qb < 0.9) | abs(high_q + high_qb - 1) > 0.2
    echo "Error: +125 mV comparator decision not at a rail at step $&step (q $&high_q, qb $&high_qb of vddd)"
    quit 1
  end
  if (low_q > 0.1 & low_q < 0.9) | (low_qb > 0.1 & low_qb < 0.9) | abs(low_q + low_qb - 1) > 0.2
    echo "Error: -125 mV comparator decision not at a rail at step $&step (q $&low_q, qb $&low_qb of vddd)"
    quit 1
  end
  set high_decision = 0
  if high_q > 0.5
    set high_decision = 1
  end
  set low_decision = 0
  if low_q > 0.5
    set low_decision = 1
  end

  * NARROWING
  * The search state lives in the const plot, so the transient plot is dropped before it is updated.
  destroy all
  if $high_decision > 0
    let high_above = high_vd
  else
    let high_below = high_vd
  end
  if $low_decision > 0
    let low_above = low_vd
  else
    let low_below = low_vd
  end
  let step = step + 1
end

* FIGURES
let high_threshold = (high_below + high_above)/2
let low_threshold = (low_below + low_above)/2
if abs(high_threshold - nominal) > span - 0.001 | abs(low_threshold + nominal) > span - 0.001
  echo "Error: a threshold lies at the end of the search span"
  quit 1
end
let high_error = abs(high_threshold - nominal)
let low_error = abs(low_threshold + nominal)
let offset_mv = 1000*high_error
if low_error > high_error
  let offset_mv = 1000*low_error
end
let threshold_high_mv = 1000*abs(high_threshold)
let threshold_low_mv = 1000*abs(low_threshold)
echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_low_mv = $&threshold_low_mv"
echo "offset_mv = $&offset_mv"

* DECISION TIME
* Both comparators decide 4 mV (about one LSB) either side of their own threshold. The time
* runs from strobe (p2) rising to done rising, both through half the supply, and the worst of
* the four decisions is printed.
let overdrive = 0.004
let decision = 0
let side = -1
while side < 2
  let level = common + (high_threshold + side*overdrive)/2
  alter vhip = $&level
  let level = common - (high_threshold + side*overdrive)/2
  alter vhin = $&level
  let level = common + (low_threshold + side*overdrive)/2
  alter vlop = $&level
  let level = common - (low_threshold + side*overdrive)/2
  alter vlon = $&level
  let high_time = -1
  let low_time = -1
  tran 1n 24n
  let half = v(vddd)[length(time) - 1]/2
  meas tran high_time trig v(p2) val=$&half rise=1 targ v(doneh) val=$&half rise=1
  meas tran low_time trig v(p2) val=$&half rise=1 targ v(donel) val=$&half rise=1
  if high_time < 0 | low_time < 0
    echo "Error: a comparator gave no done edge at overdrive $&side x 4 mV"
    quit 1
  end
  if high_time > decision
    let decision = high_time
  end
  if low_time > decision
    let decision = low_time
  end
  destroy all
  let side = side + 2
end
let decision_ns = 1e9*decision
let common_v = common
echo "common_v = $&common_v"
echo "decision_ns = $&decision_ns"
rusage totalcputime
.endc
.end
