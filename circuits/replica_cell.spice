* Replica integrator cell

.include ota.spice

.subckt replica_cell out vcm vthr vstep ib az azb intg intgb on gm gm_gate vdd vss

* Filter OTA, auto-zeroed on gm during az
* gm_gate is the OTA's inverting input. The replica joins it to gm, and replica_loop breaks the auto-zero loop there.
XOTA gp gm_gate amp ib vdd vss ota

* Hold latch, set by intg and cleared by az
* run stays high from the start of intg to the next az, so that Ci stays on the
* OTA and its bottom plate on vthr while the comparator decides.
XML1 l1 az vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the NMOS
XML2 run runb l1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XML1
XML3 run az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives three switch gates and the latch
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
* a = 2 Cs / (Cs + Ca + Cin), with Cin near 48 fF from the OTA gate and the switches.
* Retune a with the length of Ca alone, on both inputs.
XCSP gp xp cap_cmim w=30u l=30.2u $ Cs, 1.36 pF
XCAP gp vss cap_cmim w=30u l=60.09u $ Ca, 2.71 pF for a = 0.662, which centres the calibrated cutoff at tt. 4.1 pF in all keeps the sampled noise near 0.1 mV
XCSM gm xm cap_cmim w=30u l=30.2u $ as XCSP
XCAM gm vss cap_cmim w=30u l=60.09u $ as XCAP

* Step drive, xp down and xm up by vstep during intg, so that the OTA sinks
XSXP1 xp intgb vstep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ settles 1.4 pF in a few ns
XSXP2 xp intg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSXP1
XSXM1 xm intgb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSXP1
XSXM2 xm intg vstep vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XSXP1

* Integrating capacitor
XCI out bot cap_cmim w=73.03u l=73.03u $ the core's 8 pF unit

* Empty Ci to vss during az
* Ci takes its 3.2 pC from vthr only after az, in the window below. Drawn during az, that
* charge dips vthr through the host's 10 kOhm, vcm_ref passes the dip to vcm, and the
* OTA's auto-zero lags vcm's recovery by 0.25 mV at the end of az.
* The top plate is shorted to the bottom plate, not to vss, because during the ramp the
* bottom plate sits at vthr and holds the short off with -0.4 V on its gate. A switch to
* vss leaked 0.45 nA from the top plate at ff_hot.
XSTZ1 out az tz vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow for little leakage in the gap, empties Ci in 0.3 us
XSTZ2 tz az bot vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSTZ1, a stack of two off devices in the gap
XSBS bot runb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 pF in well under a microsecond

* Open a window of about 6 us when az falls
* The window must close well before intg rises, half a period later, so that the top
* plate is released before its bottom plate moves. It must also last seven time constants
* of the host's 10 kOhm on vthr into the joined Ci of every cell (0.65 us with eight cells).
XMW1 wait az vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, sets the window
XMW2 wait az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears wait within az
XCWAIT wait vss cap_cmim w=25u l=37.5u $ 1.41 pF, with XMW1 sets the window
XMG1 window1 az vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the NMOS
XMG2 window wait window1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMG1
XMG3 window az vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one switch gate
XMG4 window wait vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMG3

* Charge the top plate to vthr in the window
XSTV out window vthr vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ adds little to the host's 10 kOhm

* Connect Ci to the OTA and vthr while run is high
* The NMOS path is split, and its middle held at vthr while run is low, so that the device on
* the OTA side sees -0.4 V on its gate. With the top plate at vss during az, a single device
* leaked 0.2 nA from the OTA output at ff_hot, which the auto-zero stored as an offset and
* the ramp then lost.
XSTAN1 out run mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ carries only the ramp current
XSTAN2 mid run amp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSTAN1
XSTM mid runb vthr vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XSTAN1, its leakage comes from vthr
XSTAP out runb amp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ conducts near 0.8 V where the NMOS is weak
XSBT bot run vthr vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8 pF in well under a microsecond

* Hold the OTA output at vdd while the replica is off
* With az high the hold also defines gm. The OTA drives amp whenever on is high, so the 3.4 pA of leakage at ff_hot is negligible.
XHA amp on vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, as the core's holds

* Wire loads
XCW1 out vss cparasitic c=5f
XCW2 bot vss cparasitic c=30f
XCW3 tz vss cparasitic c=2f
XCW16 mid vss cparasitic c=2f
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
XCW14 wait vss cparasitic c=3f
XCW15 window vss cparasitic c=3f

.ends replica_cell
