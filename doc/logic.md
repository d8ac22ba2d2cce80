# Alignment logic and the data-valid flag

`rtl/foupipe_align.sv` takes the 15 comparator outputs on the free-running clk, lines each stage's decision up with the flash decision of the same sample, and adds the overlapping bits into `code`. It also drives `valid`, which tells the system that the codes are settled after a power-down. Every register runs on clk, never on the gated phases.

| port | direction | function |
|---|---|---|
| clk | in | 40 MHz sample clock |
| pd | in | power-down, high active, asynchronous; high while the supplies ramp |
| hi[5:0], lo[5:0] | in | +125 mV and -125 mV comparators of stages 1 to 6, stage 1 in bit 0 |
| flash[2:0] | in | -250, 0 and +250 mV comparators |
| code[7:0] | out | offset binary, 0 for -full scale |
| valid | out | high while codes are settled, cleared at once by pd |

## Normal operation

Stages 1, 4 and 6 decide in phase 2 and are taken on the rising edge, and stages 2, 3, 5 and the flash decide in phase 1 and are taken on the falling edge. Delay lines of 4, 4, 3, 2, 2 and 1 cycles bring each stage to the rising edge after the flash decision was taken, and the code register adds them on the next rising edge. The code of a sample is therefore out two rising edges after the falling edge that takes its flash decision, six rising edges after its sampling edge.

## Power-down and wake-up

pd clears two synchroniser flip-flops asynchronously. Their output, `awake`, holds every other register in clear while it is low: the capture and delay registers, `code`, the wake count and `valid`. All outputs are therefore 0 within a few gate delays of pd rising, whatever the comparators and the clock do. The release of pd reaches `awake` on the second rising clk edge, so the clear is removed one clock-to-output delay after a rising edge, and its recovery and removal are timed like any other path.

After `awake` rises, a 5-bit counter counts 24 rising edges and sets `valid`. `valid` therefore rises on the 26th rising clk edge after pd falls, 625 to 650 ns after the release at 40 MHz. It can be one cycle later, 675 ns at most, when the release falls on a clk edge and the first flip-flop resolves late. The count stops once `valid` is high, and only pd clears it.

The count is set from the wake bench on transistors, which measures the time from the release to the first code after which every code lies within 1 LSB of the steady state. In the CI run of commit 59b857b it gave 381 ns at tt, 431 ns at ss_cold, 381 ns at ss_hot and 256 ns at ff_hot, each read at a clk edge with the release 6.5 ns before a rising edge. With the release elsewhere in the cycle the first settled code can come up to one cycle later, 456 ns at ss_cold. Against that, the flag comes at least 169 ns (6.7 cycles) later than the slowest measured corner. This matches the wake-up line of the budgets in the foupipe architecture (Budgets), 500 ns of bias start and five cycles of flush. The specification allows 1 us, which a count of at most 37 keeps with the synchroniser. The crossings corners have no wake run, so the margin there is not measured.

The first sample after a release loses its stage-1 decision, because that decision is taken on the same edge that removes the clear, so its code is wrong. It comes 24 cycles before `valid` and is never flagged.

## Reset without a power-on reset

The macro has no power-on reset. pd must be high while the supplies ramp, and its level holds every register clear, so no output is unknown once pd has been high through one clk edge. In Verilog the asynchronous clear acts on the rising pd edge or on a clk edge while pd is high, not on the level. A pd that is high from time zero with no clk edge before its release therefore leaves the registers unknown in simulation, although the level clears them in silicon. A deck with the bridges and the d_cosim instance alone, driven with the wake bench's pd (high for 5 ns from time zero), showed exactly this: `valid` stayed unknown until pd was asserted again. The d_cosim wrapper `tb/cosim/foupipe_cosim.sv` therefore starts its copy of pd low, so that a pd held from time zero arrives at the logic as a rising edge. It also treats an unknown pd as asserted, so the threshold band of a slow pd edge clears the flag rather than releasing it early. After that change `valid` read 0 from time zero in the same deck and rose 633 ns after the second release.

## Testbenches

