* Replica integrator

.include ota.spice

.subckt replica out vcm vthr vstep ib az azb intg intgb vdd vss

* Filter OTA, auto-zeroed on gm during az
XOTA gp gm amp ib vdd vss ota

* Hold latch, set by intg and cleared by az
* run stays high from the start of intg to the next az, so that Ci stays on the
* OTA and its bottom plate on vss while the comparator decides.
XML1 l1 az vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the NMOS
XML2 run runb l1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XML1
XML3 run az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives six switch gates
XML4 run runb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XML3
XML5 l2 intg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XML1
XML6 runb run l2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XML1
XML7 runb intg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XML3
XML8 runb run vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XML3

* Auto-zero switches, equal on both inputs so that their charge cancels
XSPN gp az vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ near minimum for little charge
XSPP gp azb vcm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ balances the NMOS channel charge near 0.6 V
XSMN gm az amp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSPN
XSMP gm azb amp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSPP

* Step capacitors
* a = 2 Cs / (Cs + Ca + Cin), with Cin near 50 fF from the OTA gate and the switches.
* Retune a with the length of Ca alone, on both inputs.
XCSP gp xp cap_cmim w=30u l=30.2u $ Cs, 1.36 pF
XCAP gp vss cap_cmim w=30u l=57.64u $ Ca, 2.60 pF for a = 0.680, 4 pF in all keeps the sampled noise near 0.1 mV
XCSM gm xm cap_cmim w=30u l=30.2u $ as XCSP
XCAM gm vss cap_cmim w=30u l=57.64u $ as XCAP

* Step drive, xp up and xm down by vstep during intg
XSXP1 xp intgb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles 1.4 pF in a few ns
XSXP2 xp intg vstep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSXP1
XSXM1 xm intgb vstep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSXP1
XSXM2 xm intg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSXP1

* Integrating capacitor
XCI out bot cap_cmim w=73.03u l=73.03u $ the core's 8 pF unit

* Top plate to vcm during az, to the OTA while run is high
XSTVN out az vcm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ returns 3.2 pC well within az
XSTVP out azb vcm vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XSTAN out run amp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ carries only the ramp current
XSTAP out runb amp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ conducts near 0.6 V where the NMOS is weak

* Bottom plate to vthr during az, to vss while run is high
XSBT bot az vthr vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 pF in well under a microsecond
XSBS bot run vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XSBT

* Charge balance for vcm
* Returning Ci to vcm and vthr at the start of az pushes Ci vthr (3.2 pC) into vcm,
* which its reference cannot restore within az. An equal unit on vcm whose bottom plate
* falls from vthr to vss at the same edge draws that charge back. It rises again at the
* start of intg, when nothing samples vcm.
XCC vcm cbot cap_cmim w=73.03u l=73.03u $ same unit as XCI, so the charges match
XSCT cbot run vthr vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XSBT
XSCS cbot runb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XSBT

* Wire loads
XCW1 out vss cparasitic c=5f
XCW2 bot vss cparasitic c=30f
XCW3 cbot vss cparasitic c=30f
XCW4 gp vss cparasitic c=5f
XCW5 gm vss cparasitic c=5f
XCW6 xp vss cparasitic c=5f
XCW7 xm vss cparasitic c=5f
XCW8 amp vss cparasitic c=5f
XCW9 run vss cparasitic c=3f
XCW10 runb vss cparasitic c=3f
XCW11 vcm vss cparasitic c=10f
XCW12 vthr vss cparasitic c=10f
XCW13 vstep vss cparasitic c=5f

.ends replica
