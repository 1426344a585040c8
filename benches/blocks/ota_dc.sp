Rutlaf OTA offset, headroom and large-signal gain
.include ../../circuits/ota.spice

* Supply and 12-unit tail current
vsupply vdd 0 {vdd}
ibias vdd ib dc 37.5n

* Inputs split about the common mode, output held
vcm_source cm 0 0.6
eplus inp cm diff 0 0.5
eminus inm cm diff 0 -0.5
vdiff diff 0 0
vout out 0 0.6
xdut inp inm out ib vdd 0 ota

.options abstol=1e-15 reltol=1e-6

.control
* Offset from the output current at zero input and the slope over +-1 mV
op
let zero = i(vout)
let supply = -i(vsupply) * 1e9
let pin = v(ib) * 1000
alter vdiff dc = 1m
op
let plus = i(vout)
alter vdiff dc = -1m
op
let minus = i(vout)
let g = (op2.plus - op3.minus) / 2m
let g_ns = g * 1e9
let offset = -op1.zero / g * 1000
echo "ota_gdc_ns = $&g_ns"
echo "ota_offset_mv = $&offset"
echo "ota_supply_na = $&op1.supply"
echo "ota_ib_pin_mv = $&op1.pin"

* Replica step, 34 mV split about the common mode, against the small-signal G
alter vdiff dc = 34m
op
let step = (i(vout) - op1.zero) / (op3.g * 34m)
let compression = (1 - step) * 100
echo "ota_step34_compression_pct = $&compression"

* Output current shift, referred to the input, at the ends of the output range
alter vdiff dc = 0
foreach level 20 65
  let volts = $level / 100
  alter vout dc = $&volts
  op
  let shift = (i(vout) - op1.zero) / op3.g * 1000
  echo "ota_shift_out0{$level}_mv = $&shift"
  if $level = 20
    let cascode = (0.2 - v(xdut.xo)) * 1000
    echo "ota_cascode_vds_out020_mv = $&cascode"
  end
end
alter vout dc = 0.6

* Headroom and G at both ends of the input common-mode range
foreach level 55 65
  let volts = $level / 100
  alter vcm_source dc = $&volts
  dc vdiff 0 1m 1m
  let current = i(vout)
  let tail_vds = min(v(xdut.xa)[0], v(xdut.xb)[0]) * 1000
  let mirror_vds = min(v(xdut.xd)[0], v(xdut.xo)[0]) * 1000
  let pair_vds = min(v(xdut.da)[0] - v(xdut.sa)[0], v(xdut.db)[0] - v(xdut.sb)[0]) * 1000
  let change = ((current[1] - current[0]) / 1m / op3.g - 1) * 100
  echo "ota_tail_vds_cm0{$level}_mv = $&tail_vds"
  echo "ota_mirror_vds_cm0{$level}_mv = $&mirror_vds"
  echo "ota_pair_vds_cm0{$level}_mv = $&pair_vds"
  echo "ota_g_change_cm0{$level}_pct = $&change"
end
.endc

.end
