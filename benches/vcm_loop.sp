Rutlaf vcm_ref loop gain
.include ../circuits/vcm_ref.spice

* Feed the supply, the threshold and the bias block's 25 nA sink
vsupply vdd 0 {vdd}
vthr_source thr_source 0 0.4
rthr thr_source vthr 10k
ibias ib 0 25n

xdut vthr vcm tap fb ib vdd 0 vcm_ref

* Load vcm with the core, replica and comparator inputs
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

* Find the first unity crossing, interpolated in log magnitude
let points = length(magnitude)
let k = 1
let found = 0
while k < points
  if magnitude[k-1] ge 1
    if magnitude[k] lt 1
      let fraction = ln(magnitude[k-1]) / (ln(magnitude[k-1]) - ln(magnitude[k]))
      let crossing_phase = phase[k-1] + fraction * (phase[k] - phase[k-1])
      let found = 1
      break
    end
  end
  let k = k + 1
end

if found = 1
  let phase_margin = 180 + crossing_phase
  echo "phase_margin_deg = $&phase_margin"
else
  echo "loop gain never crosses unity"
end
.endc

.end
