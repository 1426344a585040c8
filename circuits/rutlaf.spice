* Rutlaf analog top level

.include core.spice
.include bias.spice
.include vcm_ref.spice
.include buffer.spice
.include replica.spice
.include comparator.spice
.include sg13g2_stdcell.spice

* The calibration logic (cal_sar) drives the logic-side pins and reads cmp, retune and clk_lost.
.subckt rutlaf vin vout iref vstep vthr run rep_on az intg strobe step_low step_high hold code5 code4 code3 code2
+ code1 code0 cmp retune1 retune0 clk_lost vdd vss

* Enable and replica power
xrun_buf en run vdd vss sg13g2_buf_1
xrun_inv enb run vdd vss sg13g2_inv_1
xrep_buf rep_en rep_on vdd vss sg13g2_buf_1
xrep_inv rep_enb rep_on vdd vss sg13g2_inv_1

* Tuning code
xd5_buf d5 code5 vdd vss sg13g2_buf_1
xd5_inv d5b code5 vdd vss sg13g2_inv_1
xd4_buf d4 code4 vdd vss sg13g2_buf_1
xd4_inv d4b code4 vdd vss sg13g2_inv_1
xd3_buf d3 code3 vdd vss sg13g2_buf_1
xd3_inv d3b code3 vdd vss sg13g2_inv_1
xd2_buf d2 code2 vdd vss sg13g2_buf_1
xd2_inv d2b code2 vdd vss sg13g2_inv_1
xd1_buf d1 code1 vdd vss sg13g2_buf_1
xd1_inv d1b code1 vdd vss sg13g2_inv_1
xd0_buf d0 code0 vdd vss sg13g2_buf_1
xd0_inv d0b code0 vdd vss sg13g2_inv_1

* Replica phases and comparator strobe
xaz_buf az_a az vdd vss sg13g2_buf_1
xaz_inv azb az vdd vss sg13g2_inv_1
xintg_buf intg_a intg vdd vss sg13g2_buf_1
xintg_inv intgb intg vdd vss sg13g2_inv_1
xstrobe_buf strobe_a strobe vdd vss sg13g2_buf_1
xcmp_buf cmp decision vdd vss sg13g2_buf_1

* Re-tune step scale and vthr hold, loaded until their switches are drawn
xstep_low_buf step_low_a step_low vdd vss sg13g2_buf_1
xstep_high_buf step_high_a step_high vdd vss sg13g2_buf_1
xhold_buf hold_a hold vdd vss sg13g2_buf_1

* Tie the re-tune off and the clock-loss flag low until the detector is built
xretune1_tie retune1 vdd vss sg13g2_tielo
xretune0_tie retune0 vdd vss sg13g2_tielo
xclk_lost_tie clk_lost vdd vss sg13g2_tielo

* Analog blocks
xbias iref en enb d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b rep_en rep_enb
+ ib_rep2 ib_rep3 ib_rep4 ib_rep5 ib_rep6 ib_rep7 ib_rep8
+ ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 ib_rep ib_vcm ib_buf vdd vss bias
xvcm vthr vcm tap tap ib_vcm vdd vss vcm_ref
xcore vin v5 vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 en vdd vss core
xbuffer v5 vout vout ib_buf en vdd vss buffer
xreplica ramp vcm vthr vstep ib_rep ib_rep2 ib_rep3 ib_rep4 ib_rep5 ib_rep6 ib_rep7 ib_rep8
+ az_a azb intg_a intgb rep_en vdd vss replica
xcomparator vthr ramp strobe_a decision vdd vss comparator

* Estimated wire loads between blocks
xw_vcm vcm vss cparasitic c=60f
xw_vthr vthr vss cparasitic c=20f
xw_vstep vstep vss cparasitic c=10f
xw_ramp ramp vss cparasitic c=10f
xw_decision decision vss cparasitic c=3f
xw_en en vss cparasitic c=15f
xw_enb enb vss cparasitic c=15f
xw_rep_en rep_en vss cparasitic c=10f
xw_rep_enb rep_enb vss cparasitic c=10f
xw_az az_a vss cparasitic c=10f
xw_azb azb vss cparasitic c=10f
xw_intg intg_a vss cparasitic c=10f
xw_intgb intgb vss cparasitic c=10f
xw_strobe strobe_a vss cparasitic c=5f
xw_step_low step_low_a vss cparasitic c=10f
xw_step_high step_high_a vss cparasitic c=10f
xw_hold hold_a vss cparasitic c=5f
xw_d5 d5 vss cparasitic c=8f
xw_d4 d4 vss cparasitic c=8f
xw_d3 d3 vss cparasitic c=8f
xw_d2 d2 vss cparasitic c=8f
xw_d1 d1 vss cparasitic c=8f
xw_d0 d0 vss cparasitic c=8f
xw_d5b d5b vss cparasitic c=8f
xw_d4b d4b vss cparasitic c=8f
xw_d3b d3b vss cparasitic c=8f
xw_d2b d2b vss cparasitic c=8f
xw_d1b d1b vss cparasitic c=8f
xw_d0b d0b vss cparasitic c=8f
xw_ib_t1 ib_t1 vss cparasitic c=20f
xw_ib_12 ib_12 vss cparasitic c=20f
xw_ib_21 ib_21 vss cparasitic c=20f
xw_ib_23 ib_23 vss cparasitic c=20f
xw_ib_32 ib_32 vss cparasitic c=20f
xw_ib_34 ib_34 vss cparasitic c=20f
xw_ib_43 ib_43 vss cparasitic c=20f
xw_ib_45 ib_45 vss cparasitic c=20f
xw_ib_54 ib_54 vss cparasitic c=20f
xw_ib_t5 ib_t5 vss cparasitic c=20f
xw_ib_rep ib_rep vss cparasitic c=20f
xw_ib_rep2 ib_rep2 vss cparasitic c=20f
xw_ib_rep3 ib_rep3 vss cparasitic c=20f
xw_ib_rep4 ib_rep4 vss cparasitic c=20f
xw_ib_rep5 ib_rep5 vss cparasitic c=20f
xw_ib_rep6 ib_rep6 vss cparasitic c=20f
xw_ib_rep7 ib_rep7 vss cparasitic c=20f
xw_ib_rep8 ib_rep8 vss cparasitic c=20f
xw_ib_vcm ib_vcm vss cparasitic c=20f
xw_ib_buf ib_buf vss cparasitic c=20f
xw_v5 v5 vss cparasitic c=10f
.ends rutlaf
