# Boosted switches in stage 1, first trial

## Cell

We drew one booster for every switch class that the stage plan boosts. A 96 fF MIM capacitor is charged to vddd while the switch is off. While it is on, its bottom plate sits on the switch's channel node `s`, and its top plate drives the gate through a PMOS whose well is tied to the top. The gate pull-down is cascoded by an NMOS with its gate on vddd. The cell has 14 transistors.

```
.subckt boost on g s vddd vss
XMIN on_b on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP on_b on vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XCB top bottom cap_cmim w=8u l=8u
XMT0 top g vddd top sg13_lv_pmos w=1u l=0.13u ng=1
XMB0 bottom on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMX1 x on vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMX3 x on bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMX2 x g bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP top x g top sg13_lv_pmos w=2u l=0.13u ng=1
XMB1 s g bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG1 g vddd mid vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG2 vddd on mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMG0 mid on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
```

## Alone

A short deck drove two 4 um switches from one booster, with `s` held at 0.30 V and at 0.83 V, and took the largest voltage between any two terminals of a booster device, gate to bulk excepted (`signoff sim` at each corner, a few seconds each).

| corner | gate drive above `s` | largest terminal voltage | bottom-plate undershoot |
|---|---|---|---|
| tt | 0.94 V | 1.49 V | -0.31 V |
| ss_cold | 0.91 V | 1.49 V | -0.36 V |
| ss_hot | 0.91 V | 1.45 V | -0.32 V |
| ff_hot | 0.95 V | 1.49 V | -0.27 V |

The drive is ample, but two devices see more than the supply. The pull-down cascode sees 1.45 V from drain to source while its source node falls at turn-off, and the PMOS that holds the pass gate off sees 1.47 V while the bottom plate undershoots at turn-on. The undershoot comes from the top plate sharing its charge with the gate while the bottom plate floats. The boost capacitor is then in series with the bottom plate's own small parasitic, so a 150 fF capacitor gave the same undershoot (-0.34 V at tt).

## In the loop bench

