Rutlaf restarts of the calibration
.include ../circuits/rutlaf.spice
.include ../circuits/cal_sar.spice

.param hold=0 held_code=32
.param period={1/32768} edge=10n tramp=5u

* Timeline of en and of the host's clock stop
* Search 1 runs from t_on1. The clock stops at done, en falls for 100 us, and search 2 runs.
* Search 3 is cut by a clock stop inside its first integration window, then en falls and rises.
* Search 5 is cut by a 15 us en pulse inside its first trial.
.param t_on1=20u t_off1=2.5m t_on2=2.6m
.param t_off2=5.05m t_on3=5.1m
.param t_stop={5.1m+14.3*period} t_off3=5.85m t_on4=5.9m
.param t_off4=8.35m t_on5=8.4m
.param t_pulse={8.4m+14.3*period} t_on6={8.4m+14.3*period+15u}

* Supply and references
.include supply.spice

* Quiet input through the source resistance
vsignal_dc signal_dc 0 dc 0.6 pwl(0 0 {tramp} 0.6)
vsignal signal signal_dc dc 0 ac 1
rsource signal vin 10k

* ADC sampling capacitor in track
cadc vout 0 2p

* Drive en through the timeline
ven_source en_source 0 pwl(0 0 {t_on1} 0 {t_on1+edge} {vdd}
+ {t_off1} {vdd} {t_off1+edge} 0 {t_on2} 0 {t_on2+edge} {vdd}
+ {t_off2} {vdd} {t_off2+edge} 0 {t_on3} 0 {t_on3+edge} {vdd}
+ {t_off3} {vdd} {t_off3+edge} 0 {t_on4} 0 {t_on4+edge} {vdd}
+ {t_off4} {vdd} {t_off4+edge} 0 {t_on5} 0 {t_on5+edge} {vdd}
+ {t_pulse} {vdd} {t_pulse+edge} 0 {t_on6} 0 {t_on6+edge} {vdd})
ren en_source en 1k

* Run the clock while en is high and done low, except in the host's stop
vclk_free clk_free 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period})
vstop stop 0 pwl(0 0 {t_stop} 0 {t_stop+edge} 1 {t_on4} 1 {t_on4+edge} 0)
bclk clk_source 0 v = v(clk_free) * (v(done) < {0.5*vdd} ? 1 : 0) * (v(en) > {0.5*vdd} ? 1 : 0) * (v(stop) < 0.5 ? 1 : 0)
rclk clk_source clk 1k
cclk clk 0 5f

xdut vin vout iref vstep vthr run rep_on az intg strobe step_low step_high thr_hold code5 code4 code3 code2 code1 code0
+ cmp retune1 retune0 clk_lost vdd 0 rutlaf

* Logic in the loop, or the last code held for the AC run
.if (hold == 0)
xlogic clk en cmp retune1 retune0 clk_lost run rep_on az intg strobe step_low step_high thr_hold done
+ code5 code4 code3 code2 code1 code0 vdd 0 cal_sar
.else
.include held_code.spice
.endif

.control
set wr_singlescale
set wr_vecnames

* Run every search of the timeline
echo "restart: five en rises, a clock stop and an en pulse"
* Keep ngspice's usual trtol of 7, which it cuts to 1 for the logic's code models
* At 1 the cal run took about a quarter more time points for the same figures.
set xtrtol=7
tran 200n 11.4m 0 2u
let vdd_level = v(vdd)
wrdata restart_tran.txt v(clk) v(en) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) vdd_level
let last = length(time) - 1
let half = vdd_level[last] / 2
let final_code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let final_code = final_code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo final code $&final_code

* Solve the held-code operating point at reltol 1e-3. At 1e-4 Newton, gmin and source stepping
* fail at ss, 1.08 V, 0 C with bcs passives, and the 10 us transient fallback leaves vcm near
* 15 mV. At tt, 1e-3 moves the cutoff by 0.24 Hz.
* Hold the last code for the response
alterparam hold=1
alterparam held_code=$&final_code
reset
option reltol=1e-3
ac dec 100 1 100k
let gain_db = db(v(vout) / v(vin))
wrdata restart_ac.txt gain_db
.endc

.end
