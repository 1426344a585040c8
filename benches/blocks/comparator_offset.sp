Comparator input offset by bisection
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param overdrive=0

* Supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}

* Drive inp as the held top plate of Ci and inm as vcm with its decoupling
vinp_source inp_s 0 {0.6+overdrive}
rinp inp_s inp 100k
xci inp 0 cap_cmim w=73.03u l=73.03u
vinm_source inm_s 0 0.6
rinm inm_s inm 100k
cinm inm 0 16p

* Strobe once through a kit buffer
vclk_source clk_s 0 pwl(0 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0)
xclk_buffer clk clk_s vddl 0 sg13g2_buf_1

xcomparator inp inm clk decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

.control
let low = -4m
let high = 4m
let step = 0

* Halve the interval that holds the flip, 12 times
while step < 12
  let middle = (low + high)/2
  alterparam overdrive = $&middle
  reset
  tran 1n 2.9u
  let level = v(decision)[length(time) - 1]
  if level > 0.5*v(vdd)[0]
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* Refuse an offset at the edge of the search range
let offset_uv = (low + high)/2*1e6
if abs(offset_uv) < 3990
  echo "offset_uv = $&offset_uv"
else
  echo "offset search failed, the flip lies outside 4 mV"
end
.endc
.end
