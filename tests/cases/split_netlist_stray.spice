* Split test netlist with an ungrouped OTA device

.subckt ota inp inm out ib vdd vss
XMTA1 xa ib vss vss sg13_lv_nmos w=1u l=10u
XSPARE out inp vss vss sg13_lv_nmos w=1u l=1u
.ends ota
