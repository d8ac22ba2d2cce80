.subckt amp in out vbp vbpc vbnc vdda vss
XM1 ndrain in vss vss sg13_lv_nmos w=40u l=0.13u ng=4 $ input, gm/Id near 15 at 240 uA (3.7 mS at tt, 3.5 mS at ss_hot), minimum L keeps Cin near 80 fF
XM2 out vbnc ndrain vss sg13_lv_nmos w=120u l=0.4u ng=12 $ cascode, wide for a low Vdsat at the 0.27 V end; vbnc near 0.48 V at tt holds ndrain at 0.15 V
XM3 out vbpc pdrain vdda sg13_lv_pmos w=200u l=0.3u ng=20 $ cascode, wide for the 0.83 V end; vbpc near 0.52 V at tt holds pdrain 0.2 V below vdda
XM4 pdrain vbp vdda vdda sg13_lv_pmos w=240u l=0.8u ng=24 $ 240 uA source, vbp near 0.72 V at tt; mirror it from 10 um fingers of the same L because the model's current depends on finger width
.ends
