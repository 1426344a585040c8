Rutlaf bias DAC transfer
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
* Sweep every code and keep the t1 current
echo "bias_dac: sweeping 64 codes"
let current = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  let current[k] = i(v.xl_t1.vsense)
  let k = k + 1
end

* Report the transfer in units of the centre current
let unit = 100e-9 / 32
let units = current / unit / 12
let lsb = (units[63] - units[0]) / 63
let step = 100 * lsb
let code0 = 100 * units[0]
let code32 = 100 * units[32]
let code63 = 100 * units[63]
echo "dac_code0_pct = $&code0"
echo "dac_code32_pct = $&code32"
echo "dac_code63_pct = $&code63"
echo "dac_step_pct = $&step"
foreach code 1 31 33 62
  let value = 100 * units[$code]
  echo "dac_code{$code}_pct = $&value"
end

* Check DNL at every code, and print it at the major carries
let dnl = vector(63)
let k = 0
let worst = 0
let monotonic = 1
while k < 63
  let dnl[k] = (units[k+1] - units[k]) / lsb - 1
  if abs(dnl[k]) gt worst
    let worst = abs(dnl[k])
  end
  if units[k+1] le units[k]
    let monotonic = 0
  end
  let k = k + 1
end
foreach carry 1 2 4 8 16 32
  let value = dnl[$carry - 1]
  echo "dac_dnl_c{$carry}_lsb = $&value"
end
echo "dac_dnl_max_lsb = $&worst"
echo "dac_monotonic = $&monotonic"
.endc

.end
