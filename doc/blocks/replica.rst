Replica integrator
==================

The replica integrator measures the transconductance of the filter OTA against the clock. It is made of eight identical cells (``replica_cell``) whose top plates are joined into one ramp node, the comparator's inm. Each cell has its own OTA, its own 8 pF unit Ci, its own step capacitors, auto-zero and switches, and its own 12-unit group of the bias bank. In each cell Ci is charged to vthr, and when the integration starts its bottom plate rises from vss to vthr, which lifts the top plate to about 2 vthr (0.8 V). The OTA then sinks a current set by an attenuated copy of the reference step and ramps the joined top plates down for exactly eight clock periods. The comparator tells the calibration logic whether the ramp ended below vthr. The decision flips where::

    Grep a vstep 8 T = vthr Ci,   that is   Grep / Ci = fclk / a

with Grep the mean small-signal G of the eight OTAs, a the step attenuation and T the clock period. Every cell sees the same step and swing as the single-cell replica did, so the equation holds cell by cell and the joined node takes their mean. The replica's own G mismatch therefore falls by the square root of eight. The parasitic capacitance on the joined top plates cancels, because the threshold step and the ramp both see it.

The step is not attenuated by the number of cells. With a step of a vstep / 8, each cell would keep its output-conductance current while its signal current fell eight times, and the ramp error would grow eight times with it.

The OTA is the filter's own ``ota`` cell, unchanged, with 12 tail units on ``ib`` (37.5 nA at the centre code) like the G1 OTAs of the core.

Ports
-----

=============  =========  ===================================================================
Port           Direction  Description
=============  =========  ===================================================================
out            output     Joined top plates of the eight Ci, to the comparator's inm
vcm            input      0.60 V, the OTAs' auto-zero reference. Loaded by the eight gp nodes
                          (33 pF in all) while az is high
vthr           input      0.400 V from the host, the reset level of Ci, its bottom plate
                          during the ramp, and the comparator's reference at the top level
vstep          input      50 mV reference step
ib1 to ib8     input      Tail currents of the eight OTAs, 12 units each, zero after
                          calibration
az, azb        input      Auto-zero phase and its complement, full-swing logic
intg, intgb    input      Integration phase and its complement, full-swing logic
on             input      High while the replica is powered. Low holds every OTA output at vdd
vdd, vss       supply     1.2 V (1.08 V to 1.32 V) and ground
=============  =========  ===================================================================

``replica_cell`` has the same ports with one ``ib``, plus ``gm`` and ``gm_gate``. gm is the node of the step capacitors and the auto-zero switch, and gm_gate is the OTA's inverting input. The replica joins the two in every cell. They are separate ports only so that replica_loop can break the auto-zero loop at the OTA gate.

Operation
---------

A trial is eleven periods long. The code changes at R0, az is high from R0.5 to R1.5, intg from R2 to R10, and the strobe from R10.5 to R11.5, with R11 the next trial's R0. The replica adds two states of its own. run comes from a latch of two NOR gates that is set when intg rises and cleared when az rises, so Ci stays on the OTA while the comparator decides. window is a pulse of about 6 us that starts when az falls. Each cell has its own latch and window, and the cells run in step.

===================  ==================  =======================  ==============
Phase                OTA inputs gp, gm   Ci top plate (out)       Ci bottom
===================  ==================  =======================  ==============
az (1 T)             gp on vcm, gm on    shorted to the bottom    on vss
                     the OTA output      plate, so at vss
window (about 6 us)  floating            on vthr                  on vss
rest of the gap      floating            floating at vthr         on vss
intg (8 T)           stepped by          on the OTA output,       on vthr
                     -a vstep / 2 and    ramps down from 0.8 V
                     +a vstep / 2
hold (1.5 T)         step removed        on the OTA output,       on vthr
                                         which idles
===================  ==================  =======================  ==============

