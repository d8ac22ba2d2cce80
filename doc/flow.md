# OpenROAD flow of the alignment logic

The alignment and data-valid logic (`rtl/foupipe_align.sv`) is taken from RTL to a routed block by the stock OpenROAD-flow-scripts flow of the machine (`$FLOW_HOME`, platform ihp-sg13g2, cells sg13g2_stdcell). `flow/run.py` runs it in a work folder of its own, by default `build/flow` (`make flow`), or `$SIGNOFF_DIR/flow` when signoff runs the bench `flow`. Nothing of the flow is copied into the repository. `flow/config.mk` points the flow at the RTL, the SDC and four small Tcl files in `flow/`.

After the flow, `flow/figures.py` reads the flow's reports and prints the four figures of the bench:

| figure | read from | meaning |
|---|---|---|
| `route_violations` | `logs/.../5_2_route.json` | DRC errors left by the detailed router plus nets that fail its antenna check |
| `setup_slack_ns` | `reports/.../6_corner_slack.rpt` | worst setup or recovery slack over the slow and fast corners, signed |
| `hold_slack_ns` | `reports/.../6_corner_slack.rpt` | worst hold or removal slack over the slow and fast corners, signed |
| `logic_power_mw` | `reports/.../6_finish.rpt` | total power at the typical corner, 40 MHz, inputs toggling as in the sine record |

The final report of the flow gives only the worst slack over all corners together, so the hook `flow/corner_slack.tcl` writes the worst endpoint of each path group again for each corner, after the parasitics of the routed block have been read. The script exits non-zero when the flow stops, when a report is missing, or when a corner, a group row or a power total cannot be read.

## Settings

| setting | value | reason |
|---|---|---|
| `CORNERS` | slow fast typ | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) bound the timing, and typ (1.2 V, 25 C) gives the power at the corner of the power row |
| derate | 5% early and late, on cells and nets | set in the SDC, so every stage of the flow repairs against it |
| `HOLD_SLACK_MARGIN` | 0.1 ns | the router and extraction ate 7 ps of it in the run below |
| `DIE_AREA`, `CORE_AREA` | 140 um square, core 100 um square 20 um inside | the kit's power ring needs a core of 100 um or more |
| `PLACE_DENSITY` | 0.5 | the block fills about half of the smallest core that the ring allows |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty limits every net to a fanout of 8, the clock tree too |
| `MAKE_TRACKS` | 0.48 um across and 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| `FASTROUTE_TCL` | layer adjustment 0.3 | with these tracks, signoff's notes on closing give routing in a third of the time (not measured here) |
| `FILL_CELLS` | sg13g2_fill_1 and sg13g2_fill_2 | decap cells break rule M1.b of the kit's DRC deck |
| `NUM_CORES`, `OR_SEED` | 2, 1 | the machine is shared and CI may have 2 cores, and the router's seed is the flow's only one |

Repeated runs of the same files gave the same figures to the last digit.

## Constraints

The clock `clk` has a period of 25 ns (40 MHz) and 0.1 ns of uncertainty. Every comparator strobes on the clock edge opposite to the one that takes its decision, so its input delay counts from the strobe edge. Its SR latch output may change right at that edge and has settled 5 ns later, which is over three times the slowest decision time seen in the comparator benches (1.5 ns at ss_cold).

| port | launched by | input delay min / max | note |
|---|---|---|---|
| `hi[0]`, `lo[0]`, `hi[3]`, `lo[3]`, `hi[5]`, `lo[5]` | falling edge | 0 / 5 ns | stages 1, 4 and 6, taken on the rising edge |
| `hi[1]`, `lo[1]`, `hi[2]`, `lo[2]`, `hi[4]`, `lo[4]`, `flash[2:0]` | rising edge | 0 / 5 ns | stages 2, 3, 5 and the flash, taken on the falling edge |
| `pd` | none | false path | asynchronous, clears only the release synchroniser |
| `code[7:0]`, `valid` | rising edge | output delay 0 / 5 ns | 20 fF load |

Data inputs are driven by sg13g2_buf_1 and the clock by sg13g2_buf_4. The half cycle between strobe and capture leaves 7.5 ns for the logic in front of the first registers, so the setup slack below is set by this budget, not by the logic.

## Power activity

