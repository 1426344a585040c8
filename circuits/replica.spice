* Replica integrator

.include replica_cell.spice

.subckt replica out vcm vthr vstep ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 az azb intg intgb on vdd vss

* Eight cells with their top plates joined
* Each cell has its own OTA, Ci, step and bank group, so the ramp follows the mean of eight G.
* gm and gm_gate are one net in every cell.
xcell1 out vcm vthr vstep ib1 az azb intg intgb on gm1 gm1 vdd vss replica_cell
xcell2 out vcm vthr vstep ib2 az azb intg intgb on gm2 gm2 vdd vss replica_cell
xcell3 out vcm vthr vstep ib3 az azb intg intgb on gm3 gm3 vdd vss replica_cell
xcell4 out vcm vthr vstep ib4 az azb intg intgb on gm4 gm4 vdd vss replica_cell
xcell5 out vcm vthr vstep ib5 az azb intg intgb on gm5 gm5 vdd vss replica_cell
xcell6 out vcm vthr vstep ib6 az azb intg intgb on gm6 gm6 vdd vss replica_cell
xcell7 out vcm vthr vstep ib7 az azb intg intgb on gm7 gm7 vdd vss replica_cell
xcell8 out vcm vthr vstep ib8 az azb intg intgb on gm8 gm8 vdd vss replica_cell

* Wires across the cells
XCW1 out vss cparasitic c=40f
XCW2 vcm vss cparasitic c=30f
XCW3 vthr vss cparasitic c=30f
XCW4 vstep vss cparasitic c=30f
XCW5 az vss cparasitic c=30f
XCW6 azb vss cparasitic c=30f
XCW7 intg vss cparasitic c=30f
XCW8 intgb vss cparasitic c=30f
XCW9 on vss cparasitic c=30f
XCW10 ib1 vss cparasitic c=3f
XCW11 ib2 vss cparasitic c=3f
XCW12 ib3 vss cparasitic c=3f
XCW13 ib4 vss cparasitic c=3f
XCW14 ib5 vss cparasitic c=3f
XCW15 ib6 vss cparasitic c=3f
XCW16 ib7 vss cparasitic c=3f
XCW17 ib8 vss cparasitic c=3f

.ends replica
