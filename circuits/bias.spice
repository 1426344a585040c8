* Rutlaf bias and tuning DAC

.subckt bias iref en enb d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b rep_on rep_onb
+ ib_rep2 ib_rep3 ib_rep4 ib_rep5 ib_rep6 ib_rep7 ib_rep8
+ ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 ib_rep ib_vcm ib_buf vdd vss

* Mirror the reference at a quarter
* Every NMOS mirror is cascoded, because the kit's long NMOS still gains about 20% of current from 0.2 V to 0.8 V of drain voltage in weak inversion.
XN0C iref iref ref vss sg13_lv_nmos w=8u l=10u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four fingers, one per 25 nA branch
XN0 ref ref vss vss sg13_lv_nmos w=4u l=40u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ narrow, so its drain sits above 5 UT at ff_hot, and 40 um2 for 2% matching
XN1 dac_low ref vss vss sg13_lv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of XN0
XN1C sink_dac iref dac_low vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of XN0C
XN2 vcm_low ref vss vss sg13_lv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of XN0
XN2C sink_vcm iref vcm_low vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of XN0C
XS1 sink_dac enb pref vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, since an NMOS with its gate at vss leaks nanoamperes at ff_hot
XS2 sink_vcm enb ib_vcm vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks under 8 pA when off at ff_hot

* Sink the buffer bias, fixed like ib_vcm
XN3 buf_low ref vss vss sg13_lv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of XN0
XN3C sink_buf iref buf_low vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of XN0C
XS3 sink_buf enb ib_buf vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XS2

* Set the DAC unit, 67 units of 0.373 nA
XP0 pref pref vdd vdd sg13_lv_pmos w=33.5u l=28u ng=67 as=6.44p ad=6.44p ps=59.76u pd=59.76u $ 67 DAC units, so code 32 gives 25 nA
XPU0 pref en vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, its leakage is 0.05% of the line at ff_hot

* Add the fixed part
XF sum pref vdd vdd sg13_lv_pmos w=17.5u l=28u ng=35 as=3.4p ad=3.4p ps=31.6u pd=31.6u $ 35 units, so code 0 gives 52%

* Steer the binary bits
* A cleared bit dumps its current to vss instead of stopping, so the reference line never moves with the code.
XB0 bit0 pref vdd vdd sg13_lv_pmos w=0.5u l=28u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit, 14 um2 keeps DNL sigma near 0.15 LSB, narrow for drain headroom
XA0 sum d0b bit0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XD0 vss d0 bit0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XB1 bit1 pref vdd vdd sg13_lv_pmos w=1u l=28u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ two units
XA1 sum d1b bit1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XD1 vss d1 bit1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XB2 bit2 pref vdd vdd sg13_lv_pmos w=2u l=28u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u $ four units
XA2 sum d2b bit2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XD2 vss d2 bit2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XB3 bit3 pref vdd vdd sg13_lv_pmos w=4u l=28u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u $ eight units
XA3 sum d3b bit3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XD3 vss d3 bit3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XB4 bit4 pref vdd vdd sg13_lv_pmos w=8u l=28u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u $ 16 units
XA4 sum d4b bit4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XD4 vss d4 bit4 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XB5 bit5 pref vdd vdd sg13_lv_pmos w=16u l=28u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u $ 32 units
XA5 sum d5b bit5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA
XD5 vss d5 bit5 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, passes at most 12 nA

* Mirror the sum eight times
XNDC sum sum sum_low vss sg13_lv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one finger of XNTC, cascode diode
XND sum_low sum_low vss vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one finger of XNT, narrow for drain headroom
XNT tail_low sum_low vss vss sg13_lv_nmos w=8u l=20u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ eight fingers, 200 nA at code 32
XNTC tail sum tail_low vss sg13_lv_nmos w=16u l=10u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ eight fingers of XNDC

* Set the tail unit, 64 units of 3.125 nA
* XPT carries 200 nA, so that the 30 pF line settles to 0.1 LSB within 45 us of a 16-code step.
XPT tail tail vdd vdd sg13_lv_pmos w=256u l=18u ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u $ 64 bank units, same geometry as the outputs
XPU1 tail en vdd vdd sg13_lv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, its leakage is negligible against 200 nA