The hook `flow/power_activity.tcl` sets the activity of every input before the final report. `flow/activity.py` computes it from the ideal converter (comparator thresholds at +-125 mV, flash at -250, 0 and +250 mV, full scale 1 V differential) over the 32 samples of the sine bench: 3 cycles at -1 dBFS with its 20 degree start phase. An input changes at most once a cycle because the SR latch holds the decision, and the record is taken as periodic.

| input | transitions per cycle | share high |
|---|---|---|
| `hi[0]`, `lo[0]` | 0.19 | 0.41, 0.59 |
| `hi[1]`, `lo[1]` | 0.25 | 0.34, 0.66 |
| `hi[2]` to `hi[4]`, `lo[2]` to `lo[4]` | 0.38 | 0.25, 0.75 |
| `hi[5]`, `lo[5]` | 0.19 | 0.16, 0.84 |
| `flash[0]`, `flash[2]` | 0 | 1, 0 |
| `flash[1]` | 0.44 | 0.50 |
| `pd` and any input not in the table | 0 | 0 |

The clock's activity follows from its waveform. The activity of the registers and gates is propagated by OpenSTA from the inputs.

## Results

The run named here is `signoff sim signoff/foupipe.toml flow` of 21 December 2026, on the working tree with `rtl/foupipe_align.sv` carrying `pd` and `valid` (sha256 5f05a451) and before that change was committed. The flow ran with `NUM_CORES = 2` and took 1.0 CPU-minute and 0.83 minutes of wall time on the 8-core machine while other runs shared it. The ledger gives the logic and the flow 15 CPU-minutes together.

| corner | setup (recovery) slack | hold (removal) slack | total power |
|---|---|---|---|
| slow | 7.069 ns (11.333 ns) | 0.372 ns (0.754 ns) | 0.205 mW |
| fast | 7.278 ns (11.984 ns) | 0.093 ns (0.232 ns) | 0.313 mW |
| typ | 7.207 ns (11.748 ns) | 0.193 ns (0.423 ns) | 0.254 mW |

- The router left no violation, and no net fails its antenna check.
- The worst setup path runs from `flash[2]` into the falling-edge capture of the flash. The worst hold path ends at `wake_count[4]` at the fast corner.
- Synthesis gave 137 cells, 64 of them flip-flops. The routed block has 71 repair buffers (37 of them for hold, most of the rest at the ports) and 19 clock buffers, 5,066 um2 of cells in a 9,435 um2 core (54%).
- At typ the sequential cells take 67% of the power and the clock tree 19%. With every input held low the same routed block takes 0.187 mW at typ, so the sine's activity adds about a third.

The bench prints `route_violations = 0`, `setup_slack_ns = 7.069`, `hold_slack_ns = 0.093` and `logic_power_mw = 0.2540`. The sine bench gave 4.46 mW at tt in the CI run of commit 59b857b, so the converter with its logic would take about 4.71 mW against 6 mW. A goal reads only the figures of rows, so the logic's power has a stretch row of the project's own (`logic_power`), and the goal `power_with_logic_mw` of `signoff/foupipe.toml` adds it to the `power` row at tt, against 6 mW, in every sign-off run.

![Routed block, the flow's own picture of this run at half size](flow_routing.png)

## Tests

`tests/test_flow_figures.py` checks the report reader on the reports of the run above, trimmed to the parts that it reads (`tests/fixtures/flow/`), and on endpoint reports written in the test: the worse of the slow and fast slack in both orders, signed slacks, recovery and removal, the typical power rather than another corner's, and failures for a missing report, a missing corner, an endpoint row that cannot be read, a power total that does not add up and garbled route metrics. `tests/test_flow_activity.py` checks the ideal converter's codes against the ideal quantizer and the activity of steady, alternating and sine inputs.

## Not done

- The activity comes from the ideal converter, so `flash[0]` and `flash[2]` never toggle. Comparator offsets and the transistor codes would move them. The activity was not read from the sine bench's own record.
- The 5 ns input budget is an estimate from the comparator's decision time, not a measurement of the comparator outputs in the whole converter.
- No KLayout DRC or LVS was run on the flow's GDS, and no equivalence check between the RTL and the routed netlist. The fill cells are placed after detailed routing and are not seen by the router.
- Only the typical power is reported. The power at the slow and fast corners is in the final report but is not a figure.
