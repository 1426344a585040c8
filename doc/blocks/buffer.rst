Output buffer
=============

The buffer copies node 5 of the core to vout, so that the ADC's sampling capacitor never loads the filter. It is a single-stage amplifier in unity feedback with a 0.8 pF MIM on its output. It is stable with vout open and with the ADC's 2 pF on it, and it settles the kick of each sample well within the ADC's 2 us track window.

Ports
-----

========  =========  ==================================================================================
Port      Direction  Description
========  =========  ==================================================================================
in        input      Node 5 of the core. A PMOS gate of about 31 fF, wire included
fb        input      Inverting input. Tie it to out at the top level
out       output     vout, which drives the ADC's sampling capacitor. Held at vdd while en is low
ib        input      Bias. The bias block sinks a fixed 25 nA from this pin (ib_buf)
en        input      High to run
vdd, vss  supply     1.2 V (1.08 V to 1.32 V) and ground
========  =========  ==================================================================================

Design
------

A PMOS pair (XP1, XP2) on a 0.75 uA tail drives a cascoded NMOS mirror, and the output node is the drain of XP2 and of the mirror's cascode. In a follower the output-side pair device sits at its own gate voltage, about 0.2 V of drain voltage for an NMOS. The kit's NMOS in weak inversion has an intrinsic gain of only 30 to 40 there, which would hold A0 near 30 dB. With a PMOS pair and a cascoded mirror, A0 is 49 dB to 58 dB. The pair is wide (60u/1.5u), so that its gate voltage still leaves the tail 139 mV of drain voltage at ss_cold with the input at 0.6 V. Its bulk is tied to the common source. The gate then sees the source and the bulk follow it, and the input capacitance is about 31 fF.

The mirror's diodes are stacked (XNC1 over XNB1), which puts da near 0.6 V. Both pair devices then see nearly the same drain voltage, and the systematic offset stays under 0.25 mV at every corner. The mirror bottoms are 1u/10u in strong inversion. Bottoms of 2u/20u brought the offset down to about 0.6 mV, but their pole fell near the crossing and the margin with vout open dropped to about 61 degrees at tt_cold_smallcap.

The tail XPT is 30 units of the XPB diode, which carries the 25 nA of ib_buf. That sink is copied from iref and not from the tuning DAC, so the buffer's bandwidth does not move with the code. The output capacitor XCO (0.8 pF) is the compensation. With vout open the loop crosses unity near 1.9 MHz, where the mirror's pole and zero and the tail node cost about 20 degrees. With 2 pF on vout it crosses near 0.6 MHz.

When en is low, XPU pulls ib to vdd, which turns the tail off, and XH holds out at vdd as the core holds its nodes. The core holds in at vdd at the same time.

======================  ===================  ==============================================================
Devices                 Size                 Reason
======================  ===================  ==============================================================
XPB                     4u/4u                tail unit diode, 25 nA
XPT                     30 x 4u/4u           0.75 uA, settles a kick to 0.1% in 2 us at ss_hot
XP1, XP2                60u/1.5u, 4 fingers  low gate voltage at ss_cold, A0 at ff_hot, 90 um2 for offset
XNB1, XNB2              1u/10u               mirror bottoms, offset share against the mirror pole
XNC1, XNC2              2u/2u                cascode diode and cascode
XCO                     0.8 pF cap_cmim      60 degrees with vout open
XH                      0.15u/10u            holds out while en is low, as the core's XH1
XPU                     0.5u/5u              pulls ib to vdd while en is low
======================  ===================  ==============================================================

