Common-mode reference
=====================

vcm_ref makes the common-mode voltage vcm = 1.5 vthr, 0.60 V from the 400 mV threshold, for the filter core, the replica and the comparator. It is a single-stage amplifier that drives an rhigh divider and a decoupling MIM, and it is the only feedback amplifier in the IP.

Design
------

A PMOS pair compares vthr (XP1) with the divider tap on fb (XP2). The tail XPT carries 150 nA, six times the 25 nA that the bias block sinks from the XPB diode on ib. The pair's bulk is at vdd, so that body effect lifts the tail and keeps XP2 saturated with vcm at 0.6 V at ff_hot.

The output side of the NMOS mirror is three quarters of the input side (XN2 against XN1, 9 : 12). At zero input the amplifier therefore sources 18.8 nA into vcm, inside the spread of the divider current over sheet resistance and temperature (11 to 22 nA at 0.6 V), and placed so that the error is balanced between ss_cold and ff_hot. What is left of the spread sets the systematic error of vcm, at most 5.4 mV. The loop gain is only about 30 dB with the divider as the load, so with an equal mirror vcm would sit 13 mV low at tt and 21 mV low at ff_hot.

The divider is three equal rhigh segments of 13.3 MOhm (40 MOhm, 15 nA at tt), with the tap above two of them. XC1 and XC2 (4 pF) bypass the top segment and XC3 bypasses the bottom two, so that the tap is 2/3 of vcm at every frequency and the divider noise is filtered. XC3 is 0.48 pF short of the ratio because the rhigh segments and the XP2 gate already load the tap by that much. XC4 (7 pF) decouples vcm and sets the dominant pole there. The replica keeps its 8 pF balance unit on vcm at all times, so in the whole circuit the loop crosses unity near 10 kHz (20 kHz with vcm_ref alone).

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
     - 0.60 V common-mode voltage. The load is the core's OTA inputs, the replica's vcm switch and the comparator's inm gate (a few hundred femtofarads), plus the replica's 8 pF balance unit, and its 8 pF Ci to vthr while az is high.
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

vcm_ref has no enable of its own. When en is low the bias block stops sinking ib, the tail turns off and vcm falls to vss through the divider. When en rises, the amplifier charges vcm with most of its 150 nA, then settles linearly. The replica is held in reset meanwhile, so vcm carries Ci and the balance unit, 16 pF in all. vcm is then within 1 mV of its final value no later than 219 us after en rises at any of the seven corners, which is within the eight periods (244 us) that the calibration logic holds the replica in reset before the first trial. With the light load alone it takes at most 158 us.

Most of that time is slewing. The slowest linear part is the divider's own mode, the top segment with XC1 and XC2 (53 us at tt, about 75 us at ss_cold). A mismatch between the bypass ratio and the resistor ratio leaves a tail of a few millivolts with that time constant, and the MIM spread moves it one way at tt_cold_smallcap and the other way at tt_hot_largecap. If you change XP2, the divider or the tap wiring, or once the block is drawn, retrim XC3 with the start-up bench at those two corners.

Results
-------

Every figure below comes from the schematic, with estimated wire loads and junction areas, run from the project root. The DC, noise and loop benches take the 25 nA bias from a bench current source and load vcm with 300 fF. The start-up bench runs vcm_ref from the bias block itself, with stand-in diodes on the bias outputs, 300 fF plus 60 fF of wire on vcm, and the replica's two 8 pF units as in reset (then once without them).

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
   * - Phase margin (phase_margin_deg)
     - 85.9, 86.0, 86.3 degrees
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run benches/vcm_loop.sp CORNER``
   * - Phase margin, crossings
     - 86.5, 85.3, 85.2, 86.8 degrees
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run benches/vcm_loop.sp CORNER``
   * - Settling to 1 mV from en rising, vcm starting at 0 V, replica in reset (vcm_settle_us)
     - 172, 181, 179 us
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_startup CORNER``
   * - Settling to 1 mV from en rising, replica in reset, crossings
     - 205, 154, 219, 204 us
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run vcm_startup CORNER``
   * - Settling to 1 mV from en rising, light load (vcm_settle_light_us)
     - 133, 66, 114 us, and 75, 125, 158, 73 us at the crossings
     - all seven
     - ``benches/blocks/run vcm_startup CORNER``
   * - Noise on vcm from 100 Hz to 20 kHz, with the replica's 8 pF (vcm_noise_uv)
     - 48.2, 45.5, 51.4 uV rms
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_noise CORNER``
   * - Noise on vcm from 100 Hz to 20 kHz, vcm_ref alone (vcm_noise_alone_uv)
     - 52.7, 49.1, 57.6 uV rms
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run vcm_noise CORNER``

The loop bench breaks the loop at fb, so the tap loses the XP2 gate during that run. With the 300 fF load the loop crosses unity at 20 kHz, and its DC gain is 26 to 33 dB at tt, ss_cold and ff_hot. The replica's 8 pF raises the margin to 88 degrees.

The filter passes vcm noise to its output through 1 - H(s), which is 0.5 at DC and rises to about 1 near the cutoff, so the output sees about the same noise as vcm. That is close to the whole 50 uV that the Budgets section of the Rutlaf architecture gives to vcm and bias together.

Not run
-------

The noise bench was not run at the crossings, and no mismatch sample was run away from tt. The start-up bench loads the bias outputs with stand-in diodes rather than the OTAs. The sign-off tool itself was not run on the loop deck, only the block runner. Nothing here comes from an extracted layout.
