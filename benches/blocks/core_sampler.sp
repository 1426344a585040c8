Rutlaf core into a sampling ADC
.include ../../circuits/core.spice
.include core_tails.inc

* Sample at 40 kS/s with a 2 us track window
* The hold capacitor keeps its last sample between windows, so each window shares charge
* with the 6 pF of node 5. The window closes at every multiple of 25 us.
.param rate=40k track=2u

* Supply, common mode and source
vsupply vdd 0 {vdd}
vcm_source vcm 0 0.6
vsource source 0 dc 0.6 sin(0.6 25m 1k)
rsource_fixed source vin_fixed 10k
rsource_switched source vin_switched 10k

* Load one core with a fixed 2 pF, as the sign-off benches do
cadc_fixed vout_fixed 0 2p

* Load the other through a sampling switch
vclock clock 0 pulse(0 1.2 {1/rate-track} 1n 1n {track-2n} {1/rate})
sadc vout_switched hold clock 0 sampler
.model sampler sw vt=0.6 vh=0.1 ron=1k roff=1e13
chold hold 0 2p

* Tail currents at the centre code
.param tail_scale=1
xtails_fixed a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 vdd core_tails
xtails_switched b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vdd core_tails
xcore_fixed vin_fixed vout_fixed vcm a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 vdd vdd 0 core
xcore_switched vin_switched vout_switched vcm b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 vdd vdd 0 core

.option method=gear reltol=1e-4

.control
* Run each tone and read both outputs 5 us after every window closes
foreach frequency 1e3 8e3
  alter @vsource[sin] = [ 0.6 25e-3 $frequency ]
  tran 25u 6.005m 2.005m 0.5u
  linearize v(vout_fixed) v(hold)
  let count = 160
  let phase = 2 * pi * $frequency * time[0,count-1]
  let fixed = v(vout_fixed)[0,count-1]
  let held = v(hold)[0,count-1]

  * Take the tone's amplitude from the samples by a single-bin transform
  let fixed_amplitude = 2 * sqrt(mean(fixed * cos(phase))^2 + mean(fixed * sin(phase))^2)
  let held_amplitude = 2 * sqrt(mean(held * cos(phase))^2 + mean(held * sin(phase))^2)
  let fixed_db = db(fixed_amplitude / 25e-3)
  let held_db = db(held_amplitude / 25e-3)
  if $frequency = 1e3
    echo "gain_fixed_1k_db = $&fixed_db"
    echo "gain_sampled_1k_db = $&held_db"
    set fixed_1k = $&fixed_db
    set held_1k = $&held_db
  else
    let fixed_8k = fixed_db - $fixed_1k
    let held_8k = held_db - $held_1k
    let loss = fixed_8k - held_8k
    echo "fixed_8k_over_1k_db = $&fixed_8k"
    echo "sampled_8k_over_1k_db = $&held_8k"
    echo "sampling_loss_8k_db = $&loss"
  end
  destroy all
end
.endc

.end
