* run at tt, 1.8 V, 27 C
.param vdd=1.8
VDD     vdd      0  dc {vdd} sin({vdd} 0.05 20e6)
IREF    0 iref      dc 50u
VSRC    source   0  dc 0 sin(0 0.0632 4e9)
RSOURCE source   rfin 50
RLOAD   rfout    0  50
.end