After done the logic holds az high and turns every ib off. Each Ci then sits at vss on both plates and every node has a DC path. While the replica is powered down (on low) a long, narrow PMOS in each cell holds the OTA output at vdd.

Reset of Ci
~~~~~~~~~~~

Ci needs Ci vthr (3.2 pC) from vthr in every trial, and that charge must not arrive while the OTA auto-zeroes. vthr comes from the host through about 10 kOhm, so the charge pulls it down to nearly 0 V for some 100 ns. vcm_ref reads vthr, and it answers the dip with a 1.2 mV drop of vcm that takes tens of microseconds to recover. gp follows vcm at once while gm follows it with the auto-zero's time constant, so a reset to vthr during az stored an error of 0.25 mV on gm (about 0.75% of G). The first trial, which follows the long start-up az without a reset, decided 3 mV away from the others.

Ci is therefore emptied during az, with its top plate shorted to its bottom plate and the bottom plate on vss, which takes no charge from vthr or vcm. When az falls, window connects the top plate to vthr, and Ci takes its charge while gp and gm are already isolated. vcm is disturbed during the integration, where nothing reads it. The window is made by a starved inverter (XMW1, XCWAIT) and a NOR gate. It must close well before intg rises, so that the top plate is released before the bottom plate moves, and it lasts 3.3 us to 6.1 us against the 15 us available.

The short across Ci has a hazard of its own. During the ramp the bottom plate sits at vthr, so the short's devices see -0.4 V on the gate and do not leak. A switch from the top plate to vss, tried first, leaked 0.45 nA at ff_hot and made the ramp 2.5% fast. Likewise the NMOS path from the OTA output to the top plate is split, and its middle node is held at vthr while run is low. With a single device, the output leaked into the emptied top plate during az at ff_hot, the auto-zero stored that 0.2 nA as an offset, and the ramp read 1.6% slow.

Auto-zero
~~~~~~~~~

During az the OTA runs in unity feedback from its output to gm, with gp on vcm. Its only load is the 4.1 pF on gm, so it settles with a time constant of about 10 us at the centre code. One period of az covers three of them, and the stored offset ends 39 uV short of the value after the long start-up az at tt (37 uV at ss_cold, 9 uV at ff_hot). That is 0.12% of G, nearly the same in every trial, and the first trial decides 0.5 mV (0.13% of G) away from the later ones. At code 0 the time constant doubles and the residual grows about fourfold.

The switches on gp and gm are equal transmission gates, so their charge injection cancels between the two inputs. The PMOS is 1.7 times the NMOS, which balances their channel charge near 0.6 V.

In auto-zero each cell is a unity-gain amplifier with Ci disconnected, so its loop has no rppd zero. The loop is an integrator on the 4.1 pF of gm, and it crosses unity at 8 kHz to 27 kHz, far below the OTA's internal poles near 0.6 MHz. The cells' loops are independent, since they meet only at vcm on the non-inverting inputs and at the joined top plates, which are disconnected during az.

replica_loop (benches/replica_loop.sp) joins eight cells as the replica does and breaks every cell's loop between gm and gm_gate, with 1 GH closing the loop at DC and 1 F injecting the test signal on gm_gate. gm keeps the step capacitors and the switch, so the OTA sees its own load, and only the OTA gate (about 40 fF against 4.1 pF) is missing from it. The loop gain of each cell is -v(gm)/v(gm_gate). The bench sweeps the tail current to 52%, 100% and 147% of 37.5 nA (codes 0, 32 and 63) and prints the least phase margin of the 24 loops and its crossing.

.. list-table:: Auto-zero loop, schematic, ``signoff sim signoff/rutlaf.toml replica_loop --corner CORNER --samples 0``
   :header-rows: 1

   * - Corner
     - Least phase margin (phase_margin_deg)
     - Its crossing (crossing_khz)
   * - tt
     - 88.3 degrees
     - 22.6 kHz
   * - ss_cold
     - 88.4 degrees
     - 23.0 kHz
   * - ff_hot
     - 88.2 degrees
     - 21.8 kHz
   * - tt_cold_smallcap
     - 88.1 degrees
     - 27.3 kHz
   * - tt_hot_largecap
     - 88.5 degrees
     - 18.2 kHz
   * - ff_cold
     - 88.1 degrees
     - 26.9 kHz

