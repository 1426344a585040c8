* Stand-ins with known values: an OTA of 400 nS, 1 nS output conductance to 0.6 V and +1 mV offset,
* whatever its tail current, and a MIM of 1.5 fF/um2 with no edge term
.subckt ota_bare inp inm out ib vdd vss da db nd sa sb
rtail ib vss 1meg
voffset shifted inp dc 1m
gota vss out shifted inm 400n
vlevel level vss dc 0.6
rout out level 1g
.ends ota_bare
.subckt cap_cmim a b w=1u l=1u
c1 a b {w*l*1.5e-3}
.ends cap_cmim
