Rutlaf model parameters, OTA against tail current
.include ../../circuits/ota_bare.spice

* Supply, tail current and the common mode
vsupply vdd 0 {vdd}
ibias vdd ib dc 37.5n
vcm_source cm 0 0.6

* Drive inp through 10 kOhm, hold inm and the output at the common mode
vdrive drive cm dc 0 ac 0
rdrive drive inp 10k
vinm inm 0 0.6
vout out 0 dc 0.6 ac 0
xdut inp inm out ib vdd 0 da db nd sa sb ota_bare

.options abstol=1e-15 reltol=1e-6

.control
set wr_singlescale
set wr_vecnames

* Make the tables before any analysis, so that every plot sees them
compose currents values 8n 10n 12n 15n 18n 22n 26n 30n 35n 40n 45n 50n 55n 60n
let points = length(currents)
let gain = vector(points)
let conductance = vector(points)
let offset = vector(points)
let k = 0
let current = 0
let zero = 0
let g = 0

* Input and output capacitance at 37.5 nA and 10 kHz
alter vdrive ac = 1
ac lin 1 10k 10k
let inp_current = (v(drive) - v(inp)) / 10k
let cin_ff = imag(inp_current / v(inp)) / (2 * pi * 1e4) * 1e15
echo "ota_cin_ff = $&cin_ff"
alter vdrive ac = 0
alter vout ac = 1
ac lin 1 10k 10k
let cout_ff = imag(-i(vout)) / (2 * pi * 1e4) * 1e15
echo "ota_cout_ff = $&cout_ff"

* Sweep the tail current
echo "ota: G, output conductance and offset at $&points currents"
while k < points
  let current = currents[k]
  alter ibias dc = $&current
  alter vdrive ac = 0
  alter vout ac = 0
  op
  let zero = i(vout)
  alter vdrive ac = 1
  ac lin 1 10 10
  let g = real(i(vout))
  alter vdrive ac = 0
  alter vout ac = 1
  ac lin 1 10 10
  let gain[k] = g
  let conductance[k] = -real(i(vout))
  let offset[k] = zero / g
  let k = k + 1
end

* Write one row a current
setplot new
let ib = currents
let transconductance = gain
let gout = conductance
let vos = offset
setscale ib
wrdata ota.txt transconductance gout vos
.endc

.end