The least margin is always at 147% of the tail current, where the crossing is highest. At tt the crossings at 52% and 100% are 8.0 kHz and 15.4 kHz (margins 88.9 and 88.6 degrees), and the DC loop gain is 55.7 dB at 100%. All eight cells agree within 0.001 dB and 0.001 degree, as they must without mismatch.

Step and attenuation
~~~~~~~~~~~~~~~~~~~~

Each OTA input carries a step capacitor Cs (to xp or xm) and an attenuation capacitor Ca (to vss). At the start of intg, xp falls from vstep to vss and xm rises from vss to vstep, so gp falls and gm rises by the same amount, the OTA sinks current, and the common mode of the inputs does not move. The differential step is a vstep with::

    a = 2 Cs / (Cs + Ca + Cin)

where Cin, about 48 fF, is the OTA's input capacitance plus the switches and wiring. a moves only with the MIM corner, from 0.6604 (ff_hot) to 0.6623 (ss_cold). When intg falls, xp and xm return and the step is removed. The OTA then idles and holds the top plate for the comparator.

Cs is 1.36 pF (30u by 30.2u) and Ca is 2.71 pF (30u by 60.09u), which gives a = 0.662 at tt. Ca is sized so that the calibrated cutoff centres near 10 kHz at tt. To retune a, change the length of Ca (XCAP and XCAM together) and nothing else. Each 0.91 um added to that length lowers a by about 1% near a = 0.66.

Output swing and compression
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The auto-zero fixes the OTA's zero-current output at vcm (0.6 V), and the ramp runs from 0.8 V down to 0.4 V, centred on that level. The output conductance therefore changes the ramp current by about 3% from start to end but leaves its mean within 0.2% of the value at 0.6 V, and that part is the same at every corner. At 0.8 V and ss_cold (1.08 V) the PMOS output device has 0.28 V across it. replica_swing also holds the top plate at 0.95 V, 0.15 V above the ramp's start, where the current still lies on the same straight line, so the device stays saturated over the whole ramp.

What moves with the corner is the OTA's compression at the 33 mV step, which is applied from the auto-zero point in one direction only. A DC sweep of the OTA alone, taken at the 34 mV step of an earlier a = 0.680, gives a sinking current 0.1% below G a vstep at tt, 0.9% below at ss_cold and 0.3% above at ff_hot. With the output conductance and the leakage of the top plate (see Leakage), the ramp at the balance current lies 0.15% below G a vstep at tt, 0.88% below at ss_cold and 0.49% above at ff_hot. About their mean of -0.18% that is plus or minus 0.69%, which is more than the 0.5% that the cutoff budget holds for the ramp. The earlier ramp from 0.2 V to 0.6 V hid part of this spread behind its output conductance term.

Results
-------

The testbenches feed vthr through 10 kOhm and vstep through 1 kOhm, drive az, azb, intg and intgb (and the strobe) through sg13g2_buf_1 and sg13g2_inv_1 cells as the top level does, and feed ib from an ideal current source. The replica's out carries the comparator, connected as at the top level with vthr on inp, and 10 fF of wire. replica_ramp, replica_offset and replica_swing hold vcm at 0.6 V through 10 kOhm with 7 pF. replica_trial uses vcm_ref itself, biased with 25 nA, with 60 fF of wire on vcm.

