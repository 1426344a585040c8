Common-mode reference
=====================

vcm_ref makes the common-mode voltage vcm = 1.5 vthr, 0.60 V from the 400 mV threshold, for the filter core and the replica's auto-zero. It is a single-stage amplifier that drives an rhigh divider and a decoupling MIM, and it is the only feedback amplifier in the IP.

Design
------

A PMOS pair compares vthr (XP1) with the divider tap on fb (XP2). The tail XPT carries 450 nA, eighteen times the 25 nA that the bias block sinks from the XPB diode on ib. That current is set by start-up, not by the loop: it charges the replica's gp nodes (33 pF) and the decoupling (15 pF) from 0 V within the start-up wait. The pair's bulk is at vdd, so that body effect lifts the tail and keeps XP2 saturated with vcm at 0.6 V at ff_hot.

The output side of the NMOS mirror is twelve thirteenths of the input side (XN2 against XN1, 12 : 13). At zero input the amplifier therefore sources 17.3 nA into vcm, inside the spread of the divider current over sheet resistance and temperature (11 to 22 nA at 0.6 V). What is left of the spread sets the systematic error of vcm, at most 3.5 mV over the seven corners. With the divider as the load the loop gain is only 31 to 37 dB, so the mirror ratio, rather than the loop gain, supplies the divider current at zero input.

The divider is three equal rhigh segments of 13.3 MOhm (40 MOhm, 15 nA at tt), with the tap above two of them. XC1 and XC2 (4 pF) bypass the top segment and XC3 bypasses the bottom two, so that the tap is 2/3 of vcm at every frequency and the divider noise is filtered. XC3 is 0.48 pF short of the ratio because the rhigh segments and the XP2 gate already load the tap by that much. XC4 and XC5, two MIM units of 7.5 pF (one MIM device may cover 5625 um2 at most), decouple vcm with 15 pF and set the dominant pole there, so that the loop crosses unity at 21 to 30 kHz with 85 degrees of margin with only the core's inputs on vcm. The replica adds its eight gp nodes (Cs and Ca, 4.1 pF each) while az is high, which lowers the crossing and adds margin.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vthr
     - in
     - 400 mV threshold, a gate. A source impedance of about 10 kOhm is expected.
   * - vcm
     - out
     - 0.60 V common-mode voltage. The load is the core's nine OTA inputs and the replica's auto-zero switch (a few hundred femtofarads), plus the replica's eight gp nodes (4.1 pF each, to vstep and vss) while az is high.
   * - tap
     - out
     - Divider tap at 2/3 of vcm. Tie it to fb at the top level.
   * - fb
     - in
     - Feedback input, the gate of XP2.
   * - ib
     - in
     - Bias. The bias block sinks 25 nA from this pin, which sits at 0.87 V at tt (0.69 V at ss_cold, 1.07 V at ff_hot).
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

Operation
---------

vcm_ref has no enable of its own. When en is low the bias block stops sinking ib, the tail turns off and vcm falls to vss through the divider. The calibration logic holds az high while en is low and through its eight-period start-up wait, so from power-up the replica's gp nodes, 33 pF in all, sit on vcm beside the 15 pF of decoupling. When en rises, the amplifier charges all of it with most of its 450 nA (48 pF to 0.6 V at 450 nA takes 64 us), then settles linearly. vcm is within 1 mV of its final value no later than 192 us after en rises at any of the seven corners, within the eight periods (244 us) before the first trial. With az held low it takes at most 163 us.

Once calibration is done, the logic parks az high, so gp stays on vcm while the filter runs.

The slowest linear part is the divider's own mode, the top segment with XC1 and XC2 (53 us at tt, about 75 us at ss_cold). A mismatch between the bypass ratio and the resistor ratio leaves a tail of a few millivolts with that time constant, and the MIM spread moves it one way at tt_cold_smallcap and the other way at tt_hot_largecap. If you change XP2, the divider or the tap wiring, or once the block is drawn, retrim XC3 with the start-up bench at those two corners.

