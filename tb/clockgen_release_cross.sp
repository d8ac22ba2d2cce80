clockgen release: pd released within 100 ps of either clk edge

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
* Released in the middle of a clk phase, so the phases from 50 ns on give the steady widths.
tran 20p 115n
wrdata release_reference.txt clk pd p1 p1e p2 p2e p1a p1b
destroy all

* RELEASES NEAR THE EDGES
* pd crosses half the supply 100 ps and 50 ps before, at, and 50 ps and 100 ps after the
* clk source's falling edge at 12.55 ns and its rising edge at 25.05 ns. Every record runs
* to 115 ns, which holds a whole pulse of p1a and of p1b after the latest release.
let edge_index = 0
while edge_index < 2
  if edge_index eq 0
    set edge_name = fall
  else
    set edge_name = rise
  end
  let step = -2
  while step < 3
    let when = 12.55e-9 + 12.5e-9*edge_index + 50e-12*step
    alterparam release = $&when
    reset
    tran 20p 115n
    let offset_ps = 50*step
    wrdata release_{$edge_name}_{$&offset_ps}.txt clk pd p1 p1e p2 p2e p1a p1b
    destroy all
    let step = step + 1
  end
  let edge_index = edge_index + 1
end
rusage totalcputime
.endc
.end