replica_ramp runs a long az and then one normal trial, at 70%, 100% and 140% of 37.5 nA and then at the current whose ramp ends at vthr (the balance current). It takes the ramp current from the slope of the top plate times Ci + Cp, with Ci + Cp found from the jump of the top plate when the bottom plate rises, and G from one more OTA at the same ib with its output held at 0.6 V. ramp_deviation_pct is the ramp current over G a vstep, less one, in percent, with a vstep the measured step between gp and gm. Only the balance figure describes a ramp that ends at vthr. At 70% and 140% the ramp ends near 0.52 V and 0.25 V at tt, so those figures include the output conductance over a different range. replica_swing holds the top plate at 0.95 V and then at nine levels from 0.8 V to 0.4 V during intg. replica_offset holds vstep at zero and vthr at 0.3 V, so that the top plate sits at vcm during the integration, and refers the drift of Ci over the eight periods to the OTA input. It takes G in the same way as replica_ramp, from one more OTA whose input steps from +0.5 mV to -0.5 mV, so that this OTA's own offset cancels with mismatch. replica_trial finds the balance current and runs seven trials with the logic's timing, at the balance current plus 0.75%, minus 0.75%, plus 0.75%, plus 20%, plus 0.75%, minus 20% and minus 0.75%. It checks each decision against the ramp's end at the strobe. The threshold shift is the change of the ramp's end between two trials at the same current, one after a ramp that ended near vthr and one after a ramp that ended about 80 mV below it (shift_after_low) or above it (shift_after_high), and in percent it is that change over the ramp's drop.

Every figure comes from the schematic, with junction areas and estimated wire loads. Run each command from the project root.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Command
   * - Ramp over G a vstep, less one, at the balance current (ramp_deviation_pct_balance)
     - -0.15%, -0.88%, +0.49%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_ramp CORNER``
   * - Balance current (balance_na)
     - 37.51, 37.17, 38.54 nA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_ramp CORNER``
   * - G at the balance current (g_ns_balance)
     - 397.3, 440.0, 355.7 nS
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_ramp CORNER``
   * - Ramp over G a vstep, less one, at 70%, 100%, 140% of 37.5 nA (ramp_deviation_pct_*)
     - +0.30%, -0.15%, -0.92%
     - tt
     - ``benches/blocks/run replica_ramp tt``
   * - Ramp over G a vstep, less one, at 70%, 100%, 140% of 37.5 nA (ramp_deviation_pct_*)
     - -0.35%, -0.90%, -1.85%
     - ss_cold
     - ``benches/blocks/run replica_ramp ss_cold``
   * - Ramp over G a vstep, less one, at 70%, 100%, 140% of 37.5 nA (ramp_deviation_pct_*)
     - +1.11%, +0.54%, -0.21%
     - ff_hot
     - ``benches/blocks/run replica_ramp ff_hot``
   * - G at 70%, 100%, 140% of 37.5 nA (g_ns_*)
     - 278, 397, 555 nS
     - tt
     - ``benches/blocks/run replica_ramp tt``
   * - G at 70%, 100%, 140% of 37.5 nA (g_ns_*)
     - 311, 444, 619 nS
     - ss_cold
     - ``benches/blocks/run replica_ramp ss_cold``
   * - G at 70%, 100%, 140% of 37.5 nA (g_ns_*)
     - 243, 346, 484 nS
     - ff_hot
     - ``benches/blocks/run replica_ramp ff_hot``
   * - Step attenuation a at the balance current (a_eff_balance)
     - 0.6616, 0.6623, 0.6604
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_ramp CORNER``
   * - Largest departure of the ramp current from its mean, 0.8 V to 0.4 V (swing_departure_pct)
     - 1.65%, 1.92%, 1.74%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_swing CORNER``
   * - Change of the ramp current from 0.8 V to 0.4 V (swing_slope_pct)
     - -3.10%, -3.61%, -3.29%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_swing CORNER``
   * - Current at 0.95 V over the current at 0.8 V, less one (headroom_pct)
     - +0.81%, +1.34%, +0.93%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_swing CORNER``
   * - Mean ramp current, 0.8 V to 0.4 V (ramp_mean_na)
     - 13.17, 14.61, 11.52 nA
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_swing CORNER``
   * - Residual offset after auto-zero, nominal (residual_offset_uv)
     - -0.4, -21, -117 uV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_offset CORNER``
   * - Residual offset after auto-zero, samples 1 to 8 (residual_offset_uv)
     - -19.0, +10.6, +12.2, -7.1, +15.7, +3.2, +3.1, +18.2 uV (mean +4.6 uV, sigma 12.5 uV)
     - tt
     - ``benches/blocks/run replica_offset tt --seed N``
   * - OTA offset stored on gm, samples 1 to 8 (stored_offset_uv)
     - -4.35, -2.89, -3.25, -3.27, -1.48, -4.19, +2.23, +0.09 mV
     - tt
     - ``benches/blocks/run replica_offset tt --seed N``
   * - Trials whose decision matches the ramp's end against vthr (trials_matching)
     - 7 of 7
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``
   * - Threshold shift after a ramp that ended about 80 mV below vthr (shift_after_low_mv, shift_after_low_pct)
     - +0.14 mV (0.036%), +0.12 mV (0.030%), +0.08 mV (0.020%)
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``
   * - Threshold shift after a ramp that ended about 80 mV above vthr (shift_after_high_mv, shift_after_high_pct)
     - -0.11 mV (-0.028%), -0.09 mV (-0.022%), -0.05 mV (-0.014%)
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``
   * - Threshold shift of later trials against the first (shift_after_startup_mv, shift_after_startup_pct)
     - +0.50 mV (0.13%), +0.47 mV (0.12%), +0.12 mV (0.03%)
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``
   * - Offset stored after one period of az, less the value after the start-up az (autozero_residual_uv)
     - -38.9, -37.1, -9.0 uV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``
   * - Length of the window that charges Ci to vthr (window_us)
     - 4.18, 6.11, 3.26 us
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``

