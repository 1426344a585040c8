* Rutlaf filter core

.include ota_bare.spice

.subckt core vin v5 vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 en vdd vss

* Input termination and outer couplings
XT1 vin v1 v1 ib_t1 vdd vss xt1_da xt1_db xt1_nd xt1_sa xt1_sb ota_bare
X12 vcm v2 v1 ib_12 vdd vss x12_da x12_db x12_nd x12_sa x12_sb ota_bare
X21 v1 vcm v2 ib_21 vdd vss x21_da x21_db x21_nd x21_sa x21_sb ota_bare
X23 vcm v3 v2 ib_23 vdd vss x23_da x23_db x23_nd x23_sa x23_sb ota_bare

* Centre couplings
X32 v2 vcm v3 ib_32 vdd vss x32_da x32_db x32_nd x32_sa x32_sb ota_bare
X34 vcm v4 v3 ib_34 vdd vss x34_da x34_db x34_nd x34_sa x34_sb ota_bare

* Outer couplings and output termination
X43 v3 vcm v4 ib_43 vdd vss x43_da x43_db x43_nd x43_sa x43_sb ota_bare
X45 vcm v5 v4 ib_45 vdd vss x45_da x45_db x45_nd x45_sa x45_sb ota_bare
X54 v4 vcm v5 ib_54 vdd vss x54_da x54_db x54_nd x54_sa x54_sb ota_bare
XT5 vcm v5 v5 ib_t5 vdd vss xt5_da xt5_db xt5_nd xt5_sa xt5_sb ota_bare

* Node capacitors, each behind a series rppd
* The resistor puts a zero at about 1/(2 pi 300 ns), which cancels the lag of the OTA's internal poles at the cutoff.
XR1 v1 plate1 vss rppd w=0.5u l=72u $ about 37 kOhm, 10% above the tt lag with 8 pF
XC1 plate1 vss cap_cmim w=73.03u l=73.03u $ 8 pF at 1.5 fF/um2
XR2 v2 plate2 vss rppd w=0.5u l=72u $ as XR1
XC2 plate2 vss cap_cmim w=73.03u l=73.03u $ as XC1
XR3 v3 plate3 vss rppd w=0.5u l=72u $ as XR1
XC3 plate3 vss cap_cmim w=73.03u l=73.03u $ as XC1
XR4 v4 plate4 vss rppd w=0.5u l=72u $ as XR1
XC4 plate4 vss cap_cmim w=73.03u l=73.03u $ as XC1
XR5 v5 plate5 vss rppd w=0.5u l=72u $ as XR1, node 5 drives only the buffer
XC5 plate5 vss cap_cmim w=73.03u l=73.03u $ as XC1, pairs with C1 in the array

* Hold the nodes at vdd while en is low
* Without a DC path the nodes leave the whole circuit with no operating point at ff_cold.
* A PMOS is used because an NMOS with its gate at vss leaks 1 nA at ff_hot. Each plate follows its node through the rppd.
XH1 v1 en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 3.4 pA when off at ff_hot
XH2 v2 en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XH1
XH3 v3 en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XH1
XH4 v4 en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XH1
XH5 v5 en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XH1

.ends core
