Rutlaf sampled response after calibration
.include ../circuits/rutlaf.spice
.include ../circuits/cal_sar.spice

.param hold=0 held_code=32 switched=1
.param period={1/32768} ten=20u tramp=5u clocks=90 rate=40k track=2u

* Supply and references
.include supply.spice

* Tones of 100 mV peak to peak at 1 kHz and 8 kHz, added, through the source resistance
* Both fit whole periods into the 1 ms of samples, so one run serves both.
vtone_dc tone_dc 0 dc 0.6 pwl(0 {hold*0.6} {tramp} 0.6)
vtone_low tone tone_dc sin(0 50m 1k)
vtone_high signal tone dc 0 sin(0 50m 8k)
rsource signal vin 10k

* Track for 2 us in every 25 us once calibration is done, or load vout with a fixed 2 pF
* The hold capacitor keeps its last sample between windows, as the ADC's does. The gates are driven
* from sources with 20 ns edges, because kit cells with their fast edges made the run 1.7 times longer.
.if (hold == 0)
vtrack_source track_source 0 0
vtrackb_source trackb_source 0 {vdd}
.else
vtrack_source track_source 0 pulse(0 {vdd} {1/rate-track-10n} 20n 20n {track-20n} {1/rate})
vtrackb_source trackb_source 0 pulse({vdd} 0 {1/rate-track-10n} 20n 20n {track-20n} {1/rate})
.endif
rtrack track_source track 1k
rtrackb trackb_source trackb 1k
.if (switched == 1)
xsample_n vout track hold 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsample_p vout trackb hold vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
chold hold 0 2p
.else
cadc vout 0 2p
.endif

* Enable and a clock that the host stops once done is seen
* The host gives at most 90 clock periods, so that no clock edge breaks up the time steps of the tone
ven_source en_source 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_source en 1k
vclk_free clk_free 0 pulse(0 {vdd} {period/2} 10n 10n {period/2-10n} {period} {clocks})
bclk clk_source 0 v = v(clk_free) * (v(done) < {0.5*vdd} ? 1 : 0)
rclk clk_source clk 1k
cclk clk 0 5f

xdut vin vout iref vstep vthr run rep_on az intg strobe step_low step_high thr_hold code5 code4 code3 code2 code1 code0
+ cmp retune1 retune0 clk_lost vdd 0 rutlaf

* Logic in the loop, or the code held for the tones
.if (hold == 0)
xlogic clk en cmp retune1 retune0 clk_lost run rep_on az intg strobe step_low step_high thr_hold done
+ code5 code4 code3 code2 code1 code0 vdd 0 cal_sar
.else
.include held_code.spice
.endif

.control
set wr_singlescale
set wr_vecnames

* Calibrate from en
* Keep ngspice's usual trtol of 7, which it cuts to 1 for the logic's code models
* At 1 the cal run took about a quarter more time points for the same figures.
set xtrtol=7
tran 100n 2.5m 0 2u
let vdd_level = v(vdd)
wrdata sampler_cal.txt v(clk) v(en) v(done) vdd_level
let last = length(time) - 1
let half = vdd_level[last] / 2
let final_code = 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half) + 8*(v(code3)[last] gt half)
let final_code = final_code + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)
echo final code $&final_code

* Hold the final code and record the tones, sampled and then with the fixed load
* The two loads run one after the other, because with two copies of the circuit in one deck
* the operating point failed at ss_cold and the run started from a dead vcm.
alterparam hold=1
alterparam held_code=$&final_code
* Both solve their held-code operating point at reltol 1e-3, as the cal testbench does: at 1e-4
* Newton, gmin and source stepping fail at ss_cold, and the transient fallback leaves the filter
* unsettled (8 kHz over 1 kHz read -3.1 dB on the fixed load).
foreach switched 1 0
  alterparam switched=$switched
  reset
  option reltol=1e-3
  tran 100n 1.6m 0 1u
  let vdd_level = v(vdd)
  if $switched = 1
    wrdata sampler_switched.txt v(track) v(hold) v(vin) vdd_level
  else
    wrdata sampler_fixed.txt v(track) v(vout) v(vin) vdd_level
  end
end
.endc

.end