Results
-------

Every figure below comes from the schematic, with estimated wire loads and junction areas, run from the project root. The DC, noise and loop testbenches take the 25 nA bias from a bench current source and load vcm with 300 fF. The noise testbench adds gp as its two capacitors (Cs to a 50 mV source through 1 kOhm, Ca to vss), then runs again without them. The start-up testbench runs vcm_ref from the bias block itself, with stand-in diodes on the core's bias outputs and 300 fF plus 60 fF of wire on vcm. It includes the replica, biased from ib_rep, with az held high from the start, and starts from power-up with every node at 0 V and en rising at 20 us (uic), then runs again with az held low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Command
   * - vcm minus 1.5 vthr (vcm_offset_mv)
     - -0.51, 1.03, -3.47 mV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_dc CORNER``
   * - vcm minus 1.5 vthr, crossings
     - 0.55, -2.17, -0.26, -1.07 mV
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run vcm_dc CORNER``
   * - vcm minus 1.5 vthr, seeds 1 to 8
     - -1.68 to 1.44 mV, standard deviation 1.14 mV
     - tt
     - ``benches/blocks/run vcm_dc tt --seed N``
   * - Power, bias and divider included (vcm_power_uw)
     - 0.569, 0.510, 0.627 uW
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_dc CORNER``
   * - Phase margin and unity-gain frequency (phase_margin_deg, crossing_khz)
     - 85.4, 85.8, 85.1 degrees at 25.4, 24.9, 25.1 kHz
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run benches/vcm_loop.sp CORNER``
   * - Phase margin and unity-gain frequency, crossings
     - 85.9, 84.8, 84.8, 85.9 degrees at 21.0, 29.7, 29.7, 21.1 kHz
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run benches/vcm_loop.sp CORNER``
   * - Loop gain at 1 Hz (dc_gain_db)
     - 35.0, 37.0, 31.4 dB
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run benches/vcm_loop.sp CORNER``
   * - Settling to 1 mV from en rising, from power-up, az high throughout (vcm_settle_us)
     - 147.5, 187.8, 129.1 us
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_startup CORNER``
   * - Settling to 1 mV from en rising, az high, crossings
     - 191.7, 154.7, 189.0, 181.6 us
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run vcm_startup CORNER``
   * - Settling to 1 mV from en rising, az held low (vcm_settle_light_us)
     - 63.5, 162.8, 95.6 us, and 137.8, 107.2, 123.4, 109.6 us at the crossings
     - all seven
     - ``benches/blocks/run vcm_startup CORNER``
   * - Noise on vcm from 100 Hz to 20 kHz, gp on vcm (vcm_noise_uv)
     - 43.1, 41.1, 44.9 uV rms
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_noise CORNER``
   * - Noise on vcm from 100 Hz to 20 kHz, az low (vcm_noise_light_uv)
     - 48.3, 45.2, 52.2 uV rms
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_noise CORNER``

The sign-off's vcm_loop row runs the same testbench at the project's corners and is reported by CI.

The loop testbench breaks the loop at fb, so the tap loses the XP2 gate during that run. It leaves gp off vcm because the lightest load gives the least margin.

The filter passes vcm noise to its output through 1 - H(s), which is 0.5 at DC and rises to about 1 near the cutoff, so the output sees about the same noise as vcm. With gp on vcm, as while the filter runs after calibration, that is just within the 50 uV that the Budgets section of the Rutlaf architecture gives to vcm and bias together.

Not run
-------

The noise testbench was not run at the crossings, and no mismatch sample was run away from tt. The noise testbench models gp as two capacitors rather than the replica, because the replica's open nodes with az low break the noise analysis. The start-up testbench loads the core's bias outputs with stand-in diodes rather than the OTAs, holds rep_on high from the start, and stops before the first trial. It was not run with gp already charged, as after an earlier calibration. The start-up testbench was not rerun at ss_cold_bcs or ff_hot_wcs. Nothing here comes from an extracted layout.
