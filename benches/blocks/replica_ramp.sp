Replica ramp against the OTA's small-signal G
.include ../../circuits/replica.spice
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period={1/32768} scale=1 ibias={37.5n*scale}

* Bias at a scaled 37.5 nA, with the 50 mV step and a 0.4 V threshold
.param vthr_level=0.4 vstep_level=50m
.include replica_fixture.inc

* Drive a long az first and then one normal trial
vaz_logic az_l 0 pwl(0 {vdd} {9.5*period} {vdd} {9.5*period+2n} 0 {19.5*period} 0 {19.5*period+2n} {vdd}
+ {20.5*period} {vdd} {20.5*period+2n} 0)
vintg_logic intg_l 0 pwl(0 0 {10*period} 0 {10*period+2n} {vdd} {18*period} {vdd} {18*period+2n} 0
+ {21*period} 0 {21*period+2n} {vdd} {29*period} {vdd} {29*period+2n} 0)

* Measure G on one more OTA at the same ib, output held at vcm
* Its input steps from +0.5 mV to -0.5 mV, so that its own offset cancels in the difference.
ibias_monitor vdd ib_monitor {ibias}
vin_plus in_plus 0 pwl(0 0.6005 {15*period} 0.6005 {15*period+10n} 0.5995)
vin_minus in_minus 0 0.6
vout_monitor out_monitor 0 0.6
xota_monitor in_plus in_minus out_monitor ib_monitor vdd 0 ota

* Carry Ci of the corner into the control section, in pF
vci ci_value 0 {(cap_carea*73.03*73.03 + 40e-18*4*73.03)*1e12}

.control
let period = 1/32768
let cells = 8
let balance_scale = 1

* Run at 70%, 100% and 140% of 37.5 nA, then at the current whose ramp ends at vthr
* The last pass is labelled 0 and takes its current from the 100% pass.
foreach percent 70 100 140 0
  if $percent eq 0
    let scale_now = balance_scale
  else
    let scale_now = $percent/100
  end
  alterparam scale = $&scale_now
  reset
  echo "replica_ramp: ib at $&scale_now of 37.5 nA"
  tran 20n 915u

  * Sample the second trial
  let t_az = 20.5*period - 0.1u
  let t_gap = 21*period - 0.2u
  let t_start = 21*period + 0.1u
  let t_mid = 25*period
  let t_end = 29*period - 0.1u
  meas tran ci_pf find v(ci_value) at=$&t_az
  meas tran top_gap find v(ramp) at=$&t_gap
  meas tran bottom_gap find v(xreplica.xcell1.bot) at=$&t_gap
  meas tran bottom_ramp find v(xreplica.xcell1.bot) at=$&t_mid
  meas tran plus_gap find v(xreplica.xcell1.gp) at=$&t_gap
  meas tran minus_gap find v(xreplica.gm1) at=$&t_gap
  meas tran plus_ramp find v(xreplica.xcell1.gp) at=$&t_mid
  meas tran minus_ramp find v(xreplica.gm1) at=$&t_mid
  meas tran v_start find v(ramp) at=$&t_start
  meas tran v_end find v(ramp) at=$&t_end
  meas tran threshold find v(vthr) at=$&t_end
  let t_plus = 15*period - 0.1u
  meas tran i_plus find i(vout_monitor) at=$&t_plus
  meas tran i_minus find i(vout_monitor) at=$&t_az

  * Take the ramp current of one cell from the slope and the top-plate capacitance
  * The jump of the joined top plates when the bottom plates rise to vthr gives 8 Ci + Cp,
  * the capacitance that the comparator sees.
  let slope = (v_start - v_end)/(t_end - t_start)
  let top_start = v_start + slope*0.1u
  let c_top = cells*ci_pf*1e-12*(bottom_ramp - bottom_gap)/(top_start - top_gap)
  let i_ramp = slope*c_top/cells
  let g = (i_plus - i_minus)/1e-3
  let step = (plus_gap - minus_gap) - (plus_ramp - minus_ramp)
  let a_eff = step/0.05
  let ramp_deviation_pct = (i_ramp/(g*step) - 1)*100
  let g_ns = g*1e9
  let ramp_na = i_ramp*1e9
  echo "G $&g_ns nS, ramp $&ramp_na nA, from $&top_start V to $&v_end V"
  if $percent eq 0
    let balance_na = 37.5*scale_now
    echo "ramp_deviation_pct_balance = $&ramp_deviation_pct"
    echo "a_eff_balance = $&a_eff"
    echo "g_ns_balance = $&g_ns"
    echo "balance_na = $&balance_na"
  else
    echo "ramp_deviation_pct_$percent = $&ramp_deviation_pct"
    echo "a_eff_$percent = $&a_eff"
    echo "g_ns_$percent = $&g_ns"
  end

  * Scale the current so that the ramp ends at vthr
  if $percent eq 100
    let balance_scale = (top_start - threshold)/(top_start - v_end)
  end
end
.endc
.end
