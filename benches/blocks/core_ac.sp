Rutlaf core frequency response
.include ../../circuits/core.spice
.include core_tails.inc

* Supply, common mode and source
vsupply vdd 0 {vdd}
vcm_source vcm 0 0.6
vsource source 0 dc 0.6 ac 1
rsource source vin 10k
* Buffer input
cbuffer vout 0 50f

* Tail currents in units of 3.125 nA at the centre code
.param tail_scale=1
xtails ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 vdd core_tails

xcore vin vout vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 vdd vdd 0 core

.control
* Scale every tail current, then measure the response
foreach scale 1.0 0.9 1.1
  alterparam tail_scale = $scale
  reset
  ac dec 200 1 100k
  let gain = vdb(vout)
  let freq = real(frequency)
  let last = length(gain) - 1
  let gain_1 = gain[0]
  let target = gain_1 - 3

  * Track the passband extremes up to 8 kHz
  let high = gain_1
  let low = gain_1
  let i = 1
  while freq[i] < 8e3
    let high = max(high, gain[i])
    let low = min(low, gain[i])
    let i = i + 1
  end
  let edge = gain[i-1] + (gain[i] - gain[i-1]) * log10(8e3 / freq[i-1]) / log10(freq[i] / freq[i-1])
  let high = max(high, edge)
  let low = min(low, edge)

  * Interpolate the first fall through the -3 dB level
  let i = 1
  while (gain[i] > target) & (i < last)
    let i = i + 1
  end
  let found = gain[i] <= target
  let f3db = freq[i-1] * 10^((target - gain[i-1]) / (gain[i] - gain[i-1]) * log10(freq[i] / freq[i-1]))

  * Interpolate the gain at 30 kHz
  let i = 1
  while freq[i] < 30e3
    let i = i + 1
  end
  let gain_30k = gain[i-1] + (gain[i] - gain[i-1]) * log10(30e3 / freq[i-1]) / log10(freq[i] / freq[i-1])

  if found = 0
    echo "core_ac: no -3 dB point, measure failed"
  else
    if $scale = 1.0
      let ripple = high - low
      let attenuation = gain_1 - gain_30k
      echo "core_gain_db = $&gain_1"
      echo "core_f3db_hz = $&f3db"
      echo "core_ripple_db = $&ripple"
      echo "core_atten_30k_db = $&attenuation"
    end
    if $scale = 0.9
      echo "core_f3db_90_hz = $&f3db"
    end
    if $scale = 1.1
      echo "core_f3db_110_hz = $&f3db"
    end
  end
end
.endc

.end
