Comparator
==========

The comparator decides, once per calibration trial, whether the replica's ramp ended below vthr. It is a StrongARM latch with a PMOS input pair, followed by a latch of two NOR gates. At the rising edge of clk it compares inp with inm, and outp holds the result until the next rising edge. It draws no bias current in either clk state. What flows is leakage and gate tunnelling.

At the top level inp is vthr and inm is the top plate of the replica's Ci (``xcomparator vthr ramp strobe_a decision vdd vss comparator``). outp is therefore 1 when the ramp ended below vthr, which means that G is too high, and the calibration logic clears the trial bit.

Ports
-----

=========  =========  ==================================================================
Port       Direction  Description
=========  =========  ==================================================================
inp        input      vthr, 0.400 V from the host through about 10 kOhm
inm        input      The replica's top plate (8 pF to vthr), near 0.4 V at the strobe
clk        input      Strobe from a kit cell. High evaluates, low resets
outp       output     1 when inp was above inm at the last rising clk edge. Drives one
                      sg13g2_buf_1 input. Unknown until the first strobe after power-up
vdd, vss   supply     1.2 V (1.08 V to 1.32 V) and ground
=========  =========  ==================================================================

Operation
---------

While clk is low, four long NMOS devices hold the pair drains (di1, di2) and the latch outputs (o1, o2) at vss, and the tail switch is off. Both NOR inputs are then low, so the output latch keeps the last decision.

When clk rises, the tail switch (XMT1) turns on and the pair charges di1 and di2. The side with the lower gate charges faster. Once a drain passes the PMOS threshold, the cross-coupled pair (XMP1, XMP2, XMN1, XMN2) regenerates, and one of o1, o2 goes to vdd. o2 high sets outp, o1 high clears it. After the decision no current path remains.

A PMOS pair is used because the kit's PMOS mismatch coefficient (2.2 mV um) is well below the NMOS one (3.9 mV um). The pair then needs a third of the gate area for the same offset. With both inputs near 0.4 V the pair has 0.68 V of gate drive at 1.08 V supply, more than at the 0.6 V common mode it was first sized for, and it resolves faster at every corner.

Sizing
------

The tail is a minimum switch in series with a weak limiter (XMT2, 0.15u/8u, gate at vss) that passes about 0.4 uA at tt. The limiter keeps the pair near weak inversion. That raises the pair's gain ahead of the latch, so the latch devices refer little offset to the input, and it limits the channel charge that the pair draws from its inputs at the strobe.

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

These sensitivities were taken at the 0.6 V common mode. The eight mismatch samples at 0.4 V below give 0.71 mV, within the 1 mV sigma that the cutoff budget allows against vthr.

Minimum-length resets leaked a large fraction of the starved tail current and gave about 1 mV each. Long resets fixed that.

Kickback
~~~~~~~~

The two inputs see very different sources. inp is vthr, which the host holds through 10 kOhm with only some tens of femtofarads on the pin, so a kick on inp is gone within a few nanoseconds. inm is the top plate of Ci, whose bottom plate sits on vthr during the hold, and the replica's OTA drives it only with its output resistance. A kick on inp therefore moves inm with it through Ci and appears as common mode, while a kick on inm stays on Ci as a differential step.

At the strobe the pair draws a few femtocoulombs from each input before it decides. Two 4.9 fF MIM capacitors (XCKP, XCKM) from each input to clkb return that charge when clkb falls, and the nominal offset stays within 0.15 mV at tt, ss_cold and ff_hot. The offset moves by about -0.16 mV per femtofarad of XCKP and XCKM together, so you must retune them (on the nominal offset at tt, ss_cold and ff_hot) if the load on either input changes much.

After the decision the pair sits in triode with the tail at vdd, and its channel charge lifts inm by 5 mV (ss_cold) to 18 mV (ff_hot) until clk falls. This late kick does not affect the decision. The same charge leaves vthr when clk falls, which is also when az rises. vthr recovers within nanoseconds, and the replica's auto-zero sees it only through vcm_ref, as a few microvolts (see Replica integrator).

Results
-------

The testbenches drive inp from 0.4 V through 10 kOhm with 20 fF of wire, as the host drives vthr. inm is an 8 pF cap_cmim whose bottom plate is on inp, as Ci is during the hold, with 30 fF of wire, and its level comes from the stimulus through 1 MOhm, which stands for the OTA's output and settles Ci in 8 us. clk comes through an sg13g2_buf_1, and outp drives one sg13g2_buf_1. comparator_decide steps inm so that inp is 1 mV above, 1 mV below, 0.5 mV above and 0.5 mV below it, strobes 2 us high before each step and keeps the last strobe high for 20 us. comparator_offset finds the flip point of inp minus inm by bisection over plus or minus 4 mV in 12 steps, to 2 uV.

Every figure comes from the schematic, with junction areas and estimated wire loads. Run each command from the project root.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Command
   * - Decisions at +1, -1, +0.5 and -0.5 mV (decision_*)
     - 1, 0, 1, 0
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Resolution time, slowest flip at 1 mV or 0.5 mV (resolution_ns)
     - 250, 316, 245 ns
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Supply current, clk low (supply_low_pa)
     - 1.8, 0.21, 18.7 nA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Supply current, clk high after the decision (supply_high_pa)
     - 5.4, 0.71, 48.9 nA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Current into inm, clk low (input_current_low_pa)
     - 6.1, 5.8, 5.2 pA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Current into inm, late in a long strobe (input_current_high_pa)
     - -580, -138, -2687 pA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Kick held on inm 1 us after the strobe edge (kickback_inm_uv)
     - +11.3, +5.5, +17.7 mV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Largest excursion of inp within 1 us of the strobe edge (kickback_inp_uv)
     - 65, 59, 73 mV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Charge returned from vthr when clk falls (kick_return_fc)
     - 128, 72, 182 fC
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_decide CORNER``
   * - Nominal offset (offset_uv)
     - +62, +22, +149 uV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run comparator_offset CORNER``
   * - Offset of samples 1 to 8 (offset_uv)
     - -632, +198, -1470, -685, +192, +724, -28, +386 uV
     - tt
     - ``benches/blocks/run comparator_offset tt --seed N``
   * - Offset sigma of samples 1 to 8
     - 0.71 mV (mean -0.16 mV)
     - tt
     - the eight runs above

The excursion of inp is a spike of a few nanoseconds through 10 kOhm, and inm follows it through Ci, so it is common mode. Its effect on the decision is inside the offset figures. A negative input current flows out of the comparator into inm. It is gate tunnelling of the pair, which conducts only after the decision, while the ramp is held.

The current into inm with clk low is what the comparator adds to the ramp during the eight periods of integration. At 6 pA it is 0.05% of the 13 nA ramp current.

Not run
-------

The comparator has not been run at the crossings (ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap), nor with mismatch at any corner but tt, nor as an extracted layout. The offset sensitivities in the sizing table were not taken again at the 0.4 V common mode. Its input-referred noise has not been estimated. Transient noise in ngspice is silent, and the decision is taken as noise-free.
