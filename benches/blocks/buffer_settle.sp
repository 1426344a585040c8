Rutlaf buffer settling after a sampling kick
.include ../../circuits/buffer.spice

* Feed the supply, the enable and the bias block's 25 nA sinks
vsupply vdd 0 {vdd}
ven en 0 {vdd}
ibias_low ib_low 0 25n
ibias_high ib_high 0 25n

* Drive each input from a copy of node 5
vnode node 0 0.6
rnode_low node in_low 2.59meg
xr_low in_low plate_low 0 rppd w=0.5u l=72u
xc_low plate_low 0 cap_cmim w=73.03u l=73.03u
rnode_high node in_high 2.59meg
xr_high in_high plate_high 0 rppd w=0.5u l=72u
xc_high plate_high 0 cap_cmim w=73.03u l=73.03u

xlow in_low out_low out_low ib_low en vdd 0 buffer
xhigh in_high out_high out_high ib_high en vdd 0 buffer

* Sample onto 2 pF through transmission gates, closing at 20 us for 2 us
* Each hold capacitor starts 30 mV from vout, the kick of an 8 kHz tone at 40 kS/s.
vtrack track 0 pulse(0 {vdd} 20u 2n 2n 2u 1)
vtrackb trackb 0 pulse({vdd} 0 20u 2n 2n 2u 1)
xn_low out_low track hold_low 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_low out_low trackb hold_low vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
chold_low hold_low 0 2p
xn_high out_high track hold_high 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp_high out_high trackb hold_high vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
chold_high hold_high 0 2p
.ic v(hold_low)=0.57 v(hold_high)=0.63

.options method=gear reltol=1e-4

.control
echo "buffer_settle: 2 pF kicked 30 mV below and above vout"
tran 1n 24u 0 2n
let worst = 0
let steps = 0
foreach side low high
  meas tran before_$side find v(out_$side) at=19.9u
  meas tran start_$side find v(hold_$side) at=19.9u
  meas tran end_$side find v(hold_$side) at=21.99u
  meas tran middle_$side find v(hold_$side) at=20.99u
  meas tran lowest_$side min v(out_$side) from=19.9u to=22u
  meas tran highest_$side max v(out_$side) from=19.9u to=22u
  let kick = 1000 * abs(before_$side - start_$side)
  let error = 1e5 * abs(end_$side - before_$side) / kick
  let error_1us = 1e5 * abs(middle_$side - before_$side) / kick
  let step = 1000 * max(before_$side - lowest_$side, highest_$side - before_$side)
  echo "buffer_kick_{$side}_mv = $&kick"
  echo "buffer_step_{$side}_mv = $&step"
  echo "buffer_settle_1us_{$side}_pct = $&error_1us"
  echo "buffer_settle_2us_{$side}_pct = $&error"
  let worst = max(worst, error)
  let steps = steps + 1
end
if steps = 2
  echo "buffer_settle_2us_pct = $&worst"
end
.endc

.end
