Replica residual offset after auto-zero
.include ../../circuits/replica.spice
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period={1/32768}

* Hold vstep at zero and vthr at 0.3 V
* The top plate of Ci then sits at vcm during the integration, and only the residual offset moves it.
.param ibias=37.5n vthr_level=0.3 vstep_level=0
.include replica_fixture.inc

* Drive a long az first and then one normal trial
vaz_logic az_l 0 pwl(0 {vdd} {9.5*period} {vdd} {9.5*period+2n} 0 {19.5*period} 0 {19.5*period+2n} {vdd}
+ {20.5*period} {vdd} {20.5*period+2n} 0)
vintg_logic intg_l 0 pwl(0 0 {10*period} 0 {10*period+2n} {vdd} {18*period} {vdd} {18*period+2n} 0
+ {21*period} 0 {21*period+2n} {vdd} {29*period} {vdd} {29*period+2n} 0)

* Measure G on one more OTA at the same ib, output held at vcm
* Its input steps from +0.5 mV to -0.5 mV, so that its own offset cancels in the difference.
* A pair of OTAs at opposite inputs added their two offsets, which with mismatch put G
* out by up to a factor of 16.
ibias_monitor vdd ib_monitor 37.5n
vin_plus in_plus 0 pwl(0 0.6005 {15*period} 0.6005 {15*period+10n} 0.5995)
vin_minus in_minus 0 0.6
vout_monitor out_monitor 0 0.6
xota_monitor in_plus in_minus out_monitor ib_monitor vdd 0 ota

* Carry Ci of the corner into the control section, in pF
vci ci_value 0 {(cap_carea*73.03*73.03 + 40e-18*4*73.03)*1e12}

.control
let period = 1/32768
tran 20n 885u

* Sample the second trial
let t_az = 20.5*period - 0.1u
let t_start = 21*period + 0.1u
let t_end = 29*period - 0.1u
meas tran stored_plus find v(xreplica.xcell1.gp) at=$&t_az
meas tran stored_minus find v(xreplica.gm1) at=$&t_az
meas tran v_start find v(ramp) at=$&t_start
meas tran v_end find v(ramp) at=$&t_end
meas tran ci_pf find v(ci_value) at=$&t_az
let t_plus = 15*period - 0.1u
meas tran i_plus find i(vout_monitor) at=$&t_plus
meas tran i_minus find i(vout_monitor) at=$&t_az

* Refer the drift of Ci over the integration to the OTA input
let g = (i_plus - i_minus)/1e-3
let i_residual = ci_pf*1e-12*(v_end - v_start)/(t_end - t_start)
let residual_offset_uv = i_residual/g*1e6
let stored_offset_uv = (stored_minus - stored_plus)*1e6
let g_ns = g*1e9
echo "residual_offset_uv = $&residual_offset_uv"
echo "stored_offset_uv = $&stored_offset_uv"
echo "g_ns = $&g_ns"
.endc
.end
