Rutlaf replica auto-zero loop gain
.include ../circuits/replica_cell.spice
.include ../circuits/vcm_ref.spice
.include ../circuits/comparator.spice
.include sg13g2_stdcell.spice

.param scale=1

* Feed the supply, the references and vcm_ref's 25 nA sink
vsupply vdd 0 {vdd}
vthr_source thr_source 0 0.4
rthr thr_source vthr 10k
vstep_source step_source 0 50m
rstep step_source vstep 1k
ivcm_bias ib_vcm 0 25n
xvcm vthr vcm tap tap ib_vcm vdd 0 vcm_ref

* Hold az high and intg low through kit cells, as in every reset
vaz_logic az_logic 0 {vdd}
vintg_logic intg_logic 0 0
xaz_buf az az_logic vdd 0 sg13g2_buf_1
xaz_inv azb az_logic vdd 0 sg13g2_inv_1
xintg_buf intg intg_logic vdd 0 sg13g2_buf_1
xintg_inv intgb intg_logic vdd 0 sg13g2_inv_1

* Feed each cell its 12 bank units, 37.5 nA at the centre code times scale
ib1 vdd ib1 {37.5n*scale}
ib2 vdd ib2 {37.5n*scale}
ib3 vdd ib3 {37.5n*scale}
ib4 vdd ib4 {37.5n*scale}
ib5 vdd ib5 {37.5n*scale}
ib6 vdd ib6 {37.5n*scale}
ib7 vdd ib7 {37.5n*scale}
ib8 vdd ib8 {37.5n*scale}

* Join the eight cells as the replica does, and break each loop at its OTA's inverting input
* gm keeps the step capacitors and the auto-zero switches, so the OTA sees its own load. The
* missing gate is about 40 fF against 4.1 pF.
xcell1 ramp vcm vthr vstep ib1 az azb intg intgb vdd gm1 gate1 vdd 0 replica_cell
xcell2 ramp vcm vthr vstep ib2 az azb intg intgb vdd gm2 gate2 vdd 0 replica_cell
xcell3 ramp vcm vthr vstep ib3 az azb intg intgb vdd gm3 gate3 vdd 0 replica_cell
xcell4 ramp vcm vthr vstep ib4 az azb intg intgb vdd gm4 gate4 vdd 0 replica_cell
xcell5 ramp vcm vthr vstep ib5 az azb intg intgb vdd gm5 gate5 vdd 0 replica_cell
xcell6 ramp vcm vthr vstep ib6 az azb intg intgb vdd gm6 gate6 vdd 0 replica_cell
xcell7 ramp vcm vthr vstep ib7 az azb intg intgb vdd gm7 gate7 vdd 0 replica_cell
xcell8 ramp vcm vthr vstep ib8 az azb intg intgb vdd gm8 gate8 vdd 0 replica_cell
lbreak1 gm1 gate1 1e9
lbreak2 gm2 gate2 1e9
lbreak3 gm3 gate3 1e9
lbreak4 gm4 gate4 1e9
lbreak5 gm5 gate5 1e9
lbreak6 gm6 gate6 1e9
lbreak7 gm7 gate7 1e9
lbreak8 gm8 gate8 1e9
cinject1 inject gate1 1
cinject2 inject gate2 1
cinject3 inject gate3 1
cinject4 inject gate4 1
cinject5 inject gate5 1
cinject6 inject gate6 1
cinject7 inject gate7 1
cinject8 inject gate8 1
vinject inject 0 dc 0 ac 1

* Load the joined top plates with the comparator, strobe low
vstrobe strobe 0 0
xcomparator vthr ramp strobe decision vdd 0 comparator
xdecision decision_buffered decision vdd 0 sg13g2_buf_1
xwire_ramp ramp 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=60f
xwire_vthr vthr 0 cparasitic c=20f

.control
let worst_margin = 1000
let worst_crossing = 0
let cases = 0

* Sweep the tail current over the tuning range, codes 0, 32 and 63
foreach percent 52 100 147
  let scale_now = $percent/100
  alterparam scale = $&scale_now
  reset
  echo "replica_loop: eight loops broken at the OTA gates, tail at $percent% of 37.5 nA"
  ac dec 50 1 100meg

  foreach cell 1 2 3 4 5 6 7 8
    let gain = -v(gm$cell) / v(gate$cell)
    let magnitude = mag(gain)
    let phase = 180 / pi * cph(gain)

    * Find the first unity crossing, interpolated in log magnitude
    let points = length(magnitude)
    let k = 1
    let found = 0
    while k < points
      if magnitude[k-1] ge 1
        if magnitude[k] lt 1
          let fraction = ln(magnitude[k-1]) / (ln(magnitude[k-1]) - ln(magnitude[k]))
          let crossing_phase = phase[k-1] + fraction * (phase[k] - phase[k-1])
          let crossing_khz = frequency[k-1] * (frequency[k] / frequency[k-1])^fraction / 1000
          let found = 1
          break
        end
      end
      let k = k + 1
    end

    if found = 1
      let margin = 180 + crossing_phase
      let dc_gain_db = db(magnitude[0])
      echo "cell $cell: DC gain $&dc_gain_db dB, crossing $&crossing_khz kHz, margin $&margin degrees"
      let cases = cases + 1
      if margin lt worst_margin
        let worst_margin = margin
        let worst_crossing = crossing_khz
      end
    else
      echo "cell $cell: loop gain never crosses unity"
    end
  end
end

* Report the worst loop only if every loop crossed
if cases = 24
  echo "phase_margin_deg = $&worst_margin"
  echo "crossing_khz = $&worst_crossing"
else
  echo "replica_loop: only $&cases of 24 loops cross unity"
end
.endc

.end
