Replica integrator
==================

The replica integrator measures the transconductance of one filter OTA against the clock. It charges an 8 pF unit (Ci) from an attenuated copy of the reference step for exactly eight clock periods, and the comparator then tells the calibration logic whether the ramp ended above or below vcm. The decision flips where::

    Grep a vstep 8 T = vthr Ci,   that is   Grep / Ci = fclk / a

with Grep the small-signal G of the replica's OTA, a the step attenuation and T the clock period. The parasitic capacitance on the top plate of Ci cancels, because the threshold step and the ramp both see it.

The OTA is the filter's own ``ota`` cell, unchanged, with 12 tail units on ``ib`` (37.5 nA at the centre code) like the G1 OTAs of the core.

Ports
-----

=============  =========  ===================================================================
Port           Direction  Description
=============  =========  ===================================================================
out            output     Top plate of Ci, to the comparator's inp
vcm            input      0.60 V, the comparator's reference. Carries the charge-balance unit
vthr           input      0.400 V threshold, sets the drop of the top plate
vstep          input      50 mV reference step
ib             input      Tail current of the OTA, 12 units, zero after calibration
az, azb        input      Auto-zero phase and its complement, full-swing logic
intg, intgb    input      Integration phase and its complement, full-swing logic
vdd, vss       supply     1.2 V (1.08 V to 1.32 V) and ground
=============  =========  ===================================================================

Operation
---------

A trial has four phases. The logic makes az and intg, and the replica adds one state of its own, run, from a latch of two NOR gates that is set when intg rises and cleared when az rises. run keeps Ci on the OTA and its bottom plate on vss from the start of the integration until the next az, so the top plate is held by the OTA and not left floating while the comparator decides.

===============  ==================  ===================  ==============  ======================
Phase            OTA inputs gp, gm   Ci top plate (out)   Ci bottom       Charge-balance unit
===============  ==================  ===================  ==============  ======================
az (1.5 T)       gp on vcm, gm on    on vcm               on vthr         bottom on vss
                 the OTA output
gap (0.5 T)      floating            floating at vcm      floating        bottom on vss
intg (8 T)       stepped by          on the OTA output,   on vss          bottom on vthr
                 +a vstep / 2 and    ramps up from 0.2 V
                 -a vstep / 2
hold (1 T)       step removed        on the OTA output,   on vss          bottom on vthr
                                     which idles
===============  ==================  ===================  ==============  ======================

Auto-zero
~~~~~~~~~

During az the OTA runs in unity feedback from its output to gm, with gp on vcm. Its only load is the 4 pF on gm, so it settles with a time constant of about 10 us, more than four of them within az. gm then holds vcm plus the OTA's input offset, and the OTA's output current is zero with its output at vcm. Ci is away from the OTA during az. Its top plate goes to vcm and its bottom plate to vthr through their own switches.

The switches on gp and gm are equal transmission gates, so their charge injection cancels between the two inputs. The PMOS is 1.7 times the NMOS, which balances their channel charge near 0.6 V.

Step and attenuation
~~~~~~~~~~~~~~~~~~~~

Each OTA input carries a step capacitor Cs (to xp or xm) and an attenuation capacitor Ca (to vss). At the start of intg, xp rises from vss to vstep and xm falls from vstep to vss, so gp rises and gm falls by the same amount and the common mode of the inputs does not move. The differential step is a vstep with::

    a = 2 Cs / (Cs + Ca + Cin)

where Cin, about 48 fF, is the OTA's input capacitance plus the switches and wiring. Cin hardly moves with the corner, so a moves only with the MIM corner, from 0.6785 (ff_hot) to 0.6805 (ss_cold). When intg falls, xp and xm return and the step is removed. The OTA then idles at zero current and holds the top plate for the comparator, rather than running its output into a rail.

Cs is 1.36 pF (30u by 30.2u) and Ca is 2.60 pF (30u by 57.64u), which gives a = 0.680 at tt. To retune a, change the length of Ca on both inputs and nothing else. Each 0.89 um added to Ca's length lowers a by 1%.

Charge balance for vcm
~~~~~~~~~~~~~~~~~~~~~~

