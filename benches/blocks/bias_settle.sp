Rutlaf bias start-up and code steps
.include ../../circuits/bias.spice

* Enable at 10 us, then codes 32, 16, 48, 31 and 32, each held 300 us
.param ten=10u edge=1n t1=400u t2=700u t3=1000u t4=1300u

* Feed the supply and the reference
vsupply vdd 0 {vdd}
iiref 0 iref dc 100n

* Drive the logic pins through 1 kOhm with 1 ns edges
ven_source en_source 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
ren en_source en 1k
venb_source enb_source 0 pwl(0 {vdd} {ten} {vdd} {ten+edge} 0)
renb enb_source enb 1k
vrep_source rep_source 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
rrep rep_source rep_on 1k
vrepb_source repb_source 0 pwl(0 {vdd} {ten} {vdd} {ten+edge} 0)
rrepb repb_source rep_onb 1k
vd5 d5s 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
vd5b d5bs 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vd4 d4s 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vd4b d4bs 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t4} 0 {t4+edge} {vdd})
vd3 d3s 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vd3b d3bs 0 pwl(0 {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
vd2 d2s 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vd2b d2bs 0 pwl(0 {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
vd1 d1s 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vd1b d1bs 0 pwl(0 {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
vd0 d0s 0 pwl(0 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0)
vd0b d0bs 0 pwl(0 {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd})
rd5 d5s d5 1k
rd5b d5bs d5b 1k
rd4 d4s d4 1k
rd4b d4bs d4b 1k
rd3 d3s d3 1k
rd3b d3bs d3b 1k
rd2 d2s d2 1k
rd2b d2bs d2b 1k
rd1 d1s d1 1k
rd1b d1bs d1b 1k
rd0 d0s d0 1k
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

* Use Gear integration, since trapezoidal steps ring in the sensed load currents
.option method=gear reltol=1e-4

.control
echo "bias_settle: enable at 10 us, four code steps, running 1.6 ms"
tran 0.1u 1600u 0 0.2u
let rep = i(v.xl_rep.vsense)
let lsb = 100e-9 / 32 * 12 / 67

* Find the last time the replica current is outside its band after each event
let starts = vector(5)
let starts[0] = 10e-6
let starts[1] = 400e-6
let starts[2] = 700e-6
let starts[3] = 1000e-6
let starts[4] = 1300e-6
let k = 0
foreach event startup down16 up32 down17 carry
  let begin = starts[$&k]
  let stop = begin + 290e-6
  if k = 0
    let stop = 390e-6
  end
  let window = (time gt begin) * (time lt stop)
  let final = mean(rep * (time gt stop - 5e-6) * (time lt stop)) / mean((time gt stop - 5e-6) * (time lt stop))
  let outside_lsb = abs(rep - final) gt 0.1 * lsb
  let outside_pct = abs(rep - final) gt 0.01 * final
  let settle_lsb = 1e6 * (vecmax(time * window * outside_lsb) - begin)
  let settle_pct = 1e6 * (vecmax(time * window * outside_pct) - begin)
  echo "bias_settle_{$event}_lsb_us = $&settle_lsb"
  echo "bias_settle_{$event}_pct_us = $&settle_pct"
  let k = k + 1
end
.endc

.end
