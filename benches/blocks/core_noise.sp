Rutlaf core noise and power
.include ../../circuits/core.spice

* Supply, common mode and source
vsupply vdd 0 {vdd}
vcm_source vcm 0 0.6
vsource source 0 dc 0.6 ac 1
rsource source vin 10k
cadc vout 0 2p

* Tail currents at the centre code, drawn from the supply
.param unit=3.125n
ibt1 vdd ib_t1 {12*unit}
ib12 vdd ib_12 {12*unit}
ib21 vdd ib_21 {10*unit}
ib23 vdd ib_23 {10*unit}
ib32 vdd ib_32 {7*unit}
ib34 vdd ib_34 {7*unit}
ib43 vdd ib_43 {10*unit}
ib45 vdd ib_45 {10*unit}
ib54 vdd ib_54 {12*unit}
ibt5 vdd ib_t5 {12*unit}

xcore vin vout vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 vdd 0 core

.control
* Count the tail currents with the supply, since they come from it
op
let supply = -i(vsupply)
let power = v(vdd) * supply * 1e6
echo "core_power_uw = $&power"

* Integrate the output noise over the band, with the source resistor included
noise v(vout) vsource dec 50 100 20k 1
setplot noise2
let total = onoise_total * 1e6
echo "core_noise_uv = $&total"
.endc

.end
