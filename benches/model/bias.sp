Rutlaf model parameters, tail currents against code
.include ../../circuits/bias.spice

.param code=32

* Feed the supply and the reference
vsupply vdd 0 {vdd}
iiref 0 iref dc 100n

* Drive the logic pins through 1 kOhm
ven_source en_source 0 {vdd}
ren en_source en 1k
venb_source enb_source 0 0
renb enb_source enb 1k
vrep_source rep_source 0 {vdd}
rrep rep_source rep_on 1k
vrepb_source repb_source 0 0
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
set wr_singlescale
set wr_vecnames

* Make the tables before any analysis, so that every plot sees them
let codes = vector(64)
let out_t1 = vector(64)
let out_12 = vector(64)
let out_21 = vector(64)
let out_23 = vector(64)
let out_32 = vector(64)
let out_34 = vector(64)
let out_43 = vector(64)
let out_45 = vector(64)
let out_54 = vector(64)
let out_t5 = vector(64)
let out_rep = vector(64)
let k = 0

* Sweep every code, each from its own operating point at reltol 1e-3
* At 1e-4 Newton and every stepping method failed at code 38 at ss_cold, and the transient fallback
* left the DAC off. reset restores the header's reltol, so it is set again after each one.
echo "bias: 64 codes, 11 outputs"
while k < 64
  alterparam code = $&k
  reset
  option reltol=1e-3
  op
  let out_t1[k] = i(v.xl_t1.vsense)
  let out_12[k] = i(v.xl_12.vsense)
  let out_21[k] = i(v.xl_21.vsense)
  let out_23[k] = i(v.xl_23.vsense)
  let out_32[k] = i(v.xl_32.vsense)
  let out_34[k] = i(v.xl_34.vsense)
  let out_43[k] = i(v.xl_43.vsense)
  let out_45[k] = i(v.xl_45.vsense)
  let out_54[k] = i(v.xl_54.vsense)
  let out_t5[k] = i(v.xl_t5.vsense)
  let out_rep[k] = i(v.xl_rep.vsense)
  let k = k + 1
end

* Write one row a code
setplot new
let code = codes
let ib_t1 = out_t1
let ib_12 = out_12
let ib_21 = out_21
let ib_23 = out_23
let ib_32 = out_32
let ib_34 = out_34
let ib_43 = out_43
let ib_45 = out_45
let ib_54 = out_54
let ib_t5 = out_t5
let ib_rep = out_rep
setscale code
wrdata bias.txt ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 ib_rep
.endc

.end
