Rutlaf cutoff drift at a held code
.include ../circuits/rutlaf.spice
.include ../circuits/cal_sar.spice

.param hold=0 held_code=32
.param period={1/32768} ten=20u tramp=5u clocks=90

* Supply and references
.include supply.spice

* Quiet input through the source resistance
vsignal_dc signal_dc 0 dc 0.6 pwl(0 {hold*0.6} {tramp} 0.6)
vsignal signal signal_dc dc 0 ac 1
rsource signal vin 10k

* ADC sampling capacitor in track
cadc vout 0 2p

* Enable and a clock that the host stops once done is seen
* The host gives at most 90 clock periods, so that no clock edge breaks up the time steps after done
ven_source en_source 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_source en 1k
vclk_free clk_free 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period} {clocks})
bclk clk_source 0 v = v(clk_free) * (v(done) < {0.5*vdd} ? 1 : 0)
rclk clk_source clk 1k
cclk clk 0 5f

xdut vin vout iref vstep vthr run rep_on az intg strobe step_low step_high thr_hold code5 code4 code3 code2 code1 code0
+ cmp retune1 retune0 clk_lost vdd 0 rutlaf

* Logic in the loop, or the code held for the AC runs
.if (hold == 0)
xlogic clk en cmp retune1 retune0 clk_lost run rep_on az intg strobe step_low step_high thr_hold done
+ code5 code4 code3 code2 code1 code0 vdd 0 cal_sar
.else
.include held_code.spice
.endif

.control
* Calibrate at the corner of the header
* Keep ngspice's usual trtol of 7, which it cuts to 1 for the logic's code models
set xtrtol=7
tran 100n 2.6m 0 2u
let last = length(time) - 1
let half = v(vdd)[last] / 2
if v(done)[last] lt half
  echo "drift: calibration did not finish"
  quit 1
end
let final_code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let final_code = final_code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo "drift_code = $&final_code"
alterparam hold=1
alterparam held_code=$&final_code

* Solve the held-code operating point at reltol 1e-3. At 1e-4 Newton, gmin and source stepping
* fail at ss, 1.08 V, 0 C with bcs passives, and the 10 us transient fallback leaves vcm near
* 15 mV. At tt, 1e-3 moves the cutoff by 0.24 Hz.
* Hold the code and sweep the temperature, then the supply
alterparam vdd=1.2
reset
option reltol=1e-3
option temp=27
ac dec 100 1 100k
meas ac reference find vdb(vout) at=1
let target = reference - 3
meas ac f3db when vdb(vout)=$&target fall=1
echo "drift_f3db_nominal = $&f3db"

alterparam vdd=1.2
reset
option reltol=1e-3
option temp=0
ac dec 100 1 100k
meas ac reference find vdb(vout) at=1
let target = reference - 3
meas ac f3db when vdb(vout)=$&target fall=1
echo "drift_f3db_cold = $&f3db"

alterparam vdd=1.2
reset
option reltol=1e-3
option temp=70
ac dec 100 1 100k
meas ac reference find vdb(vout) at=1
let target = reference - 3
meas ac f3db when vdb(vout)=$&target fall=1
echo "drift_f3db_hot = $&f3db"

alterparam vdd=1.08
reset
option reltol=1e-3
option temp=27
ac dec 100 1 100k
meas ac reference find vdb(vout) at=1
let target = reference - 3
meas ac f3db when vdb(vout)=$&target fall=1
echo "drift_f3db_low_supply = $&f3db"

alterparam vdd=1.32
reset
option reltol=1e-3
option temp=27
ac dec 100 1 100k
meas ac reference find vdb(vout) at=1
let target = reference - 3
meas ac f3db when vdb(vout)=$&target fall=1
echo "drift_f3db_high_supply = $&f3db"
.endc

.end
