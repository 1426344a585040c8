Rutlaf distortion after calibration
.include ../circuits/rutlaf.spice
.include ../circuits/cal_sar.spice

.param hold=0
.param period={1/32768} ten=20u tramp=5u clocks=90

* Supply and references
.include supply.spice

* 100 mV peak-to-peak at 1 kHz through the source resistance
vsignal_dc signal_dc 0 dc 0.6 pwl(0 0 {tramp} 0.6)
vsignal signal signal_dc sin(0 50m 1k)
rsource signal vin 10k

* ADC sampling capacitor in track
cadc vout 0 2p

* Enable and a clock that the host stops once done is seen
* The host gives at most 90 clock periods, so that no clock edge breaks up the time steps of the tone
ven_source en_source 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_source en 1k
vclk_free clk_free 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period} {clocks})
bclk clk_source 0 v = v(clk_free) * (v(done) < {0.5*vdd} ? 1 : 0)
rclk clk_source clk 1k
cclk clk 0 5f

xdut vin vout iref vstep vthr run rep_on az intg strobe step_low step_high thr_hold code5 code4 code3 code2 code1 code0
+ cmp retune1 retune0 clk_lost vdd 0 rutlaf
xlogic clk en cmp retune1 retune0 clk_lost run rep_on az intg strobe step_low step_high thr_hold done
+ code5 code4 code3 code2 code1 code0 vdd 0 cal_sar

.control
set wr_singlescale
set wr_vecnames

* Calibrate, then record the tone on a fine step
* Keep ngspice's usual trtol of 7, which it cuts to 1 for the logic's code models
* At 1 the cal run took about a quarter more time points for the same figures.
set xtrtol=7
tran 100n 7.5m 0 1u
let vdd_level = v(vdd)
wrdata thd_tran.txt v(done) v(vin) v(vout) vdd_level
.endc

.end
