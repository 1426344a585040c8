* Rutlaf filter core

.include ota.spice

.subckt core vin vout vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 vdd vss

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
X45 vcm vout v4 ib_45 vdd vss ota
X54 v4 vcm vout ib_54 vdd vss ota
XT5 vcm vout vout ib_t5 vdd vss ota

* Node capacitors, each behind a series rppd
* The resistor puts a zero at about 1/(2 pi 300 ns), which cancels the lag of the OTA's internal poles at the cutoff.
* Node 5 takes a longer resistor because the ADC's 2 pF sits on vout directly and only C5 sees the zero.
XR1 v1 plate1 vss rppd w=0.5u l=72u $ about 37 kOhm, 10% above the tt lag with 8 pF
XC1 plate1 vss cap_cmim w=73.03u l=73.03u $ 8 pF at 1.5 fF/um2
XR2 v2 plate2 vss rppd w=0.5u l=72u $ about 37 kOhm, 10% above the tt lag with 8 pF
XC2 plate2 vss cap_cmim w=73.03u l=73.03u $ 8 pF at 1.5 fF/um2
XR3 v3 plate3 vss rppd w=0.5u l=72u $ about 37 kOhm, 10% above the tt lag with 8 pF
XC3 plate3 vss cap_cmim w=73.03u l=73.03u $ 8 pF at 1.5 fF/um2
XR4 v4 plate4 vss rppd w=0.5u l=72u $ about 37 kOhm, 10% above the tt lag with 8 pF
XC4 plate4 vss cap_cmim w=73.03u l=73.03u $ 8 pF at 1.5 fF/um2
XR5 vout plate5 vss rppd w=0.5u l=128u $ about 65 kOhm, same zero through C5 alone
XC5 plate5 vss cap_cmim w=63.25u l=63.25u $ 6 pF, the ADC adds 2 pF

* Wiring across the array
XCW1 v1 vss cparasitic c=40f
XCW2 v2 vss cparasitic c=40f
XCW3 v3 vss cparasitic c=40f
XCW4 v4 vss cparasitic c=40f
XCW5 vout vss cparasitic c=40f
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

.ends core
