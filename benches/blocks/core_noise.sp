Rutlaf core noise and power
.include ../../circuits/core.spice
.include core_tails.inc

* Supply, common mode and source
vsupply vdd 0 {vdd}
vcm_source vcm 0 0.6
vsource source 0 dc 0.6 ac 1
rsource source vin 10k
* Buffer input
cbuffer vout 0 50f

* Tail currents at the centre code, drawn from the supply
.param tail_scale=1
xtails ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 vdd core_tails

xcore vin vout vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 vdd vdd 0 core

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
