Rutlaf bias off-state leakage
.include ../../circuits/bias.spice

.param code=32 enable=0 replica=1

* Feed the supply and the reference
vsupply vdd 0 {vdd}
iiref 0 iref dc 100n

* Drive the logic pins through 1 kOhm
ven_source en_source 0 {enable*vdd}
ren en_source en 1k
venb_source enb_source 0 {(1-enable)*vdd}
renb enb_source enb 1k
vrep_source rep_source 0 {replica*vdd}
rrep rep_source rep_on 1k
vrepb_source repb_source 0 {(1-replica)*vdd}
rrepb repb_source rep_onb 1k
vd5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 d0s 0 {vdd*(code-2*floor(code/2))}
vd5b d5bs 0 {vdd*(1-floor(code/32)+2*floor(code/64))}
vd4b d4bs 0 {vdd*(1-floor(code/16)+2*floor(code/32))}
vd3b d3bs 0 {vdd*(1-floor(code/8)+2*floor(code/16))}
vd2b d2bs 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vd1b d1bs 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vd0b d0bs 0 {vdd*(1-code+2*floor(code/2))}
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
rd5b d5bs d5b 1k
rd4b d4bs d4b 1k
rd3b d3bs d3b 1k
rd2b d2bs d2b 1k
rd1b d1bs d1b 1k
rd0b d0bs d0b 1k

xdut iref en enb d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b rep_on rep_onb
+ ib_rep2 ib_rep3 ib_rep4 ib_rep5 ib_rep6 ib_rep7 ib_rep8
+ ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 ib_rep ib_vcm ib_buf vdd 0 bias

* Load each output with a stand-in OTA diode, and ib_vcm and ib_buf with PMOS diodes on their own supplies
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
xl_rep ib_rep 0 diode_load
xl_rep2 ib_rep2 0 diode_load
xl_rep3 ib_rep3 0 diode_load
xl_rep4 ib_rep4 0 diode_load
xl_rep5 ib_rep5 0 diode_load
xl_rep6 ib_rep6 0 diode_load
xl_rep7 ib_rep7 0 diode_load
xl_rep8 ib_rep8 0 diode_load
vsupply_vcm vdd_vcm 0 {vdd}
xl_vcm ib_vcm ib_vcm vdd_vcm vdd_vcm sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsupply_buf vdd_buf 0 {vdd}
xl_buf ib_buf ib_buf vdd_buf vdd_buf sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* Disable everything, with rep_on left high
echo "bias_off: en low"
op
let leak = vector(13)
let leak[0] = i(v.xl_t1.vsense)
let leak[1] = i(v.xl_12.vsense)
let leak[2] = i(v.xl_21.vsense)
let leak[3] = i(v.xl_23.vsense)
let leak[4] = i(v.xl_32.vsense)
let leak[5] = i(v.xl_34.vsense)
let leak[6] = i(v.xl_43.vsense)
let leak[7] = i(v.xl_45.vsense)
let leak[8] = i(v.xl_54.vsense)
let leak[9] = i(v.xl_t5.vsense)
let leak[10] = i(v.xl_rep.vsense)
let leak[11] = -i(vsupply_vcm)
let leak[12] = -i(vsupply_buf)
let worst = 1e12 * vecmax(abs(leak))
let supply = -1e9 * i(vsupply)
echo "bias_off_max_pa = $&worst"
echo "bias_off_supply_na = $&supply"

* Enable the filter outputs and switch only the replica off
alterparam enable = 1
alterparam replica = 0
reset
echo "bias_off: en high, rep_on low"
op
let rep_off = 1e12 * i(v.xl_rep.vsense)
echo "bias_rep_off_pa = $&rep_off"
.endc

.end
