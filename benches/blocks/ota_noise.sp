Rutlaf OTA output current noise
.include ../../circuits/ota.spice

* Supply and 12-unit tail current
vsupply vdd 0 {vdd}
ibias vdd ib dc 37.5n

* Inputs and output held at 0.6 V, output current sensed as a voltage of 1 V/A
vinp inp 0 dc 0.6 ac 1
vinm inm 0 0.6
vout out 0 0.6
hsense sense 0 vout 1
xdut inp inm out ib vdd 0 ota

* Absolute temperature as a node voltage, for kT
btemperature kelvin 0 v = temper + 273.15
rtemperature kelvin 0 1k

.control
* Find T and G, then the output current noise from 1 Hz to 1 MHz
op
let kelvin = v(kelvin)
ac lin 1 10 10
let g = real(v(sense))
noise v(sense) vinp dec 20 1 1meg
setplot noise1
let density = onoise_spectrum^2
let freq = real(frequency)
let reference = 4 * 1.380649e-23 * op1.kelvin * ac1.g

* Take the white level at 100 kHz, below the internal poles
let i = 0
while freq[i] < 1e5
  let i = i + 1
end
let white = density[i]
let excess = white / reference
let excess_10k = density[80] / reference
echo "ota_noise_excess = $&excess"
echo "ota_noise_excess_10k = $&excess_10k"

* Walk down from 100 kHz to where the density is twice the white level
while (density[i] < 2 * white) & (i > 0)
  let i = i - 1
end
let corner = freq[i] * 10^(log10(freq[i+1] / freq[i]) * (log10(2 * white) - log10(density[i])) / (log10(density[i+1]) - log10(density[i])))
if density[i] < 2 * white
  echo "ota_noise: no flicker corner above 1 Hz, measure failed"
else
  echo "ota_flicker_corner_hz = $&corner"
end
.endc

.end
