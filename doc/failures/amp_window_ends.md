# Amplifier gain lost at the ends of the output window

## What failed

On the first sizes, `amp_window` (output window 0.27 to 0.83 V, 0.5 pF load, bias from the `bias` cell) gave a least gain of 39.5 dB at tt, 41.4 dB at ss_cold, 35.5 dB at ss_hot and 33.4 dB at ff_hot, against 40 dB. Every corner had its least gain at the 0.27 V end. At ss_hot the 0.83 V end also fell to 39.7 dB.

## Cause

The input drain was set by a single diode (5/1 um at 40 uA) whose Vgs did not follow that of the cascode (120/0.4 um at 240 uA). With the output at 0.27 V the input drain sat at 111 mV at ss_cold, where the input device left saturation, and at 155 mV and 165 mV at ss_hot and ff_hot, where the cascode kept only 0.11 V.

At 1.14 V the PMOS source took 0.21 V, so the PMOS cascode kept 0.10 V at the 0.83 V end at ss_hot.

Once the two drops are shared well, the NMOS pair itself is the limit at the 0.27 V end. The gain there is about (gm/gds of the input) times (gm/gds of the cascode), and the input's figure is small at 0.15 V. The table gives gm/gds at 240 uA and 85 C (ss_hot) from DC sweeps of single devices on the schematic models.

| device | Vds 0.13 V | Vds 0.15 V | Vds 0.20 V |
|---|---|---|---|
| NMOS 40/0.13 um (the input) | 5.8 | 7.2 | 9.8 |
| NMOS 40/0.2 um | 5.1 | 6.7 | 9.8 |
| NMOS 40/0.3 um | 4.4 | 6.3 | 10.5 |
| NMOS 80/0.13 um | 7.1 | 8.3 | 10.1 |
| NMOS 80/0.3 um | 6.9 | 8.8 | 12.1 |

A longer input does not help at these drain voltages, and a wider one doubles the input capacitance for about 1 dB. The PSP saturation voltage of the input is 161 mV at ss_hot and 175 mV at ff_hot, close to the weak-inversion floor of about 4 kT/q (124 mV at 85 C), so it cannot be brought to 110 mV at this current and width.

## Fix

- vbnc now comes from a 1:6 copy of the cascode at the same current density, stacked on a 12/0.13 um device in the linear region whose gate is also on vbnc. The input drain at a 0.27 V output is 138 to 148 mV at every corner.
- The cascode is 240/0.3 um instead of 120/0.4 um. It has a lower Vdsat, and its pole (45 deg lag of the transconductance) rises from 2.30 to 2.62 GHz at ss_hot.
- The PMOS source is 360/0.8 um instead of 240/0.8 um, and its mirror device and the vbnc source in `bias` follow it. It keeps its output resistance with 0.16 to 0.19 V across it.

`amp_window` on both netlists, run from copies of the cells with the same deck:

| corner | least gain, first sizes | least gain, new sizes | at 0.27 V input drain | cascode pole |
|---|---|---|---|---|
| tt | 39.5 dB | 39.8 dB | 142 mV | 2.91 GHz |
| ss_cold | 41.4 dB | 43.5 dB | 138 mV | 3.06 GHz |
| ss_hot | 35.5 dB | 37.3 dB | 148 mV | 2.62 GHz |
| ff_hot | 33.4 dB | 36.2 dB | 143 mV | 2.68 GHz |

The `loop` bench, run on a copy of all cells that differed only in `amp` and `bias`, moved the least margin from 68.7 to 71.6 deg at tt and from 20.9 to 23.9 deg at ss_cold. The stage-2 and stage-6 cases gained 1 to 3 deg at ss_cold, and the six stage-1 cases lost 0.4 to 1.2 deg there. The loop time constants grew by 1 to 4% in stage 1 and by 6 to 17% in the lighter stage-2 and stage-6 loops. The wider cascode's drain capacitance causes this, because a trial with the new bias and the old cascode kept the old time constants at ss_cold.

At ss_cold both NMOS devices are now in saturation at 0.27 V (Vds 138 and 131 mV against PSP saturation voltages of 133 and 103 mV).

## Still open

The 40 dB row is still missed at tt, ss_hot and ff_hot, always at the 0.27 V end. We swept vbnc by hand at each corner with the new NMOS sizes, and the best 0.27 V gain was 39.8 dB at tt, 37.4 dB at ss_hot and 36.2 dB at ff_hot, so the bias is already near its optimum. A 360/0.3 um cascode added 0.4 to 0.5 dB at every corner, but lowered its pole by 11% and the unity-gain frequency by 6% at ss_hot. The remaining gap needs more gain from the NMOS pair than lengths and bias voltages can give, for example a boosted cascode, a narrower output window or a lower current density in a wider input.