On a copy of `tb/loop.sp`, the predictive replica got single NMOS switches at the summing node, between C1 and `vx` and between Cf and the output, with their gates held 0.93 V above their channel (the booster's level at ss_cold) by a controlled source. At ss_cold the stage-2 predictive loop reached 77.8 deg in its worst case and the stage-1 predictive loop 91.4 deg, against 23.9 deg for the committed netlist. The main and plain replicas kept their transmission gates and gave 39.2 and 57.9 deg.

## In `mdac_cds`

A copy of `mdac_cds` got 12 boosters: per set, one for both top-plate resets and one for both summing-node switches (with C1 to `vx` in the predictive set), both fed from `vx`, and one per half for the Cf-to-output switches, fed from the output. Each boosted switch kept the NMOS of its transmission gate and lost the PMOS, and the top-plate resets went from 8 um to 4 um. Each run is `mdac1_gain` on that copy.

| netlist | corner | gain_error_pct | stage 1 highest output |
|---|---|---|---|
| committed (CI run of c1aacda) | ff_hot | 1.13 | |
| committed (CI run of c1aacda) | ss_cold | 1.24 | 0.99 V |
| boosted | ff_hot | 0.67 | 0.87 V |
| boosted | ss_cold | 6.01 | 1.09 V |
| boosted, stronger pull-down and the master switch two inverters later | ss_cold | 7.62 | 1.09 V |
| the same, the `vx` boosters fed from a separate ideal 0.575 V source | ss_cold | 2.15 | 1.02 V |

## Cause

- A booster draws its capacitor's charge, about 55 fC, from `s` each time it turns on. Six boosters hang on `vx` in each `mdac_cds`, and `vx` has 3 pF behind a replica amplifier, so the top-plate level moves while a set samples. Feeding those boosters from a separate source removed most of the error of set B at code -1 (residue deviation 7.6% down to 1.7%).
- Stage 1 still leaves the output window at the ends of the full-scale ramp, because `mdac_cds` keeps the common-mode gain of two. Float sampling in stages 1 and 2 has to come first, or with the boosters.
- An error of 1.7 to 2.1% at code 0 remains at ss_cold with the separate source. Its cause is not found.

## Status

No booster is in the netlist. The next attempt needs a booster supply apart from `vx` (a second replica output in `bias` is the candidate), a bottom plate held until the gate has risen and a slower turn-off of the cascode's source so that no device sees more than 1.32 V, float sampling in `mdac_cds`, and a loop bench whose replicas use the booster with a defined DC gate level. `boosted_switches` stays in `signoff/pending`.

# Boosted switches, second trial

## Design

The cells of this trial are not in the netlist. They are listed under Cells below, and the trial's changes to `mdac_cds`, `mdac` and the loop bench are on the branch wip_boost of the repository (commit 8af58a4).

Every switch inside an amplifier loop is now a single NMOS whose gate a booster holds 0.82 to 0.94 V above its channel while it is on. The booster `boost` (12 transistors and one 75.7 fF MIM unit) charges its capacitor to vddd while the switch is off and stacks it on a reference node `s` while the switch is on. A Cf switch, whose channel follows the output over the window, has a booster of its own stacked on the output of its half. The switches whose channel sits at `vx` share one booster per set, stacked on `vxb`.

`vxb` comes from `boost_level`: a 27 uA PMOS mirrored from vbp into a diode-connected NMOS at the current density of the amplifier input, with 0.3 pF of decoupling. Each `mdac_cds` and each `mdac` has its own. No booster charge is drawn from `vx` any more. `vxb` only sets the gate level, so it need not match `vx` closely.

For the switches at `vx` we chose the same bootstrap stacked on a fixed level rather than a charge pump. A pump output at vx + vddd needs a clock, a reservoir and a level-shifting driver for every gate, and each device on that rail meets the same 1.32 V limit. The bootstrap already meets it for the Cf switches, so one cell serves both. Seen from the gate, a booster on `vxb` is a fixed level about 0.85 V above `vx`.

The cell differs from the first trial's as follows:

- XMB2, gated by `on`, ties the bottom plate to `s` from the start of turn-on, so the bottom plate no longer floats while the top plate shares its charge with the gate.
- XMB0 is wide and the cascode's source device XMG0 is long and narrow, so at turn-off the bottom plate falls first and the gate follows it down through XMP before the cascode takes it to vss.
- XMX1 is weak, so XMX2 holds x on the bottom plate until the gate has fallen.
- XMP (3 um) and XMX3 (1 um) connect the gate to the top plate early in turn-on, before the rising bottom plate lifts the top plate above vddd.

| cell | switch | before | now | booster, stacked on |
|---|---|---|---|---|
| `mdac_set` | summing node, both halves | 2 um NMOS, 4 um PMOS | 2 um NMOS | XBSUM, `vxb` |
| `mdac_set` | Cf to output, each half | 4 um NMOS, 8 um PMOS | 4 um NMOS | XBFP, XBFN, `voutp` and `voutn` |
| `mdac_cds` | C1 to `vx`, both halves | 2 um NMOS, 4 um PMOS | 2 um NMOS | XBC1, `vxb` |
| `mdac_network` | T switch, both halves | 6 um NMOS, 12 um PMOS | 3 um NMOS | XBT, `vxb` |
| `mdac_network` | Cf to output, each half | 4 um NMOS, 8 um PMOS | 4 um NMOS | XBFP, XBFN, `voutp` and `voutn` |

The top-plate, reset, input and reference switches are unchanged.

## Ports

| cell | ports | change |
|---|---|---|
| `boost` | on g s vddd vss, parameter size | new |
| `boost_level` | vxb vbp vdda vss | new |
| `mdac_set` | vxb, after vx | added; amplify_bar and feedback_bar now drive nothing inside the set |
| `mdac_network` | vxb, after vx | added |
| `mdac_cds`, `mdac` | | unchanged |

## Device count

| cell | transistors before | transistors now | MIM instances now |
|---|---|---|---|
| `boost` | | 12 | 1 |
| `boost_level` | | 2 | 1 |
| `mdac_set` | 46 | 78 | 11 |
| `mdac_cds` | 220 | 328 | 39 |
| `mdac` | 92 | 126 | 12 |

The converter gains 352 transistors (two `mdac_cds` and four `mdac`), 10 boosters and a level cell in each `mdac_cds` and 3 boosters and a level cell in each `mdac`. The `loop` bench at ss_cold took 5.9 CPU-minutes on the committed netlist and 5.8 and 7.7 minutes in two runs on this one, so the machine's load hides the difference. `mdac1_gain` at ss_cold took 20.5 CPU-minutes on this netlist.

## Booster alone

A short deck of our own (not kept) drove one booster at 40 MHz with an ideal `on` of 100 ps edges, `s` held at 0.30 V and at 0.83 V, into one NMOS switch of 4 um (a Cf switch, or the two summing-node switches of a set) or 6 um (the two T switches of `mdac`) with 150 fF on its far side. It recorded the gate drive at the end of the on phase, the largest voltage between the gate, drain and source of any booster device or the switch, the largest drain or source to bulk voltage, the lowest bottom-plate voltage, the rise to 90% of the drive and the fall to 0.2 V above `s`. Each run is `signoff sim` at one corner, a few CPU-seconds.

| corner | switch | drive at 0.30 V | drive at 0.83 V | largest gate, drain, source | largest junction | bottom plate, least | rise | fall |
|---|---|---|---|---|---|---|---|---|
| tt | 4 um | 0.93 V | 0.88 V | 1.280 V (XMT) | 1.73 V (XMG1) | -17 mV | 0.25 ns | 0.28 ns |
| tt | 6 um | 0.89 V | 0.84 V | 1.275 V (XMT) | 1.69 V (XMG1) | -28 mV | 0.29 ns | 0.29 ns |
| ss_cold | 4 um | 0.91 V | 0.87 V | 1.251 V (XMT) | 1.73 V (XMG1) | -12 mV | 0.34 ns | 0.30 ns |
| ss_cold | 6 um | 0.88 V | 0.83 V | 1.245 V (XMT) | 1.68 V (XMG1) | -24 mV | 0.42 ns | 0.32 ns |
| ss_hot | 4 um | 0.91 V | 0.87 V | 1.239 V (XMT) | 1.72 V (XMG1) | -17 mV | 0.32 ns | 0.37 ns |
| ss_hot | 6 um | 0.88 V | 0.82 V | 1.234 V (XMT) | 1.67 V (XMG1) | -30 mV | 0.39 ns | 0.38 ns |
| ff_hot | 4 um | 0.94 V | 0.89 V | 1.314 V (XMT) | 1.74 V (XMG1) | -13 mV | 0.19 ns | 0.28 ns |
| ff_hot | 6 um | 0.90 V | 0.84 V | 1.311 V (XMT) | 1.69 V (XMG1) | -26 mV | 0.22 ns | 0.28 ns |

No gate, drain or source pair exceeds 1.32 V, but the margin at ff_hot is 6 mV. XMT's peak is the top plate against the gate at the first instant of turn-on. With XMB2 at 1 um it reached 1.321 V, and at 0.5 um the bottom plate fell to -54 mV. The undershoot, -0.36 V in the first trial, is now 30 mV at most, far from forward-biasing a junction.

The drain of the gate pull-down cascode XMG1 sits on the boosted gate, so its drain-to-bulk junction is reverse-biased by up to 1.74 V. Every other junction stays under 1.32 V. Any NMOS on the boosted node shares this, as in Abo and Gray's cell, and the kit's models have no isolated NMOS that would avoid it. The limit of 1.32 V between any two terminals is therefore not met by this one junction.

## Loop bench

In `tb/loop.sp` each replica now carries its real boosters and its own `boost_level`, the C1 switches of the replicas are boosted like those of `mdac_cds`, and `mdac_set` and `mdac_network` take `vxb`. A booster that is on holds its gate only by the charge on its capacitor, which the operating point cannot find. Each booster that is on, in the replicas and in the stage-2 and stage-3 loads, therefore has a 1 MH inductor from its top plate to a source `boost_ratio` x vddd above its bottom plate (`boost_hold`). The inductor is open from 100 kHz up, so the loop sees the real booster. `boost_ratio` is 0.66, the least drive over vddd in the table above (6 um switch at 0.83 V, ff_hot).

These runs are `loop` on this netlist, one corner each.

| corner | phase_margin_deg | case | stage-2 predictive | stage-1 main | stage-1 predictive | stage 6 into the flash | CPU |
|---|---|---|---|---|---|---|---|
| tt | 76.4 deg | stage-2 predictive, common mode at code 0 | 76.4 deg | 91.0 deg | 89.1 deg | 93.8 deg | 6.9 min |
| ss_cold | 68.2 deg | stage-2 predictive, common mode at code 0 | 68.2 deg | 78.7 deg | 83.8 deg | 86.6 deg | 5.8 min |
| ss_hot | 73.1 deg | stage-2 predictive, common mode at code 0 | 73.1 deg | 92.0 deg | 92.2 deg | 93.3 deg | 6.8 min |
| ff_hot | 80.5 deg | stage-2 predictive, common mode at code 0 | 80.5 deg | 90.9 deg | 88.7 deg | 90.9 deg | 5.4 min |

The replica columns give the least of the three cases of each loop.

At ss_cold every closed-loop time constant is shorter than on the committed netlist (`loop`, ss_cold, our own run of that netlist, which gave the CI figures).

| case at ss_cold | committed netlist | this netlist |
|---|---|---|
| stage-1 predictive, differential | 1.29 ns, 56.2 deg | 0.74 ns, 89.4 deg |
| stage-1 predictive, common mode | 1.25 ns, 56.4 deg | 0.72 ns, 89.3 deg |
| stage-1 predictive, common mode at code 0 | 0.81 ns, 46.5 deg | 0.50 ns, 83.8 deg |
| stage-1 main, differential | 1.14 ns, 46.1 deg | 0.62 ns, 91.9 deg |
| stage-1 main, common mode | 1.21 ns, 50.9 deg | 0.65 ns, 95.8 deg |
| stage-1 main, common mode at code 0 | 0.79 ns, 38.9 deg | 0.39 ns, 78.7 deg |
| stage-2 predictive, differential | 0.88 ns, 29.3 deg | 0.51 ns, 72.9 deg |
| stage-2 predictive, common mode | 0.93 ns, 33.7 deg | 0.52 ns, 75.4 deg |
| stage-2 predictive, common mode at code 0 | 0.62 ns, 23.2 deg | 0.35 ns, 68.2 deg |
| stage 6 into the flash, differential | 0.36 ns, 57.9 deg | 0.26 ns, 86.6 deg |
| stage 6 into the flash, common mode | 0.38 ns, 62.7 deg | 0.26 ns, 89.7 deg |
| stage 6 into the flash, common mode at code 0 | 0.38 ns, 62.5 deg | 0.26 ns, 89.6 deg |

Before `boost_level` was resized, a first set of runs with a 13 uA level cell on 1 pF gave 76.6 deg at tt, 73.5 at ss_hot and 80.6 at ff_hot, and at ss_cold 72.4 deg with `boost_ratio` at 0.70 and 68.9 deg at 0.66. The margin follows the gate level.

## Residue

`mdac_cds_residue` on this netlist (`signoff/mdac_cds.toml` copied with the schematic pointed at this `mdac_cds` without its wire loads, `ip/amp.sp` and `ip/boost.sp`):

| corner | this netlist | worst region | committed netlist | CPU, this netlist |
|---|---|---|---|---|
| tt | 2.92 mV | code +1 | 0.80 mV | 1.4 min |
| ss_cold | 4.74 mV | code 0, first sample of the region | 3.85 mV (CI run of e2812a6) | 1.5 min |
| ff_hot | 1.31 mV | code 0 | 0.55 mV | 1.4 min |

The committed figures at tt and ff_hot are our own runs of the same bench on the committed `mdac_cds`. Every corner meets the row's 8 mV, but the error grew. At tt the residues at codes -1 and +1 (-0.24286 V and +0.24288 V) are both 1.2% too large in magnitude, so the main residue's gain is high. Trials on copies of the cell at tt point at the boosted switches' effect on the CDS correction rather than at parasitics:

| copy of this `mdac_cds` | residue_error_mv at tt | residue at code +1 |
|---|---|---|
| as is | 2.92 | +0.24288 V |
| PMOS of the summing-node and C1 switches put back, gates off | 2.90 | +0.24288 V |
| Cf switches put back as transmission gates, their boosters removed | 3.89 | +0.23646 V |
| summing-node and C1 switches put back as transmission gates, their boosters removed | 1.55 | +0.24155 V |

Boosting the summing-node and C1 switches lowers the gain and boosting the Cf switches raises it, by more than either does to the loop's static gain, so both change how much of the amplifier's error the CDS correction removes. The mechanism is not found. A candidate is the non-overlap: each booster delays its switch's opening by 0.3 to 0.4 ns, which eats most of the 0.5 ns between the phases.

`mdac1_gain` at ss_cold:

| netlist | gain_error_pct | worst | stage 1 highest and lowest output | CPU |
|---|---|---|---|---|
| committed (our run; CI of e2812a6 gave 1.227) | 1.227 | set A, code -1 | 0.995 V, 0.308 V | 15.5 min |
| this netlist, first `boost_level` (13 uA, 1 pF) | 98.98 | set B, residue deviation | 1.110 V, 0.302 V | 19.4 min |
| this netlist | 2.536 | set B, code 0 | 1.048 V, 0.320 V | 20.5 min |

The first run on this netlist failed because `vxb` came up far behind `vx`. The bench releases pd at 20 ns, and at 150 ns `vx` had reached 0.56 V while `vxb` was at 0.17 V, because the first level cell charged 1 pF from 13 uA after the bias had restarted. The summing-node and C1 boosters then lifted their gates only to about 1 V, and the switches at `vx` were nearly off for the first ramp samples. The level cell now has twice the current and a third of the capacitance, so `vxb` slews as fast as the replica's `vx` does. The wake-up time has not been run on this netlist.

## Open points

- `mdac1_gain` at ss_cold doubled, 2.54% against 1.23%, and the cell alone shows a gain shift of the same sign at tt (see Residue). Its cause is not found, so the boosters should not be merged into the signed-off netlist before it is.
- Stage 1 still leaves the output window at the ends of the full-scale ramp. There the Cf boosters follow the output, and at a 1.1 V output the boosted gate reaches about 2 V, above the level checked here.
- XMG1's drain junction, see above.
- The holds in `tb/loop.sp` reach the boosters by their hierarchical node names (`xpred.xbsum.top`), so a renamed booster instance must be renamed there too.
- The drawn `mdac_cds` has no boosters, so LVS in `signoff/mdac_cds.toml` will fail until the layout is redrawn. That configuration and `signoff/foupipe.toml` must list `ip/boost.sp` (as a schematic and as the cell `boost`) for the decks to find the cells.
- Not run on this netlist: `sine`, `wake`, `mdac1_offset`, `mdac1_gain` at tt, ss_hot and ff_hot, and the crossings.

## Cells

```
.subckt boost on g s vddd vss size=7.05u

* CONTROL
XMIN on_b on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP on_b on vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* BOOST CAPACITOR
* Charged to vddd while the switch is off, then stacked on s while it is on.
XCB top bottom cap_cmim w={size} l={size}
XMT top g vddd top sg13_lv_pmos w=1u l=0.13u ng=1
XMB0 bottom on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drops the bottom plate ahead of the gate at turn-off
XMB1 s g bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
* The bottom plate is tied to s from the first moment of turn-on. Left floating, it follows the
* top plate down while the top shares its charge with the gate, and forward-biases XMB0.
XMB2 s on bottom vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* PASS TO THE GATE
XMX1 x on vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak, so XMX2 holds x down until the gate has fallen
XMX2 x g bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMX3 x on bottom vss sg13_lv_nmos w=1u l=0.13u ng=1
XMP g x top top sg13_lv_pmos w=3u l=0.13u ng=1

* GATE PULL-DOWN
* The cascode's source is released slowly, so the gate first falls with the bottom plate through
* XMP and the cascode never holds off the whole boosted level.
XMG1 g vddd mid vss sg13_lv_nmos w=1u l=0.13u ng=1
XMG0 mid on_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
.ends boost

.subckt boost_level vxb vbp vdda vss
* The current over the capacitance matches that of the replica in bias, so vxb comes up with vx
* after power-down. A larger capacitor left vxb near 0.1 V while vx had settled.
XMS vxb vbp vdda vdda sg13_lv_pmos w=40u l=0.8u ng=4 $ 27 uA, mirrored from the amplifier source
XMD vxb vxb vss vss sg13_lv_nmos w=4.4u l=0.13u ng=1 $ the amplifier input's current density, so vxb sits near vx
XCD vxb vss cap_cmim w=14.1u l=14.1u $ 0.3 pF
.ends boost_level
```
