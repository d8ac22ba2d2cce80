.subckt amp in out vbp vbpc vbnc vdda vss
XM1 ndrain in vss vss sg13_lv_nmos w=40u l=0.13u ng=4 $ input, gm/Id near 15 at 240 uA (3.7 mS at tt, 3.5 mS at ss_hot), minimum L keeps Cin near 60 fF with the output held
XM2 out vbnc ndrain vss sg13_lv_nmos w=240u l=0.3u ng=24 $ cascode, wide for a low Vdsat at the 0.27 V end; shorter than 0.4 um so its pole stays above 2.6 GHz
XM3 out vbpc pdrain vdda sg13_lv_pmos w=200u l=0.3u ng=20 $ cascode, wide for the 0.83 V end
XM4 pdrain vbp vdda vdda sg13_lv_pmos w=360u l=0.8u ng=36 $ 240 uA source, wide so that it keeps its output resistance with 0.2 V across it at ss_hot; mirror it from 10 um fingers of the same L because the model's current depends on finger width
.ends
