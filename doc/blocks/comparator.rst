Comparator
==========

The comparator decides, once per calibration trial, whether the replica's ramp ended above vcm. It is a StrongARM latch with a PMOS input pair, followed by a latch of two NOR gates. At the rising edge of clk it compares inp with inm, and outp holds the result until the next rising edge. It draws no bias current in either clk state. What flows is leakage and gate tunnelling.

Ports
-----

=========  =========  ==================================================================
Port       Direction  Description
=========  =========  ==================================================================
inp        input      The replica's top plate (8 pF), 0.2 V to 0.6 V during the ramp
inm        input      vcm, 0.60 V, a high-impedance reference
clk        input      Strobe from a kit cell. High evaluates, low resets
outp       output     1 when inp was above inm at the last rising clk edge. Drives one
                      sg13g2_buf_1 input. Unknown until the first strobe after power-up
vdd, vss   supply     1.2 V (1.08 V to 1.32 V) and ground
=========  =========  ==================================================================

Operation
---------

While clk is low, four long NMOS devices hold the pair drains (di1, di2) and the latch outputs (o1, o2) at vss, and the tail switch is off. Both NOR inputs are then low, so the output latch keeps the last decision.

When clk rises, the tail switch (XMT1) turns on and the pair charges di1 and di2. The side with the lower gate charges faster. Once a drain passes the PMOS threshold, the cross-coupled pair (XMP1, XMP2, XMN1, XMN2) regenerates, and one of o1, o2 goes to vdd. o2 high sets outp, o1 high clears it. After the decision no current path remains.

A PMOS pair is used because the kit's PMOS mismatch coefficient (2.2 mV um) is well below the NMOS one (3.9 mV um). The pair then needs a third of the gate area for the same offset. With the inputs near 0.6 V the pair still has 0.48 V of gate drive at 1.08 V supply.

Sizing
------

The tail is a minimum switch in series with a weak limiter (XMT2, 0.15u/8u, gate at vss) that passes about 0.4 uA at tt. The limiter keeps the pair near weak inversion. That raises the pair's gain ahead of the latch, so the latch devices refer little offset to the input, and it halves the channel charge that the pair draws from its inputs at the strobe.

The input offset was budgeted from the simulated sensitivity of the offset to a threshold shift of each device, times that device's kit mismatch.

==================================  ===========  ===========  =====================
Devices                             Size         Sensitivity  Input offset sigma
==================================  ===========  ===========  =====================
Input pair XMI1, XMI2               10u / 3u     1.0          0.57 mV
NMOS latch XMN1, XMN2               1u / 8u      0.042        0.08 mV
Drain resets XMR1, XMR2             0.3u / 2u    0.014        0.10 mV
Output resets XMR3, XMR4            0.3u / 2u    0.015        0.11 mV
PMOS latch XMP1, XMP2               2u / 1u      0.013        0.03 mV
Total                                                         0.59 mV
==================================  ===========  ===========  =====================

Minimum-length resets leaked a large fraction of the starved tail current and gave about 1 mV each. Long resets fixed that.

Kickback
~~~~~~~~

At the strobe the pair draws about 6 fC from each input. inp sits on 8 pF and inm on vcm (about 16 pF), so the same charge moves inp further than inm, and that difference reads as an offset of -0.3 mV (ss_cold) to -0.6 mV (ff_hot). Two 4.9 fF MIM capacitors (XCKP, XCKM) from each input to clkb pull the same charge back when clkb falls. The charge cancels, not the voltage, so the correction does not depend on the capacitance at vcm. The nominal offset is then within 0.06 mV at tt, ss_cold and ff_hot. A MOS dummy gated from the inputs was tried first and dropped, because its gate tunnelling put up to 1 nA on inp at ff_hot.

After the decision the pair sits in triode with the tail at vdd, and its channel charge (about 30 fC at tt) stays drawn from both inputs until clk falls. This late kick does not affect the decision. It lifts vcm by a few millivolts during the strobe and returns when clk falls, which is also when az rises, so vcm_ref must absorb it during az (see Replica integrator).

Results
-------

The testbenches drive inp from the stimulus through 100 kOhm into an 8 pF cap_cmim, and inm from 0.6 V through 100 kOhm with 16 pF, which stands for the vcm node (vcm_ref's 7 pF, the replica's 8 pF charge-balance unit and the divider capacitors). clk comes through an sg13g2_buf_1, and outp drives one sg13g2_buf_1. comparator_decide strobes four times with inp 1 mV above, 1 mV below, 0.5 mV above and 0.5 mV below inm, 2 us high in every 10 us, and keeps the last strobe high for 20 us. comparator_offset finds the flip point by bisection over plus or minus 4 mV in 12 steps, to 2 uV.

