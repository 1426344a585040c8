Rutlaf buffer loop gain
.include ../circuits/buffer.spice

* Feed the supply, the enable and the bias block's 25 nA sink
vsupply vdd 0 {vdd}
ven en 0 {vdd}
ibias0 ib0 0 25n
ibias2 ib2 0 25n

* Drive each input from a copy of node 5
* Node 5 is held at DC by the termination OTA (386 nS) and reaches C5 only through its rppd,
* so it is far from an AC ground near the crossing.
vnode node 0 0.6
rnode0 node in0 2.59meg
xr0 in0 plate0 0 rppd w=0.5u l=72u
xc0 plate0 0 cap_cmim w=73.03u l=73.03u
xw0 in0 0 cparasitic c=50f
rnode2 node in2 2.59meg
xr2 in2 plate2 0 rppd w=0.5u l=72u
xc2 plate2 0 cap_cmim w=73.03u l=73.03u
xw2 in2 0 cparasitic c=50f

* One buffer with vout open, one with the ADC's 2 pF
xdut0 in0 fb0 out0 ib0 en vdd 0 buffer
xdut2 in2 fb2 out2 ib2 en vdd 0 buffer
cadc out2 0 2p

* Break each loop at fb, with DC through the inductor and AC through the capacitor
lbreak0 out0 fb0 1e9
cinject0 inject fb0 1
lbreak2 out2 fb2 1e9
cinject2 inject fb2 1
vinject inject 0 dc 0 ac 1

.control
echo "buffer_loop: loops broken at fb, sweeping 1 Hz to 1 GHz with 0 pF and 2 pF on vout"
ac dec 50 1 1g
let worst = 180
let crossings = 0

foreach load 0 2
  let gain = -v(out$load) / v(fb$load)
  let magnitude = mag(gain)
  let phase = 180 / pi * cph(gain)
  let dc_gain_db = db(magnitude[0])
  echo "dc_gain_{$load}p_db = $&dc_gain_db"

  * Find the first unity crossing, interpolated in log magnitude
  let points = length(magnitude)
  let k = 1
  let found = 0
  while k < points
    if magnitude[k-1] ge 1
      if magnitude[k] lt 1
        let fraction = ln(magnitude[k-1]) / (ln(magnitude[k-1]) - ln(magnitude[k]))
        let crossing_phase = phase[k-1] + fraction * (phase[k] - phase[k-1])
        let crossing_khz = frequency[k-1] * (frequency[k] / frequency[k-1])^fraction / 1000
        let found = 1
        break
      end
    end
    let k = k + 1
  end

  if found = 1
    let margin = 180 + crossing_phase
    let worst = min(worst, margin)
    let crossings = crossings + 1
    echo "phase_margin_{$load}p_deg = $&margin"
    echo "crossing_{$load}p_khz = $&crossing_khz"
  else
    echo "buffer_loop: the loop with $load pF never crosses unity"
  end
end

* Report the worse margin only when both loops crossed
if crossings = 2
  echo "phase_margin_deg = $&worst"
end
.endc

.end
