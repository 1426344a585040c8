* Rutlaf OTA without wire loads

* The last five ports are inner nodes, brought out so that a schematic user can load them.
.subckt ota_bare inp inm out ib vdd vss da db nd sa sb

* Tail reference, a self-cascode diode of two bottom units
* Each bottom unit is four 1u/10u devices in series, so it runs in moderate inversion with 40 um2 of gate.
* The tops are 80 times stronger, which holds the bottoms at 0.11 V to 0.15 V of drain voltage from ss_cold to ff_hot.
XMR1A xr ib mr1a vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 1/4
XMR1B mr1a ib mr1b vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 2/4
XMR1C mr1b ib mr1c vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 3/4
XMR1D mr1c ib vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 4/4
XMR2A xr ib mr2a vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second bottom unit, 1/4
XMR2B mr2a ib mr2b vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second bottom unit, 2/4
XMR2C mr2b ib mr2c vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second bottom unit, 3/4
XMR2D mr2c ib vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second bottom unit, 4/4
XMRC1 ib ib xr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ top unit, W/L 80 times the bottom's
XMRC2 ib ib xr vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ top unit

* Split tail, one unit each
XMTA1 xa ib mta1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 1/4
XMTA2 mta1 ib mta2 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 2/4
XMTA3 mta2 ib mta3 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 3/4
XMTA4 mta3 ib vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 4/4
XMTCA sa ib xa vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ top unit
XMTB1 xb ib mtb1 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 1/4
XMTB2 mtb1 ib mtb2 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 2/4
XMTB3 mtb2 ib mtb3 vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 3/4
XMTB4 mtb3 ib vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom unit, 4/4
XMTCB sb ib xb vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ top unit

* Input pair
XMIA da inp sa vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ weak inversion, 12 um2 against 36 fF of input load
XMIB db inm sb vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XMIA

* Degeneration, one triode device per input, in parallel
* W/L is 0.83 of the pair's, where the cubic term of the output current cancels in simulation.
XMDA sa inp sb vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ tuned for zero HD3
XMDB sb inm sa vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as XMDA

* Diode loads and their 1:1 mirrors
XMPA da da vdd vdd sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 9 um2, trades offset and flicker against the diode pole
XMPO out da vdd vdd sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMPA, 3u length for output resistance
XMPB db db vdd vdd sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMPA
XMPM nd db vdd vdd sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XMPA

* Output mirror, cascoded from the tail reference
* The bottoms are narrow so that nd stays above the cascode sources at ff_hot, where the kit's NMOS threshold is near zero.
XMND1 xd nd mnd vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ W/L 1/67 in all, 1/2
XMND2 mnd nd vss vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2/2
XMNDC nd ib xd vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ density of a reference top, so xd follows xr
XMNO1 xo nd mno vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMND1
XMNO2 mno nd vss vss sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as XMND2
XMNOC out ib xo vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XMNDC

.ends ota_bare
