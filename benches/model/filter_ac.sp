Rutlaf model parameters, whole-filter response at a held code
.include ../../circuits/rutlaf.spice

.param hold=1 held_code=32 tramp=5u

* Supply and references, held at their levels
.include ../supply.spice

* Input through the source resistance, ADC sampling capacitor in track
vsignal signal 0 dc 0.6 ac 1
rsource signal vin 10k
cadc vout 0 2p

xdut vin vout iref vstep vthr run rep_on az intg strobe code5 code4 code3 code2 code1 code0 cmp vdd 0 rutlaf

* Logic pins as after calibration, with the code held
vrun run 0 {vdd}
vrep_on rep_on 0 0
vaz az 0 {vdd}
vintg intg 0 0
vstrobe strobe 0 0
vcode5 code5 0 {vdd*(floor(held_code/32)-2*floor(held_code/64))}
vcode4 code4 0 {vdd*(floor(held_code/16)-2*floor(held_code/32))}
vcode3 code3 0 {vdd*(floor(held_code/8)-2*floor(held_code/16))}
vcode2 code2 0 {vdd*(floor(held_code/4)-2*floor(held_code/8))}
vcode1 code1 0 {vdd*(floor(held_code/2)-2*floor(held_code/4))}
vcode0 code0 0 {vdd*(held_code-2*floor(held_code/2))}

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
