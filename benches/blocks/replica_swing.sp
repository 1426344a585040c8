Replica ramp current over the output swing
.include ../../circuits/replica.spice
.include ../../circuits/comparator.spice
.inc $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period={1/32768}

* Bias at 37.5 nA, with the 50 mV step and a 0.4 V threshold
.param ibias=37.5n vthr_level=0.4 vstep_level=50m
.include replica_fixture.inc

* Drive az and then one integration
vaz_logic az_l 0 pwl(0 {vdd} {9.5*period} {vdd} {9.5*period+2n} 0)
vintg_logic intg_l 0 pwl(0 0 {10*period} 0 {10*period+2n} {vdd} {18*period} {vdd} {18*period+2n} 0)

* Hold the top plate above the ramp's start, then at nine levels from 0.8 V down to 0.4 V
vforce_source force_s 0 pwl(0 0.4 {10*period} 0.4
+ {10*period+0*8*period/10+20n} 0.95 {10*period+1*8*period/10} 0.95
+ {10*period+1*8*period/10+20n} 0.80 {10*period+2*8*period/10} 0.80
+ {10*period+2*8*period/10+20n} 0.75 {10*period+3*8*period/10} 0.75
+ {10*period+3*8*period/10+20n} 0.70 {10*period+4*8*period/10} 0.70
+ {10*period+4*8*period/10+20n} 0.65 {10*period+5*8*period/10} 0.65
+ {10*period+5*8*period/10+20n} 0.60 {10*period+6*8*period/10} 0.60
+ {10*period+6*8*period/10+20n} 0.55 {10*period+7*8*period/10} 0.55
+ {10*period+7*8*period/10+20n} 0.50 {10*period+8*8*period/10} 0.50
+ {10*period+8*8*period/10+20n} 0.45 {10*period+9*8*period/10} 0.45
+ {10*period+9*8*period/10+20n} 0.40 {10*period+10*8*period/10} 0.40 {18*period+20n} 0.4)
rforce force_s ramp 1k

.control
let period = 1/32768
tran 20n 565u

* Read the current that the OTA gives at the end of each level
let level = 0
let currents = vector(10)
while level < 10
  let t_read = 10*period + (level + 1)*8*period/10 - 0.5u
  unlet i_level
  meas tran i_level find i(vforce_source) at=$&t_read
  let currents[level] = i_level
  let level = level + 1
end

* Take the current that one cell sinks, above the ramp and at the nine ramp levels
let cells = 8
let above = -currents[0]/cells
let currents = -currents[1,9]/cells
let mean = mean(currents)
let departure = abs(currents - mean)/mean*100
let swing_departure_pct = vecmax(departure)
let swing_slope_pct = (currents[8] - currents[0])/mean*100
let ramp_mean_na = mean*1e9
echo "swing_departure_pct = $&swing_departure_pct"
echo "swing_slope_pct = $&swing_slope_pct"
echo "ramp_mean_na = $&ramp_mean_na"

* Compare the current at 0.95 V with the current at the ramp's start
let headroom_pct = (above/currents[0] - 1)*100
echo "headroom_pct = $&headroom_pct"
.endc
.end
