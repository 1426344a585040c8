* Core whose node 2 plate carries two MIMs
.subckt core vin v5 vcm vdd vss
X1 v1 plate1 vss rppd l=72u w=0.5u
X2 plate1 vss cap_cmim l=73.03u w=73.03u
X3 v2 plate2 vss rppd l=72u w=0.5u
X4 plate2 vss cap_cmim l=73.03u w=73.03u
X4b plate2 vss cap_cmim l=10u w=10u
X5 v3 plate3 vss rppd l=72u w=0.5u
X6 plate3 vss cap_cmim l=73.03u w=73.03u
X7 v4 plate4 vss rppd l=72u w=0.5u
X8 plate4 vss cap_cmim l=73.03u w=73.03u
X9 v5 plate5 vss rppd l=72u w=0.5u
X10 plate5 vss cap_cmim l=73.03u w=73.03u
.ends core
