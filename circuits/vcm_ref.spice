* Rutlaf common-mode reference

.subckt vcm_ref vthr vcm tap fb ib vdd vss

* Bias the tail at eighteen times 25 nA
XPB ib ib vdd vdd sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sunk by the bias block, 25 nA
XPT tail ib vdd vdd sg13_lv_pmos w=72u l=10u ng=18 as=14.4p ad=13.68p ps=87.2u pd=78.84u $ 18 fingers of XPB, 450 nA: settles the replica's 33 pF of gp with the 15 pF decoupling within the start-up wait

* Compare vthr with the tap
* The pair's bulk is at vdd so that body effect lifts the tail and keeps XP2 saturated with vcm at 0.6 V at ff_hot.
XP1 mirror vthr tail vdd sg13_lv_pmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ small, so its gate adds little to the tap
XP2 vcm fb tail vdd sg13_lv_pmos w=5u l=5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ same as XP1

* Mirror to the output at 12 : 13
* The output side sinks a thirteenth less than the input side, so that 17.3 nA is left for the divider at zero input.
* That current sits inside the divider's spread over the corners (11 to 22 nA at 0.6 V), which keeps vcm within a few mV.
XN1 mirror mirror vss vss sg13_lv_nmos w=1.95u l=80u ng=13 as=0.387p ad=0.399p ps=7.26u pd=7.42u $ 13 units, near moderate inversion against drain-voltage pull
XN2 vcm mirror vss vss sg13_lv_nmos w=1.8u l=80u ng=12 as=0.387p ad=0.342p ps=7.26u pd=6.36u $ twelve units of XN1

* Divide vcm by 1.5
XR1 vcm tap vss rhigh w=0.5e-6 l=40.5e-6 b=99 $ top segment, 40 MOhm in all keeps the divider near 15 nA
XR2 tap lower vss rhigh w=0.5e-6 l=40.5e-6 b=99 $ bottom, first half
XR3 lower vss vss rhigh w=0.5e-6 l=40.5e-6 b=99 $ bottom, second half

* Bypass the divider
* XC3 is 0.48 pF short of a unit because the rhigh segments and the XP2 gate already load the tap by that much.
* A mismatch here leaves a slow start-up tail with the time constant of XR1 and XC1 plus XC2 (53 us).
XC1 vcm tap cap_cmim w=36.5e-6 l=36.5e-6 $ 2 pF, 4 pF across the top filters the divider noise
XC2 vcm tap cap_cmim w=36.5e-6 l=36.5e-6 $ 2 pF, same unit as XC1
XC3 tap vss cap_cmim w=27.7e-6 l=36.5e-6 $ 1.52 pF, trimmed for the tap parasitics

* Decouple vcm
* XC4 and XC5 set the dominant pole: the loop crosses unity at 21 to 30 kHz with 85 degrees of margin over the corners.
* cal_sar holds az high from power-up through the start-up wait, so the replica's gp nodes (eight of 4.1 pF) sit on vcm too.
XC4 vcm vss cap_cmim w=70.71e-6 l=70.71e-6 $ 7.5 pF, two units give the 15 pF that keeps the crossing below 30 kHz
XC5 vcm vss cap_cmim w=70.71e-6 l=70.71e-6 $ as XC4, since one MIM device may be 5625 um2 at most

* Load the wires
XCW_tail tail vss cparasitic c=3f
XCW_mirror mirror vss cparasitic c=3f
XCW_vcm vcm vss cparasitic c=20f
XCW_tap tap vss cparasitic c=10f
XCW_fb fb vss cparasitic c=5f
XCW_ib ib vss cparasitic c=5f
.ends vcm_ref