A positive threshold shift means that the ramp ended higher, so the trial reads G low by that fraction. The shifts after a far ramp include the code change of up to 20% at the start of the trial, as in the search. Both are below 0.04% of G, against the half step of 0.75%.

Leakage
-------

The gates of the OTA and the off switches load gp and gm during the eight periods of integration, and the leakage into the OTA output, the comparator and the off switches loads the top plate. The residual offset shows their sum. At tt and ss_cold it stays within 0.07% of G, and over samples 1 to 8 at tt its sigma of 12.5 uV is 0.04% of G. At ff_hot the top plate loses charge and the residual reaches -117 uV, which is 0.35% of G in the direction that makes the ramp fast. replica_ramp's +0.49% at ff_hot contains it. The comparator alone adds about 6 pA to the 12 nA to 15 nA ramp, with inm near 0.4 V (comparator_decide). In the gap after the window the top plate floats at vthr with its bottom plate on vss, and the stack of two narrow devices that empties Ci during az is its largest leak.

Noise
-----

ngspice devices are silent in transient, so no figure above contains noise. The noise sampled on gm at the end of az is estimated at about 0.1 mV rms from kT/C on 4 pF with an OTA noise excess factor near 11. It is new in every trial and acts on the decision like comparator noise. It is an estimate and has not been simulated.

Not run
-------

The block testbenches have not been run at the crossings (ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap), and none of them uses the bias block's ib_rep output, the calibration logic or a vthr source other than 10 kOhm. The whole-circuit cal testbench runs the replica with all of these, at tt, ss_cold, ff_hot, tt_cold_smallcap and tt_hot_largecap. Only replica_offset has been run with mismatch, at tt with samples 1 to 8. replica_ramp, replica_swing and replica_trial have not been run with mismatch, so the spread of a between gp and gm and of the decision threshold is not known. The matching of the replica's tail current and G against the core's G1 OTAs has not been run. The compression figures come from a DC sweep of the OTA alone at the 34 mV step of a = 0.680, not from a testbench in this folder, and were not repeated at 33 mV. The noise estimate has not been simulated.
