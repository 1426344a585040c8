Rutlaf model parameters, output buffer gain, offset and input load
.include ../../circuits/buffer.spice

* Supply, enable and the bias block's 25 nA sink
vsupply vdd 0 {vdd}
ven en 0 {vdd}
ibias ib 0 25n

* Unity feedback as at the top level, with the ADC's 2 pF on vout
vsource in 0 dc 0.6 ac 0
xdut in out out ib en vdd 0 buffer
cadc out 0 2p

.control
* Offset at 0.6 V and the input capacitance at 10 kHz
op
let offset = v(out) - v(in)
echo "buffer_offset_v = $&offset"
alter vsource ac = 1
ac lin 1 10k 10k
let cin_ff = imag(-i(vsource) / v(in)) / (2 * pi * 1e4) * 1e15
echo "buffer_cin_ff = $&cin_ff"

* Gain from the slope over 0.595 V to 0.605 V
dc vsource 0.595 0.605 0.005
let slope = (v(out)[2] - v(out)[0]) / (v(in)[2] - v(in)[0])
echo "buffer_gain = $&slope"
.endc

.end