* Source the tail currents
* Each output passes an enable switch and a replica switch, held on except for the replica, so that the replica and t1 see the same drops.
XM_t1 top_t1 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, 72 um2 each, so 12-unit groups match within 0.35%
XE_t1 mid_t1 enb top_t1 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_t1 ib_t1 vss mid_t1 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_12 top_12 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units
XE_12 mid_12 enb top_12 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_12 ib_12 vss mid_12 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_21 top_21 tail vdd vdd sg13_lv_pmos w=40u l=18u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 10 units
XE_21 mid_21 enb top_21 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_21 ib_21 vss mid_21 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_23 top_23 tail vdd vdd sg13_lv_pmos w=40u l=18u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 10 units
XE_23 mid_23 enb top_23 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_23 ib_23 vss mid_23 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_32 top_32 tail vdd vdd sg13_lv_pmos w=28u l=18u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u $ 7 units
XE_32 mid_32 enb top_32 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_32 ib_32 vss mid_32 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_34 top_34 tail vdd vdd sg13_lv_pmos w=28u l=18u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u $ 7 units
XE_34 mid_34 enb top_34 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_34 ib_34 vss mid_34 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_43 top_43 tail vdd vdd sg13_lv_pmos w=40u l=18u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 10 units
XE_43 mid_43 enb top_43 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_43 ib_43 vss mid_43 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_45 top_45 tail vdd vdd sg13_lv_pmos w=40u l=18u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 10 units
XE_45 mid_45 enb top_45 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_45 ib_45 vss mid_45 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_54 top_54 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units
XE_54 mid_54 enb top_54 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_54 ib_54 vss mid_54 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_t5 top_t5 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units
XE_t5 mid_t5 enb top_t5 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_t5 ib_t5 vss mid_t5 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ held on, matches XR_rep
XM_rep top_rep tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, placed beside XM_t1
XE_rep mid_rep enb top_rep vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow and long, leaks 7 pA when off at ff_hot
XR_rep ib_rep rep_onb mid_rep vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, small drop at 55 nA

* Source the other replica cells' tail currents
* Each cell has a 12-unit group like XM_rep, placed beside the core's 12-unit groups. All draw only while rep_on is high.
XM_rep2 top_rep2 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, as XM_rep
XE_rep2 mid_rep2 enb top_rep2 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XE_rep
XR_rep2 ib_rep2 rep_onb mid_rep2 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XR_rep
XM_rep3 top_rep3 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, as XM_rep
XE_rep3 mid_rep3 enb top_rep3 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XE_rep
XR_rep3 ib_rep3 rep_onb mid_rep3 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XR_rep
XM_rep4 top_rep4 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, as XM_rep
XE_rep4 mid_rep4 enb top_rep4 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XE_rep
XR_rep4 ib_rep4 rep_onb mid_rep4 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XR_rep
XM_rep5 top_rep5 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, as XM_rep
XE_rep5 mid_rep5 enb top_rep5 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XE_rep
XR_rep5 ib_rep5 rep_onb mid_rep5 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XR_rep
XM_rep6 top_rep6 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, as XM_rep
XE_rep6 mid_rep6 enb top_rep6 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XE_rep
XR_rep6 ib_rep6 rep_onb mid_rep6 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XR_rep
XM_rep7 top_rep7 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, as XM_rep
XE_rep7 mid_rep7 enb top_rep7 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XE_rep
XR_rep7 ib_rep7 rep_onb mid_rep7 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XR_rep
XM_rep8 top_rep8 tail vdd vdd sg13_lv_pmos w=48u l=18u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ 12 units, as XM_rep
XE_rep8 mid_rep8 enb top_rep8 vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as XE_rep
XR_rep8 ib_rep8 rep_onb mid_rep8 vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XR_rep

* Load the wires
XCW_iref iref vss cparasitic c=10f
XCW_pref pref vss cparasitic c=20f
XCW_sum sum vss cparasitic c=10f
XCW_tail tail vss cparasitic c=50f
XCW_vcm ib_vcm vss cparasitic c=5f
XCW_buf ib_buf vss cparasitic c=5f
XCW_t1 ib_t1 vss cparasitic c=5f
XCW_12 ib_12 vss cparasitic c=5f
XCW_21 ib_21 vss cparasitic c=5f
XCW_23 ib_23 vss cparasitic c=5f
XCW_32 ib_32 vss cparasitic c=5f
XCW_34 ib_34 vss cparasitic c=5f
XCW_43 ib_43 vss cparasitic c=5f
XCW_45 ib_45 vss cparasitic c=5f
XCW_54 ib_54 vss cparasitic c=5f
XCW_t5 ib_t5 vss cparasitic c=5f
XCW_rep ib_rep vss cparasitic c=5f
XCW_rep2 ib_rep2 vss cparasitic c=5f
XCW_rep3 ib_rep3 vss cparasitic c=5f
XCW_rep4 ib_rep4 vss cparasitic c=5f
XCW_rep5 ib_rep5 vss cparasitic c=5f
XCW_rep6 ib_rep6 vss cparasitic c=5f
XCW_rep7 ib_rep7 vss cparasitic c=5f
XCW_rep8 ib_rep8 vss cparasitic c=5f
.ends bias
