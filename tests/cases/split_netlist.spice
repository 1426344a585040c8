* Split test netlist

.subckt ota inp inm out ib vdd vss
XMTA1 xa ib vss vss sg13_lv_nmos w=1u l=10u $ tail
XMIA da inp xa vss sg13_lv_nmos w=6u l=2u
XMPA da da vdd vdd sg13_lv_pmos w=3u l=3u
XMNO1 out da vss vss sg13_lv_nmos w=0.3u l=10u
XCW1 out vss cparasitic c=3f
.ends ota

.subckt core in out ib vdd vss
X1 in out out ib vdd vss ota
XC1 out vss cap_cmim w=73.03u l=73.03u
.ends core

.subckt rutlaf in out ib
+ vdd vss
xcore in out ib vdd vss core
xbuf out2 out vdd vss sg13g2_buf_1
.ends rutlaf
