Rutlaf vcm_ref level and power
.include ../../circuits/vcm_ref.spice

* Feed the supply, the threshold and the bias block's 25 nA sink
vsupply vdd 0 {vdd}
vthr_source thr_source 0 0.4
rthr thr_source vthr 10k
ibias ib 0 25n

* Load vcm with the core, replica and comparator inputs
xdut vthr vcm tap tap ib vdd 0 vcm_ref
cload vcm 0 300f

.control
echo "vcm_dc: operating point"
op
let offset = (v(vcm) - 1.5 * v(thr_source)) * 1000
let power = v(vdd) * (-i(vsupply)) * 1e6
echo "vcm_offset_mv = $&offset"
echo "vcm_power_uw = $&power"
let pin = v(ib)
echo "vcm_ib_pin_v = $&pin"
.endc

.end
