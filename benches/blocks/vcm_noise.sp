Rutlaf vcm_ref output noise
.include ../../circuits/vcm_ref.spice

* Feed the supply, the threshold and the bias block's 25 nA sink
vsupply vdd 0 {vdd}
vthr_source thr_source 0 0.4 ac 1
rthr thr_source vthr 10k
ibias ib 0 25n

* Load vcm with the core, replica and comparator inputs, and the replica's balance unit
.param balance=1
xdut vthr vcm tap tap ib vdd 0 vcm_ref
cload vcm 0 300f
cbalance vcm 0 {balance*8p+1f}

.control
* Integrate the noise on vcm over the filter's noise band
echo "vcm_noise: noise on vcm from 100 Hz to 20 kHz, with the replica's 8 pF"
noise v(vcm) vthr_source dec 50 100 20k
setplot noise2
let total = 1e6 * onoise_total
echo "vcm_noise_uv = $&total"

* Repeat with vcm_ref alone
alterparam balance = 0
reset
echo "vcm_noise: vcm_ref alone"
noise v(vcm) vthr_source dec 50 100 20k
let total = 1e6 * onoise_total
echo "vcm_noise_alone_uv = $&total"
.endc

.end
