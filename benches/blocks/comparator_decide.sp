Comparator decisions, resolution, supply and kickback
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies, the comparator alone on vsupply
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}

* Drive inp as the held top plate of Ci, stepped to +1, -1, +0.5 and -0.5 mV between strobes
vinp_source inp_s 0 pwl(0 0.601 10.5u 0.601 10.51u 0.599 20.5u 0.599 20.51u 0.6005 30.5u 0.6005 30.51u 0.5995)
rinp inp_s inp 100k
xci inp 0 cap_cmim w=73.03u l=73.03u

* Model vcm as its reference's output resistance and 16 pF of decoupling
vinm_source inm_s 0 0.6
rinm inm_s inm 100k
cinm inm 0 16p

* Strobe through a kit buffer, 2 us high in every 10 us and 20 us the last time
vclk_source clk_s 0 pwl(0 0 8u 0 8.002u {vdd} 10u {vdd} 10.002u 0 18u 0 18.002u {vdd} 20u {vdd} 20.002u 0
+ 28u 0 28.002u {vdd} 30u {vdd} 30.002u 0 38u 0 38.002u {vdd} 58u {vdd} 58.002u 0)
xclk_buffer clk clk_s vddl 0 sg13g2_buf_1

xcomparator inp inm clk decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

.control
tran 1n 62u

* Read each decision just before the strobe falls
meas tran out_plus_1000uv find v(decision) at=9.9u
meas tran out_minus_1000uv find v(decision) at=19.9u
meas tran out_plus_500uv find v(decision) at=29.9u
meas tran out_minus_500uv find v(decision) at=57.9u
let half = 0.5*v(vdd)[0]
foreach name plus_1000uv minus_1000uv plus_500uv minus_500uv
  let level = out_$name
  if level > half
    echo "decision_$name = 1"
  else
    echo "decision_$name = 0"
  end
end

* Time each flip of the output from the strobe edge
meas tran resolve_minus_1000 trig v(clk) val=$&half td=17u rise=1 targ v(decision) val=$&half td=17u fall=1
meas tran resolve_plus_500 trig v(clk) val=$&half td=27u rise=1 targ v(decision) val=$&half td=27u rise=1
meas tran resolve_minus_500 trig v(clk) val=$&half td=37u rise=1 targ v(decision) val=$&half td=37u fall=1
let resolution_ns = max(max(resolve_minus_1000, resolve_plus_500), resolve_minus_500)*1e9
echo "resolution_ns = $&resolution_ns"

* Average the supply current with the strobe low and high
meas tran supply_low avg i(vsupply) from=32u to=37.5u
meas tran supply_high avg i(vsupply) from=50u to=57.9u
let supply_low_pa = -supply_low*1e12
let supply_high_pa = -supply_high*1e12
echo "supply_low_pa = $&supply_low_pa"
echo "supply_high_pa = $&supply_high_pa"

* Take the largest excursion of each input within 1 us of the last strobe edge
meas tran inm_before find v(inm) at=37.9u
meas tran inm_high max v(inm) from=38u to=39u
meas tran inm_low min v(inm) from=38u to=39u
meas tran inp_before find v(inp) at=37.9u
meas tran inp_high max v(inp) from=38u to=39u
meas tran inp_low min v(inp) from=38u to=39u
let kickback_inm_uv = max(inm_high - inm_before, inm_before - inm_low)*1e6
let kickback_inp_uv = max(inp_high - inp_before, inp_before - inp_low)*1e6
echo "kickback_inm_uv = $&kickback_inm_uv"
echo "kickback_inp_uv = $&kickback_inp_uv"

* Find the input current late in the long strobe and before the first one
meas tran inm_strobe find v(inm) at=57.9u
meas tran inm_idle find v(inm) at=7.9u
let input_current_high_pa = (0.6 - inm_strobe)/100k*1e12
let input_current_low_pa = (0.6 - inm_idle)/100k*1e12
echo "input_current_high_pa = $&input_current_high_pa"
echo "input_current_low_pa = $&input_current_low_pa"
.endc
.end
