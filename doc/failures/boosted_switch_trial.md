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
