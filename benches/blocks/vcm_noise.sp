Rutlaf vcm_ref output noise
.include ../../circuits/vcm_ref.spice

* Feed the supply, the threshold and the bias block's 25 nA sink
vsupply vdd 0 {vdd}
vthr_source thr_source 0 0.4 ac 1
rthr thr_source vthr 10k
ibias ib 0 25n

* Load vcm with the core inputs
xdut vthr vcm tap tap ib vdd 0 vcm_ref
cload vcm 0 300f

* Load vcm with the gp nodes of the replica's eight cells, parked in az after calibration
* Cs and Ca stand in for the replica itself. With az low its open nodes have no DC path, and the
* noise analysis then reports hundreds of microvolts that are not there.
.param parked=1
vstep_source step_source 0 50m
rstep step_source vstep 1k
cstep vcm vstep {parked*8*1.36p+1f}
cground vcm 0 {parked*8*2.71p+1f}

.control
* Integrate the noise on vcm over the filter's noise band
echo "vcm_noise: noise on vcm from 100 Hz to 20 kHz, replica parked in az"
noise v(vcm) vthr_source dec 50 100 20k
setplot noise2
let total = 1e6 * onoise_total
echo "vcm_noise_uv = $&total"

* Repeat with az low, as during a trial
alterparam parked = 0
reset
echo "vcm_noise: az low, core inputs only"
noise v(vcm) vthr_source dec 50 100 20k
let total = 1e6 * onoise_total
echo "vcm_noise_light_uv = $&total"
.endc

.end
