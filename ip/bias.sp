.subckt bias iref pd vbp vbpc vbnc vx vdda vss

* POWER-DOWN SWITCHES
XMPDN pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPDP pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XMSH iref pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ sinks IREF at a few mV, which turns every NMOS mirror off
XMUP1 vbp pdb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 $ vbp carries about 40 pF of amplifier gates
XMUP2 vbpc pdb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 $ vbpc is also pulled through XR1
XMDN1 vbnc pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* REFERENCE
* Self-cascoded NMOS mirror. The wide upper device holds both lower devices at the same low drain voltage,
* so the mirrored current does not follow vbpc across corners.
XMN0C iref iref nref vss sg13_lv_nmos w=8u l=0.5u ng=2 $ four times the W/L of XMN0 puts nref near 80 mV
XMN0 nref iref vss vss sg13_lv_nmos w=4.1u l=1u ng=2 $ 10 uA, trimmed for 240 uA in the amplifiers

* SOURCE AND CASCODE BIAS
* The cascode gate is taken one resistor drop below vbp on the same 80 uA, so vbpc needs no branch of its own.
* A cascode copy under the reference holds its drain where the amplifier source sits, 0.2 V below vdda.
XMN1C vbpc iref nsink vss sg13_lv_nmos w=64u l=0.5u ng=16 $ 8 x XMN0C
XMN1 nsink iref vss vss sg13_lv_nmos w=32u l=1u ng=16 $ 80 uA
XR1 vbp vbpc vss rppd w=1u l=9u b=0 $ 0.2 V at 80 uA
XMP1 pref vbp vdda vdda sg13_lv_pmos w=120u l=0.8u ng=12 $ 10 um fingers like the amplifier source, ratio 1:3
XMP1C vbp vbpc pref vdda sg13_lv_pmos w=70u l=0.3u ng=7 $ amplifier cascode at about its current density

* NMOS CASCODE BIAS
* A copy of the amplifier cascode at its current density sits on a short device in the linear region, so
* vbnc is the cascode's own Vgs plus that drop, and the input drain stays near 0.16 V at every corner.
XMP2 vbnc vbp vdda vdda sg13_lv_pmos w=60u l=0.8u ng=6 $ 40 uA, enough to charge 4 pF of cascode gates in time
XMN2 vbnc vbnc nbot vss sg13_lv_nmos w=40u l=0.3u ng=4 $ amplifier cascode scaled 1:6
XMN3 nbot vbnc vss vss sg13_lv_nmos w=12u l=0.13u ng=1 $ sets the input drain, 0.15 to 0.17 V across corners

* TOP-PLATE REFERENCE
Xreplica vx vx vbp vbpc vbnc vdda vss amp
XCX vx vss cap_cmim w=44.7u l=44.7u $ 3 pF

* WIRE LOADS
XCW1 vbp vss cparasitic c=20f
XCW2 vbpc vss cparasitic c=20f
XCW3 vbnc vss cparasitic c=20f
XCW4 vx vss cparasitic c=20f
.ends bias
