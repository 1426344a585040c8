Replica and comparator, seven calibration trials
.include ../../circuits/replica.spice
.include ../../circuits/comparator.spice
.include ../../circuits/vcm_ref.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Pivot as the sign-off does, since the eight cells are slow to converge with sparse's default
.option pivrel=0.5

.param period={1/32768} balance=37.5n near=0.0075 far=0.2

* Supplies and references
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
ivcm_bias ib_vcm 0 25n
vthr_source thr_s 0 0.4
rthr thr_s vthr 10k
vstep_source step_s 0 50m
rstep step_s vstep 1k
xvcm vthr vcm tap tap ib_vcm vdd 0 vcm_ref

* Step the replica current at each code change (R0)
* Trials 3 and 5 run at the same current, after a ramp that ended near the threshold and
* one that ended about 80 mV below it. Trials 2 and 7 do the same after a ramp near the
* threshold and one about 80 mV above it.
vcurrent_level level 0 pwl(0 {balance*(1+near)}
+ {19*period} {balance*(1+near)} {19*period+10n} {balance*(1-near)}
+ {30*period} {balance*(1-near)} {30*period+10n} {balance*(1+near)}
+ {41*period} {balance*(1+near)} {41*period+10n} {balance*(1+far)}
+ {52*period} {balance*(1+far)} {52*period+10n} {balance*(1+near)}
+ {63*period} {balance*(1+near)} {63*period+10n} {balance*(1-far)}
+ {74*period} {balance*(1-far)} {74*period+10n} {balance*(1-near)})
* Feed that current, in amperes, to each of the eight cells
bib1 vdd ib1 i = v(level)
bib2 vdd ib2 i = v(level)
bib3 vdd ib3 i = v(level)
bib4 vdd ib4 i = v(level)
bib5 vdd ib5 i = v(level)
bib6 vdd ib6 i = v(level)
bib7 vdd ib7 i = v(level)
bib8 vdd ib8 i = v(level)

* Drive the phases as cal_sar does, eight periods of start-up and then trials of eleven
* az is high from R0.5 to R1.5, intg from R2 to R10, the strobe from R10.5 to R11.5.
vaz_start az_l az_m pwl(0 {vdd} {9.5*period} {vdd} {9.5*period+2n} 0)
vaz_trial az_m 0 pulse(0 {vdd} {19.5*period} 2n 2n {period-2n} {11*period})
vintg_logic intg_l 0 pulse(0 {vdd} {10*period} 2n 2n {8*period-2n} {11*period})
vstrobe_logic strobe_l 0 pulse(0 {vdd} {18.5*period} 2n 2n {period-2n} {11*period})
xaz_buf az az_l vddl 0 sg13g2_buf_1
xaz_inv azb az_l vddl 0 sg13g2_inv_1
xintg_buf intg intg_l vddl 0 sg13g2_buf_1
xintg_inv intgb intg_l vddl 0 sg13g2_inv_1
xstrobe_buf strobe strobe_l vddl 0 sg13g2_buf_1

* Replica, comparator as at the top level, and the decision's kit buffer
xreplica ramp vcm vthr vstep ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 az azb intg intgb vdd vdd 0 replica
xcomparator vthr ramp strobe decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1
xwire_ramp ramp 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=60f
xwire_vthr vthr 0 cparasitic c=20f

.control
let period = 1/32768
save v(ramp) v(vthr) v(vcm) v(decision) v(xreplica.xcell1.gp) v(xreplica.gm1) v(xreplica.xcell1.window) v(vdd)

* Find the balance current from one trial at 37.5 nA
echo "replica_trial: one trial at 37.5 nA to find the balance current"
alterparam near = 0
reset
tran 20n 600u
let t_start = 10*period + 0.3u
let t_end = 18.5*period - 0.1u
meas tran first_start find v(ramp) at=$&t_start
meas tran first_end find v(ramp) at=$&t_end
meas tran first_threshold find v(vthr) at=$&t_end
let balance_na = 37.5*(first_start - first_threshold)/(first_start - first_end)
echo "balance current $&balance_na nA"

* Time the window that charges the top plate to vthr after az
let half = 0.5*v(vdd)[0]
meas tran window_open when v(xreplica.xcell1.window)=$&half rise=1
meas tran window_close when v(xreplica.xcell1.window)=$&half fall=1
let window_us = (window_close - window_open)*1e6
echo "window_us = $&window_us"

* Run seven trials about the balance
echo "replica_trial: seven trials, 2.6 ms"
alterparam near = 0.0075
alterparam balance = {$&balance_na*1e-9}
reset
tran 20n 2.62m

* Compare each decision with the ramp's end against vthr at the strobe
let ends = vector(8)
let drops = vector(8)
let trial = 1
let matches = 0
while trial < 8
  let r0 = 8 + 11*(trial - 1)
  let t_start = (r0 + 2)*period + 0.3u
  let t_strobe = (r0 + 10.5)*period - 0.1u
  let t_read = (r0 + 11)*period - 0.1u
  unlet ramp_start ramp_end threshold level
  meas tran ramp_start find v(ramp) at=$&t_start
  meas tran ramp_end find v(ramp) at=$&t_strobe
  meas tran threshold find v(vthr) at=$&t_strobe
  meas tran level find v(decision) at=$&t_read
  let below_mv = (threshold - ramp_end)*1e3
  let ends[trial] = -below_mv
  let drops[trial] = (ramp_start - ramp_end)*1e3
  if level gt 0.5*v(vdd)[0]
    let verdict = 1
  else
    let verdict = 0
  end
  echo "trial $&trial: ramp ends $&below_mv mV below vthr, decision $&verdict"
  if (below_mv gt 0) eq verdict
    let matches = matches + 1
  end
  let trial = trial + 1
end
echo "trials_matching = $&matches"

* Take the threshold shifts at equal currents, in mV and in percent of G
let shift_low_mv = ends[5] - ends[3]
let shift_high_mv = ends[7] - ends[2]
let shift_first_mv = ends[3] - ends[1]
let shift_low_pct = shift_low_mv/drops[5]*100
let shift_high_pct = shift_high_mv/drops[7]*100
let shift_first_pct = shift_first_mv/drops[3]*100
let previous_low_mv = ends[4]
let previous_high_mv = ends[6]
echo "previous ramps ended $&previous_low_mv mV and $&previous_high_mv mV from vthr"
echo "shift_after_low_mv = $&shift_low_mv"
echo "shift_after_low_pct = $&shift_low_pct"
echo "shift_after_high_mv = $&shift_high_mv"
echo "shift_after_high_pct = $&shift_high_pct"
echo "shift_after_startup_mv = $&shift_first_mv"
echo "shift_after_startup_pct = $&shift_first_pct"

* Compare the offset stored on gm after one period of az with the start-up value
let t_startup = 9.5*period - 0.1u
let t_third = 31.5*period - 0.1u
meas tran startup_plus find v(xreplica.xcell1.gp) at=$&t_startup
meas tran startup_minus find v(xreplica.gm1) at=$&t_startup
meas tran third_plus find v(xreplica.xcell1.gp) at=$&t_third
meas tran third_minus find v(xreplica.gm1) at=$&t_third
let autozero_residual_uv = ((third_minus - third_plus) - (startup_minus - startup_plus))*1e6
echo "autozero_residual_uv = $&autozero_residual_uv"
.endc
.end
