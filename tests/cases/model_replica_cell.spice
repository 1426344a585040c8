* Replica cell reduced to its capacitors, twice defined as in a netlist that holds replica too
.subckt replica_cell out vcm vthr vstep ib az azb intg intgb on gm gm_gate vdd vss
XCSP gp xp cap_cmim w=30u l=30.2u
XCAP gp vss cap_cmim w=30u l=60.09u
XCSM gm xm cap_cmim w=30u l=30.2u
XCAM gm vss cap_cmim w=30u l=60.09u
XCI out bot cap_cmim w=73.03u l=73.03u
XCW4 gp vss cparasitic c=5f
XCW5 gm vss cparasitic c=5f
XCW6 xp vss cparasitic c=7f
.ends replica_cell
.subckt replica_cell out vcm vthr vstep ib az azb intg intgb on gm gm_gate vdd vss
XCI out bot cap_cmim w=10u l=10u
.ends replica_cell
