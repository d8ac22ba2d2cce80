# Stage structure, second cut

The first whole converter met its code-error rows only because the redundancy hid stages that leave saturation. This plan changes the MDACs, the comparator and the amplifier so that every stage is sound at every corner. It keeps the signal levels, the timing and the time-shifted CDS of the architecture.

## Float sampling

Each half of every MDAC keeps its feedback capacitor Cf on the summing node, the amplifier input side. Cs moves to a top node of its own, T, with a switch from T to the summing node.

| phase | Cf | Cs |
|---|---|---|
| sample | bottom on the input, top (summing node) reset to VX | bottom on the input, T of the p half joined to T of the n half, not to VX |
| amplify | bottom on the output | T joined to the summing node; Cs is two equal halves, both on VREFP or both on VREFN at codes +1 and -1, one on each at code 0 |

Charge conservation over one cycle, with Cs = Cf, Va the amplifier input in the amplify phase and Dm the mean of the two Cs bottoms in that phase, gives a differential gain of two and

    Vcm,out = Vcm,in + (Va - VX) + (Dm,previous - Dm)

The joined T nodes hold the charge that the last amplify phase left on them, so the previous sample's Dm appears. Because the two halves of each Cs go to VREFP and VREFN at code 0, Dm is 0.55 V at every code, and the common-mode gain is one with no code-dependent shift. The term Va - VX is below 1 mV with 40 dB of gain. The summing node is reset every cycle, and T is reset through the summing node at the end of every amplify phase, so no charge accumulates.

A first version of this plan shorted the two Cs bottoms at code 0, as the first cut did. The shorted bottoms float, the T pair is then reset only at codes +1 and -1, and a long run of code 0 (a dark level) integrates the injection of the T switches with a gain of about 11, 23 mV of shift after 40 samples at an input common mode of 0.575 V.

A version that kept Cs on the summing node and sampled it against VX gives the common mode a gain of two at codes +1 and -1, which the first cut showed. A version that joined the summing nodes themselves during sampling never resets their charge, so the injection of the joining switch would integrate without bound.

The T switches add one series switch to the Cs branch. It is inside the loop only as part of the input network and is boosted like the other summing-node switches (below).

In `mdac_cds` the three capacitor sets become one subcircuit, `mdac_set`, used three times. It holds both halves of Cf, Cs, T, their switches and the local DAC gating. C1, the amplifiers and the master switch stay in `mdac_cds`.

## DAC timing

No Cs bottom plate moves to a reference before both comparators of its stage have decided. Each comparator gets an output `done`, which is low during reset and rises when one side of its StrongARM has regenerated. It is the XOR of the two sides, which are both low in reset and rise together before regeneration, delayed so that it always rises after q has settled. The DAC switches of a set that amplifies in its comparators' strobe phase (the predictive sets of stages 1 and 2, and stages 3 to 6) are enabled by the amplify phase and both `done` signals. Until then the Cs bottoms float, so the charge of the last sample is kept and the amplifier only starts from its reset point.

The main sets of stage 1 amplify half a cycle after their decision, when the SR latches already hold it, and need no `done`.

A comparator that does not decide within the phase leaves its set's bottoms floating, so Cs drops out and the residue has a gain near one, while the SR latch still holds the previous decision. A deadline edge late in the phase forces code 0 into the latch and the DAC. Metastability needs an input within microvolts of a threshold, so a ramp cannot show this case, and a short bench delays one comparator's strobe past the deadline instead.

## Switches inside the loops

Every switch inside an amplifier loop gets its gate boosted above the rail, as the bootstrapped switch of Abo and Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter", IEEE Journal of Solid-State Circuits, 1999, its bootstrapped switch). A capacitor charged to VDD in the off phase is put between the switch's channel node and its gate in the on phase, so the gate sits VDD above the channel and no gate-to-channel voltage exceeds VDD.

- Switches whose channel sits near VX (summing-node series switches, C1 to VX, the top-plate resets, the T joins) get a booster each, or one for a pair, whose capacitor's bottom plate is driven from VX. The boost capacitor loses charge to the gate load, Vgs = (Cb VDD - Cp Vch)/(Cb + Cp), so Cb is at least nine times the gate and wire load Cp, which leaves at least 0.4 V of overdrive at ss_cold. Each edge draws Cb (VDD - Vgs) from VX, which `bias` must supply.
- The Cf-to-output switches carry 0.30 to 0.80 V. Each gets its own bootstrap from the output node, one per half and set.
- The master switch and the input switches of stage 1 carry the input, 0.30 to 0.80 V. The master switch gets one bootstrap per half. The input switches of each set are closed long before the sample and open after it, so they stay transmission gates.

Every boosted switch is a single NMOS, with no PMOS half to add junction and gate capacitance. The in-loop switches are sized so that their time constant with the loop's capacitance is at most a fifth of the closed-loop time constant at ss_cold.

The pull-down of each boosted gate is cascoded so that no device sees more than VDD, and the largest terminal voltage of every booster device is measured at every corner. The loop bench gives each boosted switch of its replicas a defined gate level, because a boosted gate has no DC path and would be off in the operating point.

Cost: about 10 transistors and one capacitor of 50 to 100 fF per bootstrap. Stage 1 and 2 need about 10 boosters each, stages 3 to 6 about 4, about 36 in all, or 400 transistors on today's 1,900, which raises the whole-converter step cost by about 20%.

## Amplifier

The amplifier gain must stay at least 40 dB over 0.27 to 0.83 V at every corner. The first cut lost gain at the hot corners (30.2 dB at ff_hot). At 85 C the same devices at 240 uA need about 1.3 times the Vdsat of ss_cold, so the window is set at the hot corners, with Vdsat near 110 mV (NMOS) and 130 mV (PMOS) there, and checked at input common modes of 0.525 and 0.575 V as well. We lengthen the input device's cascode and the PMOS cascode, keep 240 uA and gm above 1.4 mS at ss_hot, and keep the input capacitance under 100 fF. `tb/amp_window.sp` becomes a CI bench, and a row of the project's own configuration holds its least gain over 0.27 to 0.83 V to 40 dB at every corner.

## Benches and budgets

- The sine bench prints each stage's highest and lowest output and its mean common mode, and a row of the project's own configuration holds every output inside 0.27 to 0.83 V at every corner. `mdac1_gain` prints stage 1's extremes.
- The loop bench also runs each replica with the amplifier output held near 0.30 V and near 0.80 V. Its replicas are built from the cells' own set subcircuit, so their sizes cannot drift from the cells'.
- A recorded run at ss_cold compares the voltage held on Cs with the delayed input at 3.75 MHz and near 18 MHz.

CPU. The boosters raise the step cost of every bench with stage 1 by about 20%. The whole-converter benches are the longest runs (sine 32 min and wake 44 min a run on the first netlist). The wake bench drops the 500 ns of power-down it spends before release to the minimum that the bias needs, and `mdac1_gain` sends its 32 levels in one pass, in an order that gives each main set levels from both ends and at least 4 in each decision region, where the first cut sent them twice. The ledger of the architecture stays the bound, and the measured times are recorded with each landing.