Every figure comes from the schematic, with junction areas and estimated wire loads. Run each command from the project root.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Command
   * - Decisions at +1, -1, +0.5 and -0.5 mV (decision_*)
     - 1, 0, 1, 0
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Decisions at +1, -1, +0.5 and -0.5 mV (decision_*)
     - 1, 0, 1, 0
     - ss_cold
     - ``benches/blocks/run comparator_decide ss_cold``
   * - Decisions at +1, -1, +0.5 and -0.5 mV (decision_*)
     - 1, 0, 1, 0
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Resolution time, slowest flip at 1 mV or 0.5 mV (resolution_ns)
     - 388 ns
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Resolution time, slowest flip at 1 mV or 0.5 mV (resolution_ns)
     - 674 ns
     - ss_cold
     - ``benches/blocks/run comparator_decide ss_cold``
   * - Resolution time, slowest flip at 1 mV or 0.5 mV (resolution_ns)
     - 333 ns
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Supply current, clk low (supply_low_pa)
     - 1.8 nA
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Supply current, clk low (supply_low_pa)
     - 0.25 nA
     - ss_cold
     - ``benches/blocks/run comparator_decide ss_cold``
   * - Supply current, clk low (supply_low_pa)
     - 18.6 nA
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Supply current, clk high after the decision (supply_high_pa)
     - 4.6 nA
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Supply current, clk high after the decision (supply_high_pa)
     - 0.53 nA
     - ss_cold
     - ``benches/blocks/run comparator_decide ss_cold``
   * - Supply current, clk high after the decision (supply_high_pa)
     - 45.8 nA
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Input current, clk low (input_current_low_pa)
     - 2 pA
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Input current, clk low (input_current_low_pa)
     - 9 pA
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Input current, clk high (input_current_high_pa)
     - -140 pA
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Input current, clk high (input_current_high_pa)
     - -977 pA
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Kickback on inm within 1 us of the strobe (kickback_inm_uv)
     - 2.1 mV
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Kickback on inm within 1 us of the strobe (kickback_inm_uv)
     - 0.42 mV
     - ss_cold
     - ``benches/blocks/run comparator_decide ss_cold``
   * - Kickback on inm within 1 us of the strobe (kickback_inm_uv)
     - 4.0 mV
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Kickback on inp within 1 us of the strobe (kickback_inp_uv)
     - 3.5 mV
     - tt
     - ``benches/blocks/run comparator_decide tt``
   * - Kickback on inp within 1 us of the strobe (kickback_inp_uv)
     - 0.75 mV
     - ss_cold
     - ``benches/blocks/run comparator_decide ss_cold``
   * - Kickback on inp within 1 us of the strobe (kickback_inp_uv)
     - 6.8 mV
     - ff_hot
     - ``benches/blocks/run comparator_decide ff_hot``
   * - Nominal offset (offset_uv)
     - +7 uV
     - tt
     - ``benches/blocks/run comparator_offset tt``
   * - Nominal offset (offset_uv)
     - -3 uV
     - ss_cold
     - ``benches/blocks/run comparator_offset ss_cold``
   * - Nominal offset (offset_uv)
     - -60 uV
     - ff_hot
     - ``benches/blocks/run comparator_offset ff_hot``
   * - Offset of samples 1 to 8 (offset_uv)
     - -774, +132, -1599, -724, +85, +690, -67, +241 uV
     - tt
     - ``benches/blocks/run comparator_offset tt --seed N``
   * - Offset sigma of samples 1 to 8
     - 0.73 mV (mean -0.25 mV)
     - tt
     - the eight runs above

The kickback figures are the largest excursion of each input within 1 us of the strobe edge, so they include the late kick after the decision. Divided by the bench's capacitances they give about 34 fC on inm and 28 fC on inp at tt. A negative input current flows out of the comparator into the input. It is gate tunnelling of the pair, which conducts only after the decision, while the ramp is held.

The input current with clk low is what the comparator adds to the ramp during the eight periods of integration. At 9 pA (ff_hot) it is 0.07% of the 13 nA ramp current.

Not run
-------

The comparator has not been run at the crossings (ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap), nor with mismatch at any corner but tt, nor as an extracted layout. Its input-referred noise has not been estimated. Transient noise in ngspice is silent, and the decision is taken as noise-free.
