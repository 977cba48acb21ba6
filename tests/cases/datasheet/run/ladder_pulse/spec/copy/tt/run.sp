* run at tt, 1.8 V, 27 C
VHOLD   atest    0  dc 1.4
.control
op
alter VHOLD dc = 1.7
op
alter VHOLD dc = 1.4
op
.endc
.end