The nets carry estimated wire loads of 60 fF on tail (the pair's n-well and its wiring), 20 fF on out, 5 fF on in and ib, and 2 fF to 3 fF on the mirror nodes.

Using the buffer
----------------

- Tie fb to out. The loop testbench breaks the loop there.
- Node 5 is no AC ground at the crossing. It reaches C5 only through its 37 kOhm rppd, and the testbenches therefore drive in through a copy of that network.
- vout may carry 0 to 2 pF, and the ADC's switch. More capacitance lowers the crossing and adds margin, but slows the settling.
- The closed-loop gain is -0.012 dB to -0.022 dB, so the DC gain of the filter falls by about 0.015 dB.
- The buffer draws 0.93 uW at tt, 25 nA of ib included.
- The ADC may sample at up to 40 kS/s with a track window of 2 us or more. After 2 us a kick of 30 mV has settled to 0.07% or better at every corner run.
- With en low the buffer still passes leakage from vdd to vss through its off devices, 0.5 nA at tt and 6.5 nA at ff_hot. The kit's NMOS leaks about 1 nA even at 0.15u/10u with its gate at vss at ff_hot, so a footer switch did not cut it.

Results
-------

Every figure below comes from the schematic, with junction areas and estimated wire loads, and every command is run from the project root. The block testbenches take the 25 nA bias from a bench current source. buffer_dc drives in from an ideal 0.6 V source and loads vout with 2 pF. buffer_loop and buffer_settle drive in through a copy of node 5 (2.59 MOhm to 0.6 V, the 72 um rppd and 8 pF). buffer_settle closes a kit transmission gate for 2 us onto 2 pF held 30 mV below or above vout, and reads the held value at the end of the window. Values are given for tt, ss_cold, ff_hot, tt_cold_smallcap, tt_hot_largecap, ff_cold and ss_hot in that order.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Command
   * - Phase margin, the worse of 0 pF and 2 pF on vout (buffer_loop.phase_margin_deg)
     - 69.5, 70.1, 69.1, 67.6, 71.4, 67.8 degrees
     - ``signoff sim signoff/rutlaf.toml buffer_loop --corner CORNER --samples 0 --out build/try/loop_CORNER``
   * - Phase margin at ss_hot
     - 71.3 degrees
     - ``benches/blocks/run benches/buffer_loop.sp ss_hot``
   * - Phase margin with 2 pF (phase_margin_2p_deg)
     - 82.6, 82.4, 82.8, 82.1, 83.0, 82.2, 83.0 degrees
     - as the two rows above
   * - Unity crossing with 0 pF and with 2 pF (crossing_0p_khz, crossing_2p_khz)
     - 1862 and 616, 1870 and 654, 1779 and 553, 2214 and 695, 1508 and 524, 2228 and 698, 1499 and 521 kHz
     - as the two rows above
   * - Loop gain at 1 Hz (dc_gain_0p_db)
     - 56.2, 58.1, 49.3, 57.1, 53.7, 55.8, 55.6 dB
     - as the two rows above
   * - A0 where the open-loop output passes 0.6 V (buffer_a0_db)
     - 55.9, 57.8, 49.3, 56.9, 53.2, 55.6, 55.2 dB
     - ``benches/blocks/run buffer_dc CORNER``
   * - Closed-loop gain from 0.595 V to 0.605 V (buffer_gain_db)
     - -0.015, -0.018, -0.014, -0.014, -0.016, -0.012, -0.022 dB
     - ``benches/blocks/run buffer_dc CORNER``
   * - Systematic offset, out minus in (buffer_offset_mv)
     - 0.03, 0.20, -0.22, 0.07, -0.04, -0.05, 0.12 mV
     - ``benches/blocks/run buffer_dc CORNER``
   * - Offset over seeds 1 to 16 at tt
     - mean -0.11 mV, standard deviation 0.93 mV, -1.45 mV to 1.73 mV
     - ``benches/blocks/run buffer_dc tt --seed N``
   * - Supply power, ib included (buffer_power_uw)
     - 0.93, 0.83, 1.03, 0.93, 0.93, 1.03, 0.83 uW
     - ``benches/blocks/run buffer_dc CORNER``
   * - Tail drain voltage (buffer_tail_vsd_mv)
     - 329, 139, 540, 305, 371, 473, 205 mV
     - ``benches/blocks/run buffer_dc CORNER``
   * - Output noise from 100 Hz to 20 kHz (buffer_noise_uv)
     - 13.5, 12.8, 14.8, 12.6, 15.1, 12.3, 15.3 uV rms
     - ``benches/blocks/run buffer_dc CORNER``
   * - Input capacitance at 10 kHz, 5 fF of wire included (buffer_input_ff)
     - 30.7, 31.8, 30.2 fF at tt, ss_cold and ff_hot
     - ``benches/blocks/run buffer_dc CORNER``
   * - Kick left after 1 us, the worse of the two (buffer_settle_1us_low_pct, buffer_settle_1us_high_pct)
     - 1.22, 1.71, 1.75, 0.74, 2.19, 0.62, 2.69%
     - ``benches/blocks/run buffer_settle CORNER``
   * - Kick left after 2 us, the worse of the two (buffer_settle_2us_pct)
     - 0.001, 0.018, 0.014, 0.012, 0.042, 0.014, 0.069%
     - ``benches/blocks/run buffer_settle CORNER``
   * - Supply current with en low (buffer_off_supply_pa)
     - 510, 77, 6484, 334, 1902, 1235, 605 pA
     - ``benches/blocks/run buffer_dc CORNER``

Sampled response
~~~~~~~~~~~~~~~~

The sampler testbench runs the whole circuit. It calibrates with the logic in the loop, holds the final code and applies tones of 100 mV peak to peak at 1 kHz and at 8 kHz, added. vout is then sampled onto 2 pF through a kit transmission gate for 2 us in every 25 us, and the hold capacitor keeps its last sample between windows. A second run loads vout with a fixed 2 pF instead. After 0.6 ms of settling, the held value is read 1 us after each of 40 windows closes, and the fixed output and vin as the window closes. Both tones are fitted together by least squares at their known frequencies. The figure is the gain at 8 kHz over that at 1 kHz, sampled, less the same with the fixed load.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Sampled less fixed, 8 kHz over 1 kHz (sampler.droop_db)
     - +0.012 dB
     - +0.016 dB
     - +0.017 dB
   * - Gain at 8 kHz over 1 kHz, sampled (sampled_8k_over_1k_db)
     - +0.052 dB
     - -0.147 dB
     - +0.253 dB
   * - Gain at 8 kHz over 1 kHz, fixed 2 pF (fixed_8k_over_1k_db)
     - +0.040 dB
     - -0.163 dB
     - +0.236 dB

Each column comes from ``signoff sim signoff/rutlaf.toml sampler --corner CORNER --samples 0 --out build/try/sampler_CORNER``, and each run takes about five minutes on one core. Without the buffer the first core lost 1.33 dB in the same comparison.

Whole circuit
~~~~~~~~~~~~~

The buffer's input adds about 31 fF to node 5 next to its 8 pF, and node 5 keeps the 72 um rppd of the other nodes. The whole circuit with the buffer in place gives the following at tt, and the cal testbench gives the same at ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - Command
   * - -3 dB frequency after calibration (cal.f3db_hz)
     - 10029 Hz
     - 10082 Hz
     - ``signoff sim signoff/rutlaf.toml cal --corner CORNER --samples 0 --out build/try/cal_CORNER``
   * - Passband ripple to 8 kHz (cal.ripple_db)
     - 0.099 dB
     - 0.207 dB
     - as above
   * - Gain of a 1 kHz tone (cal.gain_1k_db)
     - -6.113 dB
     - -6.121 dB
     - as above
   * - Supply power, clock stopped (cal.power_uw)
     - 2.61 uW
     - 2.32 uW
     - as above
   * - Output noise, 100 Hz to 20 kHz (noise.noise_uv)
     - 173.4 uV
     - not run
     - ``signoff sim signoff/rutlaf.toml noise --corner tt --samples 0 --out build/try/noise_tt``
   * - THD, 100 mV peak to peak at 1 kHz (thd.thd_db)
     - -48.9 dB
     - not run
     - ``signoff sim signoff/rutlaf.toml thd --corner tt --samples 0 --out build/try/thd_tt``

Not run
-------

No testbench of the buffer was run with mismatch away from tt, and the sampler was not run at the project's own corners or with mismatch. The loop testbench breaks the loop at fb, so the XP2 gate does not load out during that run. The sampler's switch is a kit transmission gate of assumed size, not the ADC's own, and its gates are driven from sources with 20 ns edges. Nothing here comes from an extracted layout or from the model.
