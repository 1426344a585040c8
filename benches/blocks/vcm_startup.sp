Rutlaf vcm_ref start-up from enable
.include ../../circuits/bias.spice
.include ../../circuits/vcm_ref.spice
.include ../../circuits/replica.spice

* Pivot as the sign-off does, since the eight cells are slow to converge with sparse's default
.option pivrel=0.5

* Enable at 20 us, with vcm starting at 0 V
.param ten=20u edge=1n period={1/32768}

* Hold az high from the start
* cal_sar sets az while en is low and keeps it high through the eight-period start-up wait,
* so the replica's gp nodes (eight cells of 4.1 pF) sit on vcm from power-up and vcm_ref
* charges them with its own decoupling from 0 V.
.param reset_load=1

* Feed the supply, the reference and the threshold
vsupply vdd 0 {vdd}
iiref 0 iref dc 100n
vthr_source thr_source 0 0.4
rthr thr_source vthr 10k

* Drive the logic pins through 1 kOhm with 1 ns edges, at code 32
ven_source en_source 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
ren en_source en 1k
venb_source enb_source 0 pwl(0 {vdd} {ten} {vdd} {ten+edge} 0)
renb enb_source enb 1k
vhigh high 0 {vdd}
rrep high rep_on 1k
rd5 high d5 1k
rd4b high d4b 1k
rd3b high d3b 1k
rd2b high d2b 1k
rd1b high d1b 1k
rd0b high d0b 1k
rrepb 0 rep_onb 1k
rd5b 0 d5b 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k

xdut iref en enb d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b rep_on rep_onb
+ ib_rep2 ib_rep3 ib_rep4 ib_rep5 ib_rep6 ib_rep7 ib_rep8
+ ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 ib_rep ib_vcm ib_buf vdd 0 bias

xvcm vthr vcm tap tap ib_vcm vdd 0 vcm_ref

* Load vcm with the core inputs and its wire between blocks
cload vcm 0 300f
xwire vcm 0 cparasitic c=60f

* Drive the replica's phases, az then held high as in the start-up wait
vaz_source az_source 0 {reset_load*vdd}
raz az_source az 1k
vazb_source azb_source 0 {vdd-reset_load*vdd}
razb azb_source azb 1k
rintg 0 intg 1k
rintgb high intgb 1k
vstep_source step_source 0 50m
rstep step_source vstep 1k

* Connect the replica's eight cells, biased from ib_rep to ib_rep8
xreplica ramp vcm vthr vstep ib_rep ib_rep2 ib_rep3 ib_rep4 ib_rep5 ib_rep6 ib_rep7 ib_rep8
+ az azb intg intgb vdd vdd 0 replica
xwire_ramp ramp 0 cparasitic c=10f

* Load each core output with a stand-in OTA diode
.subckt diode_load ib vss
vsense ib drain 0
xn drain drain vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends diode_load
xl_t1 ib_t1 0 diode_load
xl_12 ib_12 0 diode_load
xl_21 ib_21 0 diode_load
xl_23 ib_23 0 diode_load
xl_32 ib_32 0 diode_load
xl_34 ib_34 0 diode_load
xl_43 ib_43 0 diode_load
xl_45 ib_45 0 diode_load
xl_54 ib_54 0 diode_load
xl_t5 ib_t5 0 diode_load

* Load ib_buf with a stand-in for the buffer's bias diode
vsupply_buf vdd_buf 0 {vdd}
xl_buf ib_buf ib_buf vdd_buf vdd_buf sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Start from power-up: every node at 0 V (uic) with the supply on and en low for 20 us
* A discharged gp takes the most charge from vcm. An operating point with en low is not solved,
* because the replica's nodes float then and at ss_cold Newton, gmin and source stepping all fail.
.ic v(vcm)=0 v(tap)=0 v(ramp)=0
+ v(xreplica.xcell1.gp)=0 v(xreplica.gm1)=0 v(xreplica.xcell1.amp)=0 v(xreplica.xcell1.tz)=0 v(xreplica.xcell1.run)=0
+ v(xreplica.xcell2.gp)=0 v(xreplica.gm2)=0 v(xreplica.xcell2.amp)=0 v(xreplica.xcell2.tz)=0 v(xreplica.xcell2.run)=0
+ v(xreplica.xcell3.gp)=0 v(xreplica.gm3)=0 v(xreplica.xcell3.amp)=0 v(xreplica.xcell3.tz)=0 v(xreplica.xcell3.run)=0
+ v(xreplica.xcell4.gp)=0 v(xreplica.gm4)=0 v(xreplica.xcell4.amp)=0 v(xreplica.xcell4.tz)=0 v(xreplica.xcell4.run)=0
+ v(xreplica.xcell5.gp)=0 v(xreplica.gm5)=0 v(xreplica.xcell5.amp)=0 v(xreplica.xcell5.tz)=0 v(xreplica.xcell5.run)=0
+ v(xreplica.xcell6.gp)=0 v(xreplica.gm6)=0 v(xreplica.xcell6.amp)=0 v(xreplica.xcell6.tz)=0 v(xreplica.xcell6.run)=0
+ v(xreplica.xcell7.gp)=0 v(xreplica.gm7)=0 v(xreplica.xcell7.amp)=0 v(xreplica.xcell7.tz)=0 v(xreplica.xcell7.run)=0
+ v(xreplica.xcell8.gp)=0 v(xreplica.gm8)=0 v(xreplica.xcell8.amp)=0 v(xreplica.xcell8.tz)=0 v(xreplica.xcell8.run)=0

* Use Gear integration, as in the other transient benches
.option method=gear reltol=1e-4

.control
echo "vcm_startup: enable at 20 us, replica in az throughout, running 1 ms"
tran 0.1u 1000u 0 0.5u uic

* Time the settling to 1 mV of the final level, from en rising
let final = mean(v(vcm) * (time gt 990e-6)) / mean(time gt 990e-6)
let outside = abs(v(vcm) - final) gt 1e-3
let settle = 1e6 * (vecmax(time * outside) - 20e-6)
let offset = 1000 * (final - 1.5 * v(thr_source)[0])
let start = 1000 * v(vcm)[0]
echo "vcm_start_mv = $&start"
echo "vcm_settle_us = $&settle"
echo "vcm_final_offset_mv = $&offset"

* Repeat with az held low
alterparam reset_load = 0
reset
echo "vcm_startup: enable at 20 us, az low, vcm lightly loaded"
tran 0.1u 1000u 0 0.5u uic
let final = mean(v(vcm) * (time gt 990e-6)) / mean(time gt 990e-6)
let outside = abs(v(vcm) - final) gt 1e-3
let settle = 1e6 * (vecmax(time * outside) - 20e-6)
echo "vcm_settle_light_us = $&settle"
.endc

.end
