Comparator decisions, resolution, supply and kickback
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies, the comparator alone on vsupply
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}

* Drive inp as vthr from the host through 10 kOhm
vthr_source thr_s 0 0.4
rthr thr_s vthr 10k
xwire_thr vthr 0 cparasitic c=20f

* Drive inm as the held top plate of Ci, whose bottom plate sits on vthr
* The ramp steps every 50 us so that inp is 1 mV above, 1 mV below, 0.5 mV above and
* 0.5 mV below inm. The 1 MOhm source settles Ci in 8 us.
vramp_source ramp_s 0 pwl(0 0.399 50u 0.399 50.01u 0.401 100u 0.401 100.01u 0.3995 150u 0.3995 150.01u 0.4005)
rramp ramp_s ramp 1meg
xci ramp vthr cap_cmim w=73.03u l=73.03u
xwire_ramp ramp 0 cparasitic c=30f

* Sense the input currents
vsense_plus vthr inp 0
vsense_minus ramp inm 0

* Strobe through a kit buffer, 2 us high before each step and 20 us the last time
vclk_source clk_s 0 pwl(0 0 45u 0 45.002u {vdd} 47u {vdd} 47.002u 0 95u 0 95.002u {vdd} 97u {vdd} 97.002u 0
+ 145u 0 145.002u {vdd} 147u {vdd} 147.002u 0 195u 0 195.002u {vdd} 215u {vdd} 215.002u 0)
xclk_buffer clk clk_s vddl 0 sg13g2_buf_1

xcomparator inp inm clk decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1

.control
echo "comparator_decide: four strobes with inp and inm near 0.4 V"
tran 1n 220u

* Read each decision just before the strobe falls
meas tran out_plus_1000uv find v(decision) at=46.9u
meas tran out_minus_1000uv find v(decision) at=96.9u
meas tran out_plus_500uv find v(decision) at=146.9u
meas tran out_minus_500uv find v(decision) at=214.9u
let half = 0.5*v(vdd)[0]
foreach name plus_1000uv minus_1000uv plus_500uv minus_500uv
  let level = out_$name
  if level gt half
    echo "decision_$name = 1"
  else
    echo "decision_$name = 0"
  end
end

* Time each flip of the output from the strobe edge
meas tran resolve_minus_1000 trig v(clk) val=$&half td=94u rise=1 targ v(decision) val=$&half td=94u fall=1
meas tran resolve_plus_500 trig v(clk) val=$&half td=144u rise=1 targ v(decision) val=$&half td=144u rise=1
meas tran resolve_minus_500 trig v(clk) val=$&half td=194u rise=1 targ v(decision) val=$&half td=194u fall=1
let resolution_ns = max(max(resolve_minus_1000, resolve_plus_500), resolve_minus_500)*1e9
echo "resolution_ns = $&resolution_ns"

* Average the supply current with the strobe low and high
meas tran supply_low avg i(vsupply) from=160u to=194u
meas tran supply_high avg i(vsupply) from=205u to=214.9u
let supply_low_pa = -supply_low*1e12
let supply_high_pa = -supply_high*1e12
echo "supply_low_pa = $&supply_low_pa"
echo "supply_high_pa = $&supply_high_pa"

* Take the kick that the top plate holds 1 us after the last strobe edge
meas tran inm_before find v(inm) at=194.9u
meas tran inm_after find v(inm) at=196u
let kickback_inm_uv = (inm_after - inm_before)*1e6
echo "kickback_inm_uv = $&kickback_inm_uv"

* Take the largest excursion of vthr within 1 us of the same edge
meas tran inp_before find v(inp) at=194.9u
meas tran inp_high max v(inp) from=195u to=196u
meas tran inp_low min v(inp) from=195u to=196u
let kickback_inp_uv = max(inp_high - inp_before, inp_before - inp_low)*1e6
echo "kickback_inp_uv = $&kickback_inp_uv"

* Integrate the charge that vthr gives to inp when the strobe falls
meas tran kick_return integ i(vsense_plus) from=214.99u to=216u
let kick_return_fc = kick_return*1e15
echo "kick_return_fc = $&kick_return_fc"

* Average the current into inm, the top plate, with the strobe low and late in the long strobe
meas tran inm_current_low avg i(vsense_minus) from=160u to=194u
meas tran inm_current_high avg i(vsense_minus) from=205u to=214.9u
let input_current_low_pa = inm_current_low*1e12
let input_current_high_pa = inm_current_high*1e12
echo "input_current_low_pa = $&input_current_low_pa"
echo "input_current_high_pa = $&input_current_high_pa"
.endc
.end
