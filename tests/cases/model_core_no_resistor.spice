* Core whose node 4 capacitor sits on the node without its resistor
.subckt core vin v5 vcm vdd vss
X1 v1 plate1 vss rppd l=72u w=0.5u
X2 plate1 vss cap_cmim l=73.03u w=73.03u
X3 v2 plate2 vss rppd l=72u w=0.5u
X4 plate2 vss cap_cmim l=73.03u w=73.03u
X5 v3 plate3 vss rppd l=72u w=0.5u
X6 plate3 vss cap_cmim l=73.03u w=73.03u
X8 v4 vss cap_cmim l=73.03u w=73.03u
X9 v5 plate5 vss rppd l=72u w=0.5u
X10 plate5 vss cap_cmim l=73.03u w=73.03u
.ends core
