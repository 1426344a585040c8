Rutlaf bias output compliance
.include ../../circuits/bias.spice

.param code=32 vload=0.1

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

* Hold the outputs at the load's diode voltage
vl_t1 ib_t1 0 {vload}
vl_12 ib_12 0 {vload}
vl_21 ib_21 0 {vload}
vl_23 ib_23 0 {vload}
vl_32 ib_32 0 {vload}
vl_34 ib_34 0 {vload}
vl_43 ib_43 0 {vload}
vl_45 ib_45 0 {vload}
vl_54 ib_54 0 {vload}
vl_t5 ib_t5 0 {vload}
vl_rep ib_rep 0 {vload}
vl_rep2 ib_rep2 0 {vload}
vl_rep3 ib_rep3 0 {vload}
vl_rep4 ib_rep4 0 {vload}
vl_rep5 ib_rep5 0 {vload}
vl_rep6 ib_rep6 0 {vload}
vl_rep7 ib_rep7 0 {vload}
vl_rep8 ib_rep8 0 {vload}
vsupply_vcm vdd_vcm 0 {vdd}
xl_vcm ib_vcm ib_vcm vdd_vcm vdd_vcm sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsupply_buf vdd_buf 0 {vdd}
xl_buf ib_buf ib_buf vdd_buf vdd_buf sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* Step the load voltage across and beyond the OTA pin's range
echo "bias_compliance: outputs held at 30 to 450 mV"
let unit = 100e-9 / 32
let values = vector(5)
let k = 0
foreach millivolts 30 100 200 300 450
  alterparam vload = {$millivolts}m
  reset
  op
  let values[k] = 100 * i(vl_t1) / 12 / unit
  let value = values[k]
  echo "bias_unit_{$millivolts}mv_pct = $&value"
  let k = k + 1
end
let change = vecmax(values) - vecmin(values)
echo "bias_unit_change_pct = $&change"
.endc

.end
