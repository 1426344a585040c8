* Rutlaf output buffer

.subckt buffer in fb out ib en vdd vss

* Bias the tail at 30 times 25 nA
* The pair is PMOS because the kit's NMOS has too little output resistance in weak inversion for A0,
* and a PMOS source at 0.6 V plus its gate voltage still leaves the tail in saturation at ss_cold.
XPB ib ib vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sunk by the bias block, 25 nA, one tail unit
XPT tail ib vdd vdd sg13_lv_pmos w=120u l=4u ng=30 as=24p ad=22.8p ps=140u pd=131.4u $ 30 units of XPB, 0.75 uA settles a kick to 0.1% in 2 us at ss_hot
XPU ib en vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, holds the tail off while en is low

* Input pair, bulk on the common source
XP1 da in tail tail sg13_lv_pmos w=60u l=1.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ 90 um2, wide for a low gate voltage at ss_cold
XP2 out fb tail tail sg13_lv_pmos w=60u l=1.5u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ as XP1, 1.5u length for A0 at ff_hot

* Cascoded NMOS mirror
* Stacked diodes put da near 0.6 V, so the two pair devices see the same drain voltage and the systematic offset stays under 0.25 mV.
XNB1 xa xa vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong inversion for a low offset share, small for the mirror pole
XNC1 da da xa vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode diode, W/L of 1 stacks da to about 0.6 V at tt
XNB2 xb xa vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XNB1
XNC2 out da xb vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XNC1, sets the output resistance with XP2

* Output capacitor
XCO out vss cap_cmim w=23.09u l=23.09u $ 0.8 pF, keeps 60 degrees with vout open

* Hold vout at vdd while en is low
XH out en vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, as the core's XH1

* Local wiring
XCW_tail tail vss cparasitic c=60f $ the pair's n-well and its wiring
XCW_da da vss cparasitic c=3f
XCW_xa xa vss cparasitic c=2f
XCW_xb xb vss cparasitic c=2f
XCW_ib ib vss cparasitic c=5f
XCW_in in vss cparasitic c=5f
XCW_out out vss cparasitic c=20f
.ends buffer
