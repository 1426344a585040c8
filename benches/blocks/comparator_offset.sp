Comparator input offset by bisection
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param overdrive=0

* Supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}

* Drive inp as vthr from the host and inm as the held top plate of Ci
* Ci's bottom plate sits on vthr during the hold, as in the replica. The 1 MOhm source
* stands for the OTA's output and leaves the top plate nearly floating at the strobe.
vthr_source thr_s 0 0.4
rthr thr_s vthr 10k
xwire_thr vthr 0 cparasitic c=20f
vramp_source ramp_s 0 {0.4-overdrive}
rramp ramp_s ramp 1meg
xci ramp vthr cap_cmim w=73.03u l=73.03u
xwire_ramp ramp 0 cparasitic c=30f

* Strobe once through a kit buffer
vclk_source clk_s 0 pwl(0 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0)
xclk_buffer clk clk_s vddl 0 sg13g2_buf_1

xcomparator vthr ramp clk decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

.control
let low = -4m
let high = 4m
let step = 0

* Halve the interval that holds the flip, 12 times
echo "comparator_offset: bisection over 4 mV either side, 12 steps"
while step < 12
  let middle = (low + high)/2
  alterparam overdrive = $&middle
  reset
  tran 1n 2.9u
  let level = v(decision)[length(time) - 1]
  if level gt 0.5*v(vdd)[0]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* Refuse an offset at the edge of the search range
let offset_uv = (low + high)/2*1e6
if abs(offset_uv) lt 3990
  echo "offset_uv = $&offset_uv"
else
  echo "offset search failed, the flip lies outside 4 mV"
end
.endc
.end
