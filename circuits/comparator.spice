* StrongARM comparator

.subckt comparator inp inm clk outp vdd vss

* Strobe inverter
XMCN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives 10 fF of gates and the kick caps
XMCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS for equal edges

* Tail switch and limiter
* The limiter keeps the pair near weak inversion, which roughly halves the
* channel charge that the pair draws from inp and inm at the strobe.
XMT1 tmid clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch, small against the limiter
XMT2 tail vss tmid vdd sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ near 0.4 uA at tt

* Input pair
XMI1 di1 inp tail vdd sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 30 um2 for 0.57 mV offset sigma, wide for less kickback
XMI2 di2 inm tail vdd sg13_lv_pmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XMI1

* Kick compensation
* The pair draws a few fC from each input at the strobe, which reads as an offset because
* inp (vthr through 10 kOhm) and inm (the top plate of Ci) recover differently. These pull
* the same charge back through the falling clkb, which keeps the nominal offset within
* 0.15 mV at tt, ss_cold and ff_hot.
XCKP inp clkb cap_cmim w=1.75u l=1.75u $ 4.9 fF, tuned on the nominal offset at tt
XCKM inm clkb cap_cmim w=1.75u l=1.75u $ as XCKP

* Cross-coupled latch
XMP1 o1 o2 di1 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ refers 0.03 of its offset to the input
XMP2 o2 o1 di2 vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMP1
XMN1 o1 o2 vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow and long, 0.08 mV at the input
XMN2 o2 o1 vss vss sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMN1

* Reset to vss while clk is low
* Long channels keep the off-state leakage far below the starved tail current.
XMR1 di1 clkb vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.1 mV at the input
XMR2 di2 clkb vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMR1
XMR3 o1 clkb vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMR1
XMR4 o2 clkb vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMR1

* Output latch of two NOR gates
XMSP1 sp1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice the NMOS
XMSP2 outp outn sp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XMSP1
XMSN1 outp o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one sg13g2_buf_1 input and the latch
XMSN2 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMSN1
XMSP3 sp2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMSP1
XMSP4 outn outp sp2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMSP2
XMSN3 outn o2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XMSN1
XMSN4 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of XMSN2

* Wire loads
XCW1 inp vss cparasitic c=5f
XCW2 inm vss cparasitic c=5f
XCW3 clk vss cparasitic c=3f
XCW4 clkb vss cparasitic c=5f
XCW5 tail vss cparasitic c=2f
XCW6 di1 vss cparasitic c=2f
XCW7 di2 vss cparasitic c=2f
XCW8 o1 vss cparasitic c=3f
XCW9 o2 vss cparasitic c=3f
XCW10 outn vss cparasitic c=2f
XCW11 outp vss cparasitic c=3f

.ends comparator
