Bias and tuning DAC
===================

The bias block turns the external 100 nA reference into the tail current of every filter OTA and of the replica, scaled by the 6-bit tuning code, and into two fixed 25 nA sinks that bias vcm_ref and the output buffer. It is a chain of mirrors with no feedback, so it has no stability or start-up hazard of its own.

Design
------

The reference current enters a cascoded NMOS diode (XN0C over XN0) of four 25 nA fingers. Three single-finger copies take 25 nA each. One feeds XP0, the DAC unit diode of 67 PMOS units of 0.373 nA. The second sinks the vcm_ref bias from ib_vcm, and the third the buffer bias from ib_buf. The diode keeps its four fingers whatever the number of copies, so each copy stays at a quarter of iref.

The DAC adds a fixed part of 35 units (XF) and binary bits of 1 to 32 units (XB0 to XB5) into the sum node. A cleared bit is steered to vss instead of being switched off, so the unit line does not move when the code changes. The sum flows into a cascoded NMOS diode (XNDC over XND) and is mirrored eight times into XPT, a diode of 64 bank units of 4u/18u. Every output is a group of the same bank units. The unit current is therefore

    Iu(k) = iref / 32 * (35 + k) / 67

which is exactly iref / 32 at code 32 (ratios 1/4, 67/67, 8 and 1/64), 52.2% at code 0 and 146.3% at code 63, in steps of 1.49% of the centre current.

Each output passes two PMOS switches in series. The first (XE) opens when en is low. The second (XR) is the replica switch on ib_rep to ib_rep8, and on every other output it is held on, so the replica and t1 see the same drops. The replica has eight cells, and each takes its own 12-unit group (XM_rep, XM_rep2 to XM_rep8). These groups are placed beside the core's 12-unit groups.

.. list-table:: Outputs
   :header-rows: 1

   * - Pin
     - Bank units
     - Current at code 32
   * - ib_t1, ib_12, ib_54, ib_t5, ib_rep, ib_rep2 to ib_rep8
     - 12
     - 37.5 nA
   * - ib_21, ib_23, ib_43, ib_45
     - 10
     - 31.25 nA
   * - ib_32, ib_34
     - 7
     - 21.9 nA
   * - ib_vcm, ib_buf
     - none, NMOS sinks copied from iref
     - 25 nA each, fixed

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - iref
     - in
     - 100 nA sourced into the pin by an external source. The pin sits at 0.43 V at tt (0.30 V at ff_hot, 0.53 V at ss_cold).
   * - en, enb
     - in
     - Enable and its complement, full-swing logic levels.
   * - d5 to d0, d5b to d0b
     - in
     - Tuning code and its complement. A set bit adds current.
   * - rep_on, rep_onb
     - in
     - Replica enable. Only rep_onb is used inside the block. rep_on is kept for the port list.
   * - ib_t1 to ib_t5, ib_rep, ib_rep2 to ib_rep8
     - out
     - PMOS sources into each OTA's tail diode. The current is flat within 0.1% from 30 mV to 450 mV of pin voltage.
   * - ib_vcm
     - out
     - Sinks 25 nA from vcm_ref's bias diode, independent of the code. The pin sits at 0.69 to 1.07 V.
   * - ib_buf
     - out
     - Sinks 25 nA from the buffer's bias diode, independent of the code. The pin sits at 0.72 to 1.11 V.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V.

Operation
---------

With en high, the outputs follow the code applied to d5 to d0. After a code change the replica current settles to 0.1 LSB within 45 us of a 16-code step and within 15 us of a one-LSB carry at tt, ss_cold and ff_hot. The calibration logic applies a trial code one and a half periods before it lowers az and two periods (61 us) before it starts the integration, so the replica current has settled when the ramp begins.

When en is low, XPU0 and XPU1 pull the unit and tail lines to vdd, XS1 opens the DAC reference branch, XS2 and XS3 open the vcm_ref and buffer sinks, and every XE switch opens. No output then carries more than 7.3 pA, even at ff_hot. The reference diode still draws iref from the external source. After en rises, the replica current reaches 0.1 LSB of its final value within 156 us (ss_cold), well before the first integration.

When rep_on is low and en is high, only the replica outputs stop. Each then leaks about 20 pA at ff_hot through its XR switch (measured on ib_rep by bias_off), about 0.2 nW for the eight.

Design notes
------------

Every NMOS mirror is cascoded, because a long NMOS of this kit in weak inversion still gains about 20% of current between 0.2 V and 0.8 V of drain voltage. Without them the outputs came out 74% high at tt.

The enable switches are PMOS. An NMOS with its gate at vss leaks more than 1 nA at ff_hot, which would have left vcm_ref and the DAC partly on.

At ff_hot, gate tunnelling in the large DAC devices draws about 0.4 nA from the unit line, and the unit current runs 3% high. Calibration removes this with the rest of the absolute error.

