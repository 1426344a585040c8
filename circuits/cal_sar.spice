* Calibration logic, co-simulated

* The logic runs in Icarus through ngspice's d_cosim until the flow gives its gate netlist.
* Its bridges stand for the logic's own input and output cells, and every analog node that
* it drives is reached through a kit cell in rutlaf.
.subckt cal_sar clk en cmp retune1 retune0 clk_lost run rep_on az intg strobe step_low step_high hold done
+ code5 code4 code3 code2 code1 code0 vdd vss

* Sense the inputs at half the supply
ainputs [clk en cmp retune1 retune0 clk_lost] [clk_d en_d cmp_d retune1_d retune0_d clk_lost_d] cal_sar_input
.model cal_sar_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

* Run the logic
alogic [clk_d en_d cmp_d retune1_d retune0_d clk_lost_d]
+ [run_d rep_on_d az_n intg_d strobe_d step_low_d step_high_d hold_d done_d c5_n c4_d c3_d c2_d c1_d c0_d] cal_sar_logic
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]

* Restore the outputs that cross inverted
ainvert_az az_n az_d cal_sar_restore
ainvert_c5 c5_n c5_d cal_sar_restore
.model cal_sar_restore d_inverter rise_delay=10p fall_delay=10p

* Drive the outputs with cell-like edges
aoutputs [run_d rep_on_d az_d intg_d strobe_d step_low_d step_high_d hold_d done_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [run rep_on az intg strobe step_low step_high hold done code5 code4 code3 code2 code1 code0] cal_sar_output
.model cal_sar_output dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.ends cal_sar
