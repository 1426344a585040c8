Rutlaf buffer offset, gain, power and noise
.include ../../circuits/buffer.spice

.param enable=1

* Feed the supply, the enable and the bias block's 25 nA sink, which stops with en
vsupply vdd 0 {vdd}
ven_source en_source 0 {enable*vdd}
ren en_source en 1k
ibias ib 0 {25n*enable}
ibias_open ib_open 0 {25n*enable}

* Drive the input from a noiseless source, so that the noise is the buffer's own
* With en low the core holds node 5 at vdd, and so does the source.
vsource in 0 dc {0.6*enable+vdd*(1-enable)} ac 1

* Close the loop as at the top level, with the ADC's 2 pF on vout
xdut in out out ib en vdd 0 buffer
cadc out 0 2p

* Hold fb of a second copy at 0.6 V and sweep its input for the open-loop gain
vsupply_open vdd_open 0 {vdd}
vfb fb_open 0 0.6
vopen in_open 0 0.6
xopen in_open fb_open out_open ib_open en vdd_open 0 buffer
cadc_open out_open 0 2p

.control
echo "buffer_dc: unity feedback, input at 0.6 V"
op
let offset = (v(out) - v(in)) * 1000
let power = -i(vsupply) * v(vdd) * 1e6
let tail_vsd = (v(vdd) - v(xdut.tail)) * 1000
let input_current = -i(vsource) * 1e12
echo "buffer_offset_mv = $&offset"
echo "buffer_power_uw = $&power"
echo "buffer_tail_vsd_mv = $&tail_vsd"
echo "buffer_input_pa = $&input_current"

* Take the closed-loop gain from the slope over 0.595 V to 0.605 V
dc vsource 0.595 0.605 0.005
let slope = (v(out)[2] - v(out)[0]) / (v(in)[2] - v(in)[0])
let gain_db = db(slope)
echo "buffer_gain_db = $&gain_db"

* Take A0 from the open-loop slope where the output passes 0.6 V
dc vopen 0.597 0.603 20u
let slope = deriv(v(out_open))
let k = 1
let found = 0
while k < length(slope)
  if v(out_open)[k-1] lt 0.6
    if v(out_open)[k] ge 0.6
      let a0_db = db(slope[k])
      let found = 1
      break
    end
  end
  let k = k + 1
end
if found = 1
  echo "buffer_a0_db = $&a0_db"
else
  echo "buffer_dc: the open-loop output never passes 0.6 V"
end

* Take the input capacitance at 10 kHz
ac lin 1 10k 10k
let input_ff = -imag(i(vsource)) / (2 * pi * 10e3) * 1e15
echo "buffer_input_ff = $&input_ff"

* Integrate the output noise from 100 Hz to 20 kHz
noise v(out) vsource dec 100 100 20k
let total = onoise_total * 1e6
echo "buffer_noise_uv = $&total"

* Power down and read what is left
alterparam enable=0
reset
op
let off_current = -i(vsupply) * 1e12
let held = v(out)
echo "buffer_off_supply_pa = $&off_current"
echo "buffer_off_out_v = $&held"
.endc

.end
