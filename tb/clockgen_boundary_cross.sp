clockgen boundary: pd released at the decision point of the release latches near either clk edge

* The direct Newton attempt of the operating point diverges at ss_cold, so go straight to gmin stepping.
.option noopiter
.param release=6.3n

* SUPPLY AND SOURCES
* pd crosses half the supply at release.
Vddd vddd 0 {vdd}
Vclk clksrc 0 PULSE(0 {vdd} 0 100p 100p 12.4n 25n)
Rclk clksrc clk 50
Vpd pdsrc 0 PWL(0 {vdd} {release-50p} {vdd} {release+50p} 0)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk pd p1 p1e p2 p2e p1a p1b

* REFERENCE
tran 20p 115n
wrdata release_reference.txt clk pd p1 p1e p2 p2e p1a p1b
destroy all

* BISECTION
* A release early enough before the clk source's falling edge (12.55 ns) or rising edge
* (25.05 ns) lets the phase of the coming clk level start at once, and a later one makes it
* wait a whole cycle. Both ends of a 200 ps bracket are checked, then twelve halvings put
* the release within 0.05 ps of the decision point, where a slowly resolving latch would
* give a runt. The last caught and the last skipped record of each edge are kept.
let edge_index = 0
while edge_index < 2
  if edge_index eq 0
    set edge_name = fall
  else
    set edge_name = rise
  end
  let edge = 12.55e-9 + 12.5e-9*edge_index
  let early = edge - 150e-12
  let late = edge + 50e-12
  let step = 0
  while step < 14
    if step eq 0
      let moment = early
    else
      if step eq 1
        let moment = late
      else
        let moment = (early + late)/2
      end
    end
    alterparam release = $&moment
    reset
    let stop = moment + 40e-9
    tran 20p $&stop
    let low = 0.1*vecmax(v(clk))
    if edge_index eq 0
      meas tran start when v(p2)=$&low rise=1
    else
      meas tran start when v(p1)=$&low rise=1
    end

    * The search state lives in the const plot, so the outcome is kept in a variable while
    * the transient plot is dropped.
    set outcome = skipped
    set caught = 0
    if start - moment < 5e-9
      set outcome = caught
      set caught = 1
    end
    wrdata boundary_{$edge_name}_{$outcome}.txt clk pd p1 p1e p2 p2e p1a p1b
    destroy all
    if step eq 0 & $caught eq 0
      echo "Error: a release 150 ps before the $edge_name edge is not caught"
      quit 1
    end
    if step eq 1 & $caught eq 1
      echo "Error: a release 50 ps after the $edge_name edge is caught"
      quit 1
    end
    if step > 1
      if $caught eq 1
        let early = moment
      else
        let late = moment
      end
    end
    let step = step + 1
  end
  let edge_index = edge_index + 1
end
rusage totalcputime
.endc
.end