When az rises, Ci's bottom plate goes from vss to vthr while its top plate is on vcm, which pushes Ci vthr (3.2 pC) into vcm. Applied to vcm_ref alone (then with 15 pF of decoupling), that charge left vcm 18.6 mV high at the end of az, a 4.6% error in G. A second 8 pF unit (XCC) has its top plate on vcm and its bottom plate on vthr while run is high. Its bottom plate falls to vss at the same edge and draws the charge back. It returns to vthr at the start of intg, when nothing samples vcm. vcm then jumps by about 190 mV and is back within 0.2 mV four periods later, long before the strobe.

Note that vcm carries XCC's 8 pF at all times and Ci's 8 pF during az, and that every trial draws 3.2 pC from vthr twice, once when az rises and once when intg rises. Through 10 kOhm, vthr collapses to about 0 V for some 100 ns at each of these edges.

Output conductance and compression
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The auto-zero fixes the OTA's zero-current point at vcm (0.6 V), while the ramp runs from 0.2 V to 0.6 V. The output conductance therefore adds current along the ramp. replica_swing holds the top plate at nine levels from 0.2 V to 0.6 V during intg. The current falls by 1.6% (tt) to 2.2% (ff_hot) across the swing, and its mean lies 0.9% to 1.1% above what G alone gives at every corner. That part is nearly constant, so the design ratio absorbs it.

The corner-dependent part of the ramp error is the OTA's compression at the 34 mV differential step. A DC sweep of the OTA alone gives a large-signal G 0.1% below the small-signal G at tt, 0.9% below at ss_cold and 0.3% above at ff_hot. A cascoded output stage would remove the output conductance term but not this spread. From the two components it would move every corner by about -1% and leave the spread at 1.2%, against 1.1% without it, so the replica keeps the filter OTA unchanged. This estimate comes from the component figures and not from a cascoded circuit.

Results
-------

The testbenches feed vthr through 10 kOhm and vstep through 1 kOhm, drive az, azb, intg and intgb (and the strobe) through sg13g2_buf_1 and sg13g2_inv_1 cells as the top level does, and feed ib from an ideal current source. The replica's out carries the comparator and 10 fF of wire. replica_ramp, replica_offset and replica_swing hold vcm at 0.6 V through 10 kOhm with 7 pF. replica_trial uses vcm_ref itself, biased with 25 nA, with 60 fF of wire on vcm.

replica_ramp runs a long az and then one normal trial, at 70%, 100% and 140% of 37.5 nA. It takes the ramp current from the slope of the top plate times Ci + Cp, with Ci + Cp found from the drop of the top plate, and G from two more OTAs at the same ib with their outputs held at 0.4 V. ramp_deviation_pct is the ramp current over G a vstep, less one, in percent, with a vstep the measured step between gp and gm. replica_offset holds vthr and vstep at zero, so Ci stays at vcm, and refers the drift of Ci over the eight periods to the OTA input. replica_trial finds the current that ends a ramp at vcm, then runs three trials at 0.75% below, above and below it, and checks each decision against the ramp's end at the strobe.

