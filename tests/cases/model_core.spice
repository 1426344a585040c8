* Core in the form Magic extracts it, with unequal wiring on each node
.subckt core vin v5 vcm ib_t1 vdd vss
X1 v1 plate1 vss rppd l=72u w=0.5u
X2 plate1 vss cap_cmim l=73.03u w=73.03u
X3 v2 plate2 vss rppd l=72u w=0.5u
X4 plate2 vss cap_cmim l=73.03u w=73.03u
X5 plate3 v3 vss rppd l=72u w=0.5u
X6 vss plate3 cap_cmim l=70u w=70u
X7 v4 plate4 vss rppd l=72u w=0.5u
X8 plate4 vss cap_cmim l=73.03u w=73.03u
X9 plate5 v5 vss rppd l=72u w=0.5u
X10 plate5 vss cap_cmim l=73.03u w=73.03u
X11 v1 vin v1 vss sg13_lv_nmos w=5u l=2u
Cw1 v1 vss 10f
Cw2 plate1 vss 2e-15
Cw3 v1 v2 1f
Cw4 vdd v2 20f
Cw5 v3 vss 0.03p
Cw6 plate4 vdd 4f
Cw7 v4 en 3.5e-15
Cw8 v5 vss 50f
Cw9 plate5 v5 0.5f
Cw10 vin vss 99f
.ends core
