Rutlaf bias into the OTA tail pins
.include ../../circuits/bias.spice
.include ../../circuits/ota.spice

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

* Load every output with its own OTA, inputs and output held at 0.6 V
vcommon common 0 0.6
vs_t1 ib_t1 pin_t1 0
xo_t1 common common common pin_t1 vdd 0 ota
vs_12 ib_12 pin_12 0
xo_12 common common common pin_12 vdd 0 ota
vs_21 ib_21 pin_21 0
xo_21 common common common pin_21 vdd 0 ota
vs_23 ib_23 pin_23 0
xo_23 common common common pin_23 vdd 0 ota
vs_32 ib_32 pin_32 0
xo_32 common common common pin_32 vdd 0 ota
vs_34 ib_34 pin_34 0
xo_34 common common common pin_34 vdd 0 ota
vs_43 ib_43 pin_43 0
xo_43 common common common pin_43 vdd 0 ota
vs_45 ib_45 pin_45 0
xo_45 common common common pin_45 vdd 0 ota
vs_54 ib_54 pin_54 0
xo_54 common common common pin_54 vdd 0 ota
vs_t5 ib_t5 pin_t5 0
xo_t5 common common common pin_t5 vdd 0 ota
vs_rep ib_rep pin_rep 0
xo_rep common common common pin_rep vdd 0 ota
vs_rep2 ib_rep2 pin_rep2 0
xo_rep2 common common common pin_rep2 vdd 0 ota
vs_rep3 ib_rep3 pin_rep3 0
xo_rep3 common common common pin_rep3 vdd 0 ota
vs_rep4 ib_rep4 pin_rep4 0
xo_rep4 common common common pin_rep4 vdd 0 ota
vs_rep5 ib_rep5 pin_rep5 0
xo_rep5 common common common pin_rep5 vdd 0 ota
vs_rep6 ib_rep6 pin_rep6 0
xo_rep6 common common common pin_rep6 vdd 0 ota
vs_rep7 ib_rep7 pin_rep7 0
xo_rep7 common common common pin_rep7 vdd 0 ota
vs_rep8 ib_rep8 pin_rep8 0
xo_rep8 common common common pin_rep8 vdd 0 ota
vsupply_vcm vdd_vcm 0 {vdd}
xl_vcm ib_vcm ib_vcm vdd_vcm vdd_vcm sg13_lv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsupply_buf vdd_buf 0 {vdd}
xl_buf ib_buf ib_buf vdd_buf vdd_buf sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
echo "bias_ota: every output into an OTA tail pin"
op

* Read the pin voltages and the unit current at code 32
let pins = vector(11)
let pins[0] = v(pin_t1)
let pins[1] = v(pin_12)
let pins[2] = v(pin_21)
let pins[3] = v(pin_23)
let pins[4] = v(pin_32)
let pins[5] = v(pin_34)
let pins[6] = v(pin_43)
let pins[7] = v(pin_45)
let pins[8] = v(pin_54)
let pins[9] = v(pin_t5)
let pins[10] = v(pin_rep)
let lowest = vecmin(pins)
let highest = vecmax(pins)
let unit = 100 * i(vs_t1) / 12 / (100e-9 / 32)
let rep_t1 = 100 * (i(vs_rep) / i(vs_t1) - 1)
let ratio2 = 100 * (i(vs_21) / i(vs_t1) * 12 / 10 - 1)
let ratio3 = 100 * (i(vs_32) / i(vs_t1) * 12 / 7 - 1)
echo "bias_ota_pin_min_v = $&lowest"
echo "bias_ota_pin_max_v = $&highest"
echo "bias_ota_unit_pct = $&unit"
echo "bias_ota_rep_t1_pct = $&rep_t1"
echo "bias_ota_g2_ratio_pct = $&ratio2"
echo "bias_ota_g3_ratio_pct = $&ratio3"

* Repeat at both ends of the DAC
foreach code 0 63
  alterparam code = $code
  reset
  op
  let value = 100 * i(vs_t1) / 12 / (100e-9 / 32)
  let pin = v(pin_t1)
  echo "bias_ota_code{$code}_unit_pct = $&value"
  echo "bias_ota_code{$code}_pin_v = $&pin"
end
.endc

.end
