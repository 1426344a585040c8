Replica and comparator, three calibration trials
.include ../../circuits/replica.spice
.include ../../circuits/comparator.spice
.include ../../circuits/vcm_ref.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period={1/32768} balance=37.5n offset=0.0075

* Supplies and references
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
ivcm_bias ib_vcm 0 25n
vthr_source thr_s 0 0.4
rthr thr_s vthr 10k
vstep_source step_s 0 50m
rstep step_s vstep 1k
xvcm vthr vcm tap tap ib_vcm vdd 0 vcm_ref

* Step the replica current at each trial start, below, above and below the balance
ibias_rep vdd ib pwl(0 {balance*(1-offset)} {19*period} {balance*(1-offset)} {19*period+10n} {balance*(1+offset)}
+ {30*period} {balance*(1+offset)} {30*period+10n} {balance*(1-offset)})

* Drive the phases and the strobe through kit cells, a long az first
vaz_logic az_l 0 pwl(0 {vdd} {9.5*period} {vdd} {9.5*period+2n} 0
+ {19*period} 0 {19*period+2n} {vdd} {20.5*period} {vdd} {20.5*period+2n} 0
+ {30*period} 0 {30*period+2n} {vdd} {31.5*period} {vdd} {31.5*period+2n} 0)
vintg_logic intg_l 0 pwl(0 0 {10*period} 0 {10*period+2n} {vdd} {18*period} {vdd} {18*period+2n} 0
+ {21*period} 0 {21*period+2n} {vdd} {29*period} {vdd} {29*period+2n} 0
+ {32*period} 0 {32*period+2n} {vdd} {40*period} {vdd} {40*period+2n} 0)
vstrobe_logic strobe_l 0 pwl(0 0 {18.5*period} 0 {18.5*period+2n} {vdd} {19*period} {vdd} {19*period+2n} 0
+ {29.5*period} 0 {29.5*period+2n} {vdd} {30*period} {vdd} {30*period+2n} 0
+ {40.5*period} 0 {40.5*period+2n} {vdd} {41*period} {vdd} {41*period+2n} 0)
xaz_buf az az_l vddl 0 sg13g2_buf_1
xaz_inv azb az_l vddl 0 sg13g2_inv_1
xintg_buf intg intg_l vddl 0 sg13g2_buf_1
xintg_inv intgb intg_l vddl 0 sg13g2_inv_1
xstrobe_buf strobe strobe_l vddl 0 sg13g2_buf_1

* Replica, comparator and the decision's kit buffer
xreplica ramp vcm vthr vstep ib az azb intg intgb vdd 0 replica
xcomparator ramp vcm strobe decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1
xwire_ramp ramp 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=60f

.control
let period = 1/32768

* Find the current that ends the first ramp at vcm, from a first ramp at 37.5 nA
alterparam offset = 0
reset
tran 20n 590u
meas tran first_start find v(ramp) at=330u
meas tran first_stop find v(ramp) at=549u
meas tran first_end find v(ramp) at=564u
meas tran first_vcm find v(vcm) at=564u
let first_slope = (first_stop - first_start)/219u
let first_rise = first_slope*8*period
let balance_na = 37.5*(1 - (first_end - first_vcm)/first_rise)
echo "balance current $&balance_na nA"
alterparam offset = 0.0075
alterparam balance = {$&balance_na*1e-9}
reset
tran 20n 1.26m

* Compare each decision with the ramp against vcm at the strobe
let trial = 1
let matches = 0
let shift_worst = 0
while trial < 4
  let t_az = (11*trial - 1.5)*period
  let t_strobe = (11*trial + 7.5)*period - 0.1u
  let t_read = (11*trial + 8)*period - 0.1u
  unlet top_az ramp_end vcm_strobe level
  meas tran top_az find v(ramp) at=$&t_az
  meas tran ramp_end find v(ramp) at=$&t_strobe
  meas tran vcm_strobe find v(vcm) at=$&t_strobe
  meas tran level find v(decision) at=$&t_read
  let above_mv = (ramp_end - vcm_strobe)*1e3
  let shift_uv = (top_az - vcm_strobe)*1e6
  if level > 0.5*v(vdd)[0]
    let verdict = 1
  else
    let verdict = 0
  end
  echo "trial $&trial: ramp ends $&above_mv mV from vcm, decision $&verdict, vcm moved $&shift_uv uV since az"
  if (above_mv > 0) = verdict
    let matches = matches + 1
  end
  if abs(shift_uv) > abs(shift_worst)
    let shift_worst = shift_uv
  end
  let trial = trial + 1
end
echo "trials_matching = $&matches"
echo "vcm_shift_uv = $&shift_worst"
.endc
.end