`signoff sim signoff/foupipe.toml logic` runs `tb/logic/logic_bench.py`, which compiles and runs two Icarus benches and prints their counts. It exits non-zero if Icarus fails to compile or run, if a bench prints an error, or if a figure is missing, repeated or not a count.

The reset test (`tb/logic/foupipe_reset_tb.sv`) holds pd high from time zero with the clock unknown for 40 ns and every decision unknown. After three rising edges it checks all nine outputs on both clk edges for 10 cycles with unknown decisions, 10 cycles with decisions at 0 and 40 cycles after the release. `unknown_outputs` counts the output bits that were ever unknown.

The logic bench (`tb/logic/foupipe_logic_tb.sv`) drives the real-number model `model/foupipe_model.sv` with ideal parameters and feeds its decisions through the RTL. The input is a fixed-seed sequence over -0.52 to +0.52 V, one value a cycle, so the codes cover the whole range and both ends. It checks the following:
- Every code that `valid` flags, and every code from the second sample after each release on, equals the model's `sample_code` of the same sample.
- `valid` is 0 while pd is high, 1 ps after each rising pd edge, and for 24 cycles after each release, and it is 1 from 40 cycles after each release until pd rises again.
- A flagged code must have a model code to compare with.
- pd is high for six cycles at power-up. It is then asserted at 3, 9, 15.5 and 21 ns after a rising edge, held for 1 to 10 cycles and released 6 to 23.5 ns after a rising edge. Once it is asserted for 4 ns only, 15 cycles into a count, before `valid` rose.
- Every release followed by more than 40 cycles of converting must show a `valid` rise.

`failures` counts every mismatch, `unknown_outputs` the output bits that were ever unknown after the first three clk edges, and the rows `logic_bench_failures` and `logic_reset_unknowns` hold both counts to 0. The planted fault `tests/faults/logic_stage3_delay.patch` takes stage 3 one cycle early from its delay line.

## Data-valid flag on transistors

The d_cosim instance takes pd as the second bit of its input vector and gives `valid` as the first bit of its output vector, through the same bridges as the decisions and the code (10 ps in, 100 ps out). The wake bench saves `valid` and reads it with each code, 5 ns after each rising clk edge. `valid_errors` counts the codes of the whole record that are flagged valid and lie more than 1 LSB from the steady state, and the project row `wake_valid_errors` holds it to 0 at every corner. The post script fails if the flag reads neither 0 nor 1 at any code, or if it never rises after the release. It also prints `valid_ns`, the time from the release to the first flagged code.

`make wake-valid` runs the same bench with 200 ns of power-down (asserted at 356 ns, released at 556 ns, at the same place in the clk cycle as the bench's own release) and the record run on to 1,360 ns, so that the post script sees the same 804 ns after the release.

## Runs

Every run was made on the working tree, with the schematics, one ngspice thread each, while other jobs shared the 8 cores (load average 2 to 3). Times are user CPU times from /usr/bin/time.

| run | figures | CPU time |
|---|---|---|
| `signoff sim signoff/foupipe.toml logic` | failures 0, unknown_outputs 0, 325 codes and 5 wakes checked | under 0.1 min |
| the same on a copy with the planted stage-3 fault | failures 205, unknown_outputs 0 | under 0.1 min |
| `signoff sim signoff/foupipe.toml wake --corner tt` | wake_ns 381.5, pd_current_ua 1.03, reference_code 240, valid_errors 0, valid_ns 631.5 | 11.5 min |
| `signoff sim signoff/foupipe.toml sine --corner tt` | code_error_lsb 1, power_mw 4.455, window 0.354 to 0.772 V | 11.9 min |
| `make wake-valid` at tt | wake_ns 381.5, pd_current_ua 0.72, reference_code 240, valid_errors 0, valid_ns 631.5 | 11.8 min |

The wake time, code error and power at tt equal those of the CI run of commit 59b857b (381 ns, 1 LSB, 4.46 mW). With 200 ns of power-down the converter wakes in the same 381.5 ns. The power-down current is averaged over the second half of power-down, which now lies later after pd rose, and reads 0.72 against 1.03 uA. The wake bench was run at tt only, so `wake_valid_errors` has no figure yet at ss_cold, ss_hot and ff_hot.
