Rutlaf model parameters, whole-filter response at a held code
.include ../../circuits/rutlaf.spice

.param hold=1 held_code=32 tramp=5u

* Supply and references, held at their levels
.include ../supply.spice

* Input through the source resistance, ADC sampling capacitor in track
vsignal signal 0 dc 0.6 ac 1
rsource signal vin 10k
cadc vout 0 2p

xdut vin vout iref vstep vthr run rep_on az intg strobe step_low step_high thr_hold code5 code4 code3 code2 code1 code0
+ cmp retune1 retune0 clk_lost vdd 0 rutlaf

* Logic pins as after calibration, with the code held
.include ../held_code.spice

.control
set wr_singlescale
set wr_vecnames

* Solve the operating point at reltol 1e-3, as the cal testbench does, because Newton fails at 1e-4 at ss_cold
echo "filter_ac: response at the held code"
option reltol=1e-3
op
wrdata filter_dc.txt v(vin) v(vout)
ac dec 200 1 100k
let gain_db = db(v(vout) / v(vin))
wrdata filter_ac.txt gain_db
.endc

.end
