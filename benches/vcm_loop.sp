Rutlaf vcm_ref loop gain
.include ../circuits/vcm_ref.spice

* Feed the supply, the threshold and the bias block's 25 nA sink
vsupply vdd 0 {vdd}
vthr_source thr_source 0 0.4
rthr thr_source vthr 10k
ibias ib 0 25n

xdut vthr vcm tap fb ib vdd 0 vcm_ref

* Load vcm with the core inputs, as while az is low
* This is the lightest load and so the least margin. With the replica parked in az, gp adds 4.1 pF.
cload vcm 0 300f

* Break the loop at fb, with DC through the inductor and AC through the capacitor
lbreak tap fb 1e9
cinject inject fb 1
vinject inject 0 dc 0 ac 1

.control
echo "vcm_loop: loop broken at fb, sweeping 1 Hz to 100 MHz"
ac dec 50 1 100meg
let gain = -v(tap) / v(fb)
let magnitude = mag(gain)
let phase = 180 / pi * cph(gain)
let dc_gain_db = db(magnitude[0])
echo "dc_gain_db = $&dc_gain_db"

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
  let phase_margin = 180 + crossing_phase
  echo "phase_margin_deg = $&phase_margin"
  echo "crossing_khz = $&crossing_khz"
else
  echo "loop gain never crosses unity"
end
.endc

.end
