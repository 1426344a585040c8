Replica residual offset after auto-zero
.include ../../circuits/replica.spice
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period={1/32768}

* Supplies and references
* vthr and vstep are held at zero, so that Ci holds vcm and only the residual offset moves it.
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
ibias_rep vdd ib 37.5n
vcm_source vcm_s 0 0.6
rcm vcm_s vcm 10k
ccm vcm 0 7p
vthr_source thr_s 0 0
rthr thr_s vthr 10k
vstep_source step_s 0 0
rstep step_s vstep 1k

* Drive the phases through kit cells, a long az first and then one normal trial
vaz_logic az_l 0 pwl(0 {vdd} {9.5*period} {vdd} {9.5*period+2n} 0 {19*period} 0 {19*period+2n} {vdd}
+ {20.5*period} {vdd} {20.5*period+2n} 0)
vintg_logic intg_l 0 pwl(0 0 {10*period} 0 {10*period+2n} {vdd} {18*period} {vdd} {18*period+2n} 0
+ {21*period} 0 {21*period+2n} {vdd} {29*period} {vdd} {29*period+2n} 0)
xaz_buf az az_l vddl 0 sg13g2_buf_1
xaz_inv azb az_l vddl 0 sg13g2_inv_1
xintg_buf intg intg_l vddl 0 sg13g2_buf_1
xintg_inv intgb intg_l vddl 0 sg13g2_inv_1

* Replica with the comparator as its load, strobe held low
xreplica ramp vcm vthr vstep ib az azb intg intgb vdd 0 replica
xcomparator ramp vcm 0 decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1
xwire ramp 0 cparasitic c=10f

* Measure G on two more OTAs at the same ib, output held at vcm
ibias_plus vdd ib_plus 37.5n
ibias_minus vdd ib_minus 37.5n
vin_plus in_plus 0 0.6005
vin_minus in_minus 0 0.5995
vout_plus out_plus 0 0.6
vout_minus out_minus 0 0.6
xota_plus in_plus in_minus out_plus ib_plus vdd 0 ota
xota_minus in_minus in_plus out_minus ib_minus vdd 0 ota

* Carry Ci of the corner into the control section, in pF
vci ci_value 0 {(cap_carea*73.03*73.03 + 40e-18*4*73.03)*1e12}

.control
let period = 1/32768
tran 20n 885u

* Sample the second trial
let t_az = 20.5*period
let t_start = 21*period + 0.1u
let t_end = 29*period - 0.1u
meas tran stored_plus find v(xreplica.gp) at=$&t_az
meas tran stored_minus find v(xreplica.gm) at=$&t_az
meas tran v_start find v(ramp) at=$&t_start
meas tran v_end find v(ramp) at=$&t_end
meas tran ci_pf find v(ci_value) at=$&t_az
meas tran i_plus find i(vout_plus) at=$&t_az
meas tran i_minus find i(vout_minus) at=$&t_az

* Refer the drift of Ci over the integration to the OTA input
let g = (i_plus - i_minus)/2e-3
let i_residual = ci_pf*1e-12*(v_end - v_start)/(t_end - t_start)
let residual_offset_uv = i_residual/g*1e6
let stored_offset_uv = (stored_minus - stored_plus)*1e6
echo "residual_offset_uv = $&residual_offset_uv"
echo "stored_offset_uv = $&stored_offset_uv"
.endc
.end
