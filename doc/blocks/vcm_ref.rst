Common-mode reference
=====================

vcm_ref makes the common-mode voltage vcm = 1.5 vthr, 0.60 V from the 400 mV threshold, for the filter core and the replica's auto-zero. It is a single-stage amplifier that drives an rhigh divider and a decoupling MIM, and it is the only feedback amplifier in the IP.

Design
------

A PMOS pair compares vthr (XP1) with the divider tap on fb (XP2). The tail XPT carries 150 nA, six times the 25 nA that the bias block sinks from the XPB diode on ib. The pair's bulk is at vdd, so that body effect lifts the tail and keeps XP2 saturated with vcm at 0.6 V at ff_hot.

The output side of the NMOS mirror is three quarters of the input side (XN2 against XN1, 9 : 12). At zero input the amplifier therefore sources 18.8 nA into vcm, inside the spread of the divider current over sheet resistance and temperature (11 to 22 nA at 0.6 V), and placed so that the error is balanced between ss_cold and ff_hot. What is left of the spread sets the systematic error of vcm, at most 5.4 mV. The loop gain is only about 30 dB with the divider as the load, so with an equal mirror vcm would sit 13 mV low at tt and 21 mV low at ff_hot.

The divider is three equal rhigh segments of 13.3 MOhm (40 MOhm, 15 nA at tt), with the tap above two of them. XC1 and XC2 (4 pF) bypass the top segment and XC3 bypasses the bottom two, so that the tap is 2/3 of vcm at every frequency and the divider noise is filtered. XC3 is 0.48 pF short of the ratio because the rhigh segments and the XP2 gate already load the tap by that much. XC4 and XC5, two MIM units of 7.5 pF (one MIM device may cover 5625 um2 at most), decouple vcm with 15 pF and sets the dominant pole there, so that the loop crosses unity near 10 kHz with only the core's inputs on vcm. The replica adds its gp node (Cs and Ca, 4.1 pF) only while az is high, which lowers the crossing and adds margin.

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
     - 0.60 V common-mode voltage. The load is the core's nine OTA inputs and the replica's auto-zero switch (a few hundred femtofarads), plus the replica's gp (4.1 pF to vstep and vss) while az is high.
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

vcm_ref has no enable of its own. When en is low the bias block stops sinking ib, the tail turns off and vcm falls to vss through the divider. When en rises, the amplifier charges vcm with most of its 150 nA, then settles linearly. The calibration logic raises az 1.5 to 2.5 clock periods after en, and gp, which is discharged at power-up, then takes about 0.1 V off vcm. The amplifier restores it in the same way. vcm is within 1 mV of its final value no later than 199 us after en rises at any of the seven corners, which is within the eight periods (244 us) that the logic holds the replica in az before the first trial. With az held low it takes at most 186 us.

Once calibration is done, the logic parks az high, so gp stays on vcm while the filter runs.

The slowest linear part is the divider's own mode, the top segment with XC1 and XC2 (53 us at tt, about 75 us at ss_cold). A mismatch between the bypass ratio and the resistor ratio leaves a tail of a few millivolts with that time constant, and the MIM spread moves it one way at tt_cold_smallcap and the other way at tt_hot_largecap. If you change XP2, the divider or the tap wiring, or once the block is drawn, retrim XC3 with the start-up bench at those two corners.

Results
-------

Every figure below comes from the schematic, with estimated wire loads and junction areas, run from the project root. The DC, noise and loop testbenches take the 25 nA bias from a bench current source and load vcm with 300 fF. The noise testbench adds gp as its two capacitors (Cs to a 50 mV source through 1 kOhm, Ca to vss), then runs again without them. The start-up testbench runs vcm_ref from the bias block itself, with stand-in diodes on the core's bias outputs and 300 fF plus 60 fF of wire on vcm. It includes the replica, biased from ib_rep, with gp starting at 0 V and az rising 2.5 periods after en, then runs again with az held low.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Command
   * - vcm minus 1.5 vthr (vcm_offset_mv)
     - 1.8, 5.0, -5.4 mV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_dc CORNER``
   * - vcm minus 1.5 vthr, crossings
     - 4.0, -1.7, 2.4, 0.5 mV
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run vcm_dc CORNER``
   * - vcm minus 1.5 vthr, seeds 1 to 8
     - 0.5 to 3.7 mV, standard deviation 1.2 mV
     - tt
     - ``benches/blocks/run vcm_dc tt --seed N``
   * - Power, bias and divider included (vcm_power_uw)
     - 0.210, 0.188, 0.232 uW
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_dc CORNER``
   * - Phase margin and unity-gain frequency (vcm_loop.phase_margin_deg, crossing_khz)
     - 88.5, 88.5, 89.1, 87.9, 89.3 degrees at 10.3, 10.1, 10.1, 12.2, 8.4 kHz
     - tt, ss_cold, ff_hot, tt_cold_smallcap, tt_hot_largecap
     - ``signoff sim signoff/rutlaf.toml vcm_loop --corner CORNER --samples 0 --out build/sim/vcm_loop_CORNER``
   * - Phase margin and unity-gain frequency, other crossings
     - 89.0, 88.1 degrees at 8.4, 12.3 kHz
     - ss_hot, ff_cold
     - ``benches/blocks/run benches/vcm_loop.sp CORNER``
   * - Loop gain at 1 Hz (dc_gain_db)
     - 30.6, 33.2, 25.8 dB
     - tt, ss_cold, ff_hot
     - ``signoff sim signoff/rutlaf.toml vcm_loop --corner CORNER --samples 0 --out build/sim/vcm_loop_CORNER``
   * - Settling to 1 mV from en rising, vcm starting at 0 V, az rising 2.5 periods later (vcm_settle_us)
     - 153, 168, 151 us
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_startup CORNER``
   * - Settling to 1 mV from en rising, az rising, crossings
     - 188, 134, 199, 187 us
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run vcm_startup CORNER``
   * - Settling to 1 mV from en rising, az held low (vcm_settle_light_us)
     - 162, 129, 106 us, and 146, 154, 186, 145 us at the crossings
     - all seven
     - ``benches/blocks/run vcm_startup CORNER``
   * - Noise on vcm from 100 Hz to 20 kHz, gp on vcm (vcm_noise_uv)
     - 46.3, 43.8, 49.3 uV rms
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_noise CORNER``
   * - Noise on vcm from 100 Hz to 20 kHz, az low (vcm_noise_light_uv)
     - 48.2, 45.2, 52.0 uV rms
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_noise CORNER``

The loop testbench breaks the loop at fb, so the tap loses the XP2 gate during that run. It leaves gp off vcm because the lightest load gives the least margin.

The filter passes vcm noise to its output through 1 - H(s), which is 0.5 at DC and rises to about 1 near the cutoff, so the output sees about the same noise as vcm. With gp on vcm, as while the filter runs after calibration, that is just within the 50 uV that the Budgets section of the Rutlaf architecture gives to vcm and bias together.

Not run
-------

The noise testbench was not run at the crossings, and no mismatch sample was run away from tt. The noise testbench models gp as two capacitors rather than the replica, because the replica's open nodes with az low break the noise analysis. The start-up testbench loads the core's bias outputs with stand-in diodes rather than the OTAs, holds rep_on high from the start, and stops before the first trial. It was not run with gp already charged, as after an earlier calibration. The sign-off configuration does not define ss_hot or ff_cold, so the loop testbench was run at those two corners with the block runner instead of the sign-off tool. Nothing here comes from an extracted layout.