The tail line carries about 30 pF of gate, fixed by the 0.35% matching of the 12-unit groups, and XPT drives it with 200 nA. This sets a time constant of about 5 us, so the outputs do not settle within 2 us of a code change. More current in XPT cannot close the gap, because a bank unit alone (its gate capacitance over its transconductance) already has a time constant of about 2 us.

Results
-------

Every figure below comes from the schematic, with estimated wire loads and junction areas, run from the project root. Unless noted, the outputs are loaded with stand-in NMOS diodes (1u/10u). Values are given for tt, ss_cold and ff_hot in that order. The mismatch rows give the spread over seeds 1 to 8 of the fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Command
   * - Unit current at code 32, in % of iref / 32 (bias_unit_pct)
     - 100.7, 100.2, 103.0
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_groups CORNER``
   * - Unit current at code 32, crossings
     - 100.7, 101.4, 100.6, 101.2
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run bias_groups CORNER``
   * - Code 0, 1, 31, 32, 33, 62 and 63, in % of the centre current (dac_code*_pct)
     - 52.7, 54.2, 99.2, 100.7, 102.2, 145.7, 147.2 at tt
     - tt
     - ``benches/blocks/run bias_dac tt``
   * - Code 0 and code 63 (dac_code0_pct, dac_code63_pct)
     - 52.4 and 146.4, 54.7 and 150.1
     - ss_cold, ff_hot
     - ``benches/blocks/run bias_dac CORNER``
   * - Mean step (dac_step_pct)
     - 1.50, 1.49, 1.51%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_dac CORNER``
   * - Largest DNL over all 63 steps, without mismatch (dac_dnl_max_lsb)
     - 0.003, 0.004, 0.015 LSB
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_dac CORNER``
   * - Largest DNL, worst of seeds 1 to 8
     - 0.25, 0.27, 0.20 LSB, monotonic in every sample
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_dac CORNER --seed N``
   * - Replica against t1 (bias_rep_t1_pct), rms of seeds 1 to 8
     - 0.35, 0.39, 0.31%, worst sample 0.79%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_groups CORNER --seed N``
   * - 10-unit and 7-unit groups against 12 units, nominal
     - 0.009% and 0.024% at tt, 0.05% or less at every corner
     - all seven
     - ``benches/blocks/run bias_groups CORNER``
   * - 10-unit and 7-unit groups against 12 units, rms of seeds 1 to 8
     - 0.14% and 0.36%
     - tt
     - ``benches/blocks/run bias_groups tt --seed N``
   * - Change of the unit current from 30 mV to 450 mV on the pins (bias_unit_change_pct)
     - 0.014, 0.002, 0.093%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_compliance CORNER``
   * - Largest output leakage with en low, ib_vcm and ib_buf included (bias_off_max_pa)
     - 0.11, 0.006, 7.3 pA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_off CORNER``
   * - Largest output leakage with en low, crossings
     - 2.9, 0.2, 0.03, 3.8 pA
     - ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap
     - ``benches/blocks/run bias_off CORNER``
   * - ib_rep with rep_on low and en high (bias_rep_off_pa)
     - 1.3, 0.2, 20 pA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_off CORNER``
   * - Overhead power, all supply current not delivered to the core and replica (bias_overhead_uw)
     - 0.316, 0.283, 0.354 uW
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_groups CORNER``
   * - ib_vcm and ib_buf sink currents (bias_vcm_na, bias_buf_na)
     - 25.05, 25.02, 25.13 nA and 25.06, 25.02, 25.15 nA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_groups CORNER``
   * - Replica current to 0.1 LSB after en rises (bias_settle_startup_lsb_us)
     - 137, 156, 115 us
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_settle CORNER``
   * - Replica current to 0.1 LSB after codes 32 to 16, 16 to 48, 48 to 31 and 31 to 32
     - 39, 34, 33, 13 us at tt, at most 44 us at any of the three corners
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_settle CORNER``
   * - Replica current to 1% after the same steps (bias_settle_*_pct_us)
     - 27, 23, 21, 3 us at tt, at most 31 us
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_settle CORNER``
   * - Into the real OTA tail pins, unit current and pin voltages at code 32 (bias_ota_unit_pct, bias_ota_pin_min_v, bias_ota_pin_max_v)
     - 100.7% at 0.22 to 0.24 V, 100.2% at 0.27 to 0.30 V, 103.0% at 0.15 to 0.18 V
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run bias_ota CORNER``

The overhead excludes the reference current itself, which the external source supplies, and the 25 nA of ib_vcm and of ib_buf, which are counted in the power of vcm_ref and the buffer. A reference source fed from vdd would add 0.12 uW at tt.

Not run
-------

The settling, compliance and DAC benches were not run at the four crossings, and no mismatch sample was run there. The settling bench loads the outputs with stand-in diodes, not the OTAs. The replica against t1 figure covers the bias block only; the OTA's own tail mirrors add to it and are not included. Nothing here comes from an extracted layout, and neither signoff nor the whole-circuit benches were run on this block.
