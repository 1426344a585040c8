Rutlaf OTA distortion with one input at the common mode
.include ../../circuits/ota.spice

* Supply and 12-unit tail current
vsupply vdd 0 {vdd}
ibias vdd ib dc 37.5n

* 25 mV peak at 1 kHz on inp through 10 kOhm, inm and the output held at 0.6 V
vdrive drive 0 dc 0.6 sin(0.6 25m 1k)
rdrive drive inp 10k
vinm inm 0 0.6
vout out 0 0.6
xdut inp inm out ib vdd 0 ota

.options abstol=1e-16 reltol=1e-6 vntol=1e-9 method=gear

.control
* Settle for two periods, then keep exactly one
tran 0.5u 3m 2m
linearize i(vout)
let last = length(time) - 1
let current = i(vout)[0, last - 1]
let t = time[0, last - 1]
let w = 2 * pi * 1e3

* Fourier coefficients of the output current, harmonics 1 to 7
let h = vector(8) * 0
let k = 1
while k < 8
  let a = 2 * mean(current * cos(k * w * t))
  let b = 2 * mean(current * sin(k * w * t))
  let h[k] = sqrt(a^2 + b^2)
  let k = k + 1
end
let hd2 = db(h[2] / h[1])
let hd3 = db(h[3] / h[1])
let thd = 10 * log10((h[2]^2 + h[3]^2 + h[4]^2 + h[5]^2 + h[6]^2 + h[7]^2) / h[1]^2)
let fundamental = h[1] * 1e9
echo "ota_fundamental_na = $&fundamental"
echo "ota_hd2_db = $&hd2"
echo "ota_hd3_db = $&hd3"
echo "ota_thd_db = $&thd"
.endc

.end