Every figure comes from the schematic, with junction areas and estimated wire loads, measured with the ota cell as last modified at 03:03 UTC on 24 December. Run each command from the project root.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Command
   * - Ramp over G a vstep, less one, at 70%, 100%, 140% of 37.5 nA (ramp_deviation_pct_*)
     - +0.91%, +0.67%, +0.42%
     - tt
     - ``benches/blocks/run replica_ramp tt``
   * - Ramp over G a vstep, less one, at 70%, 100%, 140% of 37.5 nA (ramp_deviation_pct_*)
     - +0.28%, +0.07%, -0.22%
     - ss_cold
     - ``benches/blocks/run replica_ramp ss_cold``
   * - Ramp over G a vstep, less one, at 70%, 100%, 140% of 37.5 nA (ramp_deviation_pct_*)
     - +1.48%, +1.12%, +0.80%
     - ff_hot
     - ``benches/blocks/run replica_ramp ff_hot``
   * - G at 70%, 100%, 140% of 37.5 nA (g_ns_*)
     - 277, 395, 552 nS
     - tt
     - ``benches/blocks/run replica_ramp tt``
   * - G at 70%, 100%, 140% of 37.5 nA (g_ns_*)
     - 310, 441, 616 nS
     - ss_cold
     - ``benches/blocks/run replica_ramp ss_cold``
   * - G at 70%, 100%, 140% of 37.5 nA (g_ns_*)
     - 242, 345, 481 nS
     - ff_hot
     - ``benches/blocks/run replica_ramp ff_hot``
   * - Step attenuation a at 100% (a_eff_100)
     - 0.6798
     - tt
     - ``benches/blocks/run replica_ramp tt``
   * - Step attenuation a at 100% (a_eff_100)
     - 0.6805
     - ss_cold
     - ``benches/blocks/run replica_ramp ss_cold``
   * - Step attenuation a at 100% (a_eff_100)
     - 0.6785
     - ff_hot
     - ``benches/blocks/run replica_ramp ff_hot``
   * - Largest departure of the ramp current from its mean, 0.2 V to 0.6 V (swing_departure_pct)
     - 0.81%
     - tt
     - ``benches/blocks/run replica_swing tt``
   * - Largest departure of the ramp current from its mean, 0.2 V to 0.6 V (swing_departure_pct)
     - 0.88%
     - ss_cold
     - ``benches/blocks/run replica_swing ss_cold``
   * - Largest departure of the ramp current from its mean, 0.2 V to 0.6 V (swing_departure_pct)
     - 1.25%
     - ff_hot
     - ``benches/blocks/run replica_swing ff_hot``
   * - Change of the ramp current from 0.2 V to 0.6 V (swing_slope_pct)
     - -1.58%, -1.72%, -2.23%
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_swing CORNER``
   * - Residual offset after auto-zero, nominal (residual_offset_uv)
     - -4 uV, +4 uV, -39 uV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_offset CORNER``
   * - Residual offset after auto-zero, samples 1 to 8 (residual_offset_uv)
     - -1.9, +8.6, +33.4, -1.4, -4.2, -1.7, 0.0, -0.6 uV (sigma 12.5 uV)
     - tt
     - ``benches/blocks/run replica_offset tt --seed N``
   * - OTA offset stored on gm, samples 1 to 8 (stored_offset_uv)
     - -4.36, -2.89, -3.25, -3.27, -1.49, -4.19, +2.23, +0.09 mV
     - tt
     - ``benches/blocks/run replica_offset tt --seed N``
   * - Trials whose decision matches the ramp's end against vcm (trials_matching)
     - 3 of 3
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``
   * - Largest move of vcm from the end of az to the strobe (vcm_shift_uv)
     - -508 uV, -353 uV, -641 uV
     - tt, ss_cold, ff_hot
     - ``benches/blocks/run replica_trial CORNER``

At the current that calibration settles on (36.3 nA at tt, 35.9 nA at ss_cold and 37.4 nA at ff_hot, from replica_trial), the ramp lies 0.7%, 0.1% and 1.1% above G a vstep. About its mean of 0.6%, that is plus or minus 0.5%.

The vcm shift is the error of the top plate's reset level against vcm at the strobe, and G reads high by that shift over vthr (0.16% at ff_hot). Most of it comes from the comparator's charge, which returns to vcm when the strobe falls and az rises, and from the dip of vthr when Ci's bottom plate charges from it. It is largest after a ramp that ended below vcm. After a ramp that ended above vcm it is -98 uV (tt), +16 uV (ss_cold) and -196 uV (ff_hot).

Leakage
-------

The gates of the OTA and the off switches load gp and gm during the eight periods of integration. The nominal residual offset shows their effect, -39 uV at ff_hot. The comparator adds 2 pA (tt) to 9 pA (ff_hot) to the 13 nA ramp. Ci's bottom plate floats only in the 0.5 T gap, where its drift moves both plates together and does not change the charge on the top plate.

Noise
-----

ngspice devices are silent in transient, so no figure above contains noise. The noise sampled on gm at the end of az is estimated at about 0.1 mV rms from kT/C on 4 pF with an OTA noise excess factor near 11. It is new in every trial and acts on the decision like comparator noise. It is an estimate and has not been simulated.

Not run
-------

The replica has not been run at the crossings (ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap), nor with mismatch at any corner but tt, nor with the bias block's real ib_rep output, the calibration logic or a vthr source other than 10 kOhm. The matching of the replica's tail current and G against the core's G1 OTAs has not been run. No cascoded variant was simulated.
