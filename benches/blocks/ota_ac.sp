Rutlaf OTA transconductance, phase and output conductance
.include ../../circuits/ota.spice

* Supply, 12-unit tail current and the common mode
vsupply vdd 0 {vdd}
ibias vdd ib dc 37.5n
vcm_source cm 0 0.6

* Drive inp through 10 kOhm and hold inm and the output at the common mode
vdrive drive cm dc 0 ac 1
rdrive drive inp 10k
vinm inm 0 0.6
vout out 0 dc 0.6 ac 0
xdut inp inm out ib vdd 0 ota

* One node load of the core, series rppd and 8 pF, driven alone
vload load 0 dc 0 ac 1
xrload load plate 0 rppd w=0.5u l=72u
xcload plate 0 cap_cmim w=73.03u l=73.03u

.options abstol=1e-15 reltol=1e-6

.control
op
let tail = @n.xdut.xmta1.nsg13_lv_nmos[ids] + @n.xdut.xmtb1.nsg13_lv_nmos[ids]
let tail_ratio = tail / 37.5e-9
echo "ota_tail_per_ib = $&tail_ratio"

* Transconductance at 10 Hz
ac lin 1 10 10
let g = real(i(vout))
let g_ns = g * 1e9
let g_per_ib = g / 37.5e-9
let g_per_tail = g / op1.tail
echo "ota_g_ns = $&g_ns"
echo "ota_g_per_ib = $&g_per_ib"
echo "ota_g_per_tail = $&g_per_tail"

* Phase of G, input capacitance and one node load at 10 kHz
ac lin 1 10k 10k
let gc = i(vout)
let phase = 180 / pi * ph(gc)
let pole_mhz = 1e-2 / tan(-ph(gc))
let inp_current = (v(drive) - v(inp)) / 10k
let cin_ff = imag(inp_current / v(inp)) / (2 * pi * 1e4) * 1e15
let load_admittance = -i(vload)
echo "ota_phase_10k_deg = $&phase"
echo "ota_pole_equiv_mhz = $&pole_mhz"
echo "ota_cin_ff = $&cin_ff"

* Output admittance at 10 kHz, then the integrator built from this OTA and one node load
alter vdrive ac = 0
alter vout ac = 1
ac lin 1 10k 10k
let out_admittance = -i(vout)
let cout_ff = imag(out_admittance) / (2 * pi * 1e4) * 1e15
echo "ota_cout_ff = $&cout_ff"
let integrator = ac2.gc / (out_admittance + ac2.load_admittance)
let deviation = 180 / pi * ph(integrator) + 90
echo "ota_integrator_phase_dev_10k_deg = $&deviation"

* Output conductance and gain at three output levels
foreach level 55 60 65
  let volts = $level / 100
  alter vout dc = $&volts
  ac lin 1 10 10
  let gout = -real(i(vout))
  let a0 = db(ac1.g / gout)
  echo "ota_a0_out0{$level}_db = $&a0"
end
alter vout dc = 0.6

* G over the tuning range, relative to the tail pin current
alter vdrive ac = 1
alter vout ac = 0
foreach percent 52 75 100 125 147
  let current = 37.5e-9 * $percent / 100
  alter ibias dc = $&current
  ac lin 1 10 10
  let g_per_ib = real(i(vout)) / (37.5e-9 * $percent / 100)
  echo "ota_g_per_ib_{$percent} = $&g_per_ib"
end
.endc

.end
