* Rutlaf filter core

.include ota.spice

.subckt core vin v5 vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 en vdd vss

* Input termination and outer couplings
XT1 vin v1 v1 ib_t1 vdd vss ota
X12 vcm v2 v1 ib_12 vdd vss ota
X21 v1 vcm v2 ib_21 vdd vss ota
X23 vcm v3 v2 ib_23 vdd vss ota

* Centre couplings
X32 v2 vcm v3 ib_32 vdd vss ota
X34 vcm v4 v3 ib_34 vdd vss ota

* Outer couplings and output termination
X43 v3 vcm v4 ib_43 vdd vss ota
X45 vcm v5 v4 ib_45 vdd vss ota
X54 v4 vcm v5 ib_54 vdd vss ota
XT5 vcm v5 v5 ib_t5 vdd vss ota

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

* Wiring across the array
XCW1 v1 vss cparasitic c=40f
XCW2 v2 vss cparasitic c=40f
XCW3 v3 vss cparasitic c=40f
XCW4 v4 vss cparasitic c=40f
XCW5 v5 vss cparasitic c=40f
XCWCM vcm vss cparasitic c=50f
XCWIN vin vss cparasitic c=20f

* Bias wiring
XCB1 ib_t1 vss cparasitic c=5f
XCB2 ib_12 vss cparasitic c=5f
XCB3 ib_21 vss cparasitic c=5f
XCB4 ib_23 vss cparasitic c=5f
XCB5 ib_32 vss cparasitic c=5f
XCB6 ib_34 vss cparasitic c=5f
XCB7 ib_43 vss cparasitic c=5f
XCB8 ib_45 vss cparasitic c=5f
XCB9 ib_54 vss cparasitic c=5f
XCB10 ib_t5 vss cparasitic c=5f
XCEN en vss cparasitic c=10f

.ends core
