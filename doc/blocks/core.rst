Core
====

The core is the fifth-order leapfrog itself: ten ``ota`` instances and five node capacitors. Every node is a voltage on a grounded capacitor of 8 pF in all, and every term of the node equations is one OTA. Its cutoff follows the tail currents, which arrive on ten ``ib`` pins from the bias block.

Ports
-----

==========================  =========  ======================================================
Port                        Direction  Description
==========================  =========  ======================================================
vin                         input      Filter input, about vcm, from a 10 kOhm source
v5                          output     Node 5, the input of the output buffer
vcm                         input      0.60 V common mode, a gate load of nine OTA inputs
ib_t1, ib_12, ib_54, ib_t5  input      12 tail units each (37.5 nA at the centre code)
ib_21, ib_23, ib_43, ib_45  input      10 tail units each (31.25 nA)
ib_32, ib_34                input      7 tail units each (21.9 nA)
vdd, vss                    supply     1.2 V and ground
==========================  =========  ======================================================

Design
------

=========  =====  =====  =====  =================================
Instance   inp    inm    out    Role
=========  =====  =====  =====  =================================
XT1        vin    v1     v1     source and input termination
X12        vcm    v2     v1     coupling into node 1
X21        v1     vcm    v2     coupling into node 2
X23        vcm    v3     v2     coupling into node 2
X32        v2     vcm    v3     coupling into node 3
X34        vcm    v4     v3     coupling into node 3
X43        v3     vcm    v4     coupling into node 4
X45        vcm    v5     v4     coupling into node 4
X54        v4     vcm    v5     coupling into node 5
XT5        vcm    v5     v5     output termination
=========  =====  =====  =====  =================================

The pairs about the centre are XT1 and XT5, X12 and X54, X21 and X45, X23 and X43, X32 and X34, C1 and C5, C2 and C4, with C3 alone. The layout must mirror each pair about one common centre.

C1 to C5 are 8 pF cap_cmim units (73.03 um square). Node 5 drives only the output buffer, whose input adds about 31 fF. Each capacitor sits behind a series rppd of 0.5u width. The resistor's zero cancels the 0.97 degree lag that the OTA's internal poles give at 10 kHz. Every resistor is 72 um long (about 37 kOhm, 290 ns with 8 pF). The zero is about 10% stronger than the lag at tt. That leaves the integrator within 0.16 degrees of ideal at 10 kHz at tt, finite A0 included (see OTA). A copy of the core without the resistors, not kept in the project, gave a ripple of 0.63 dB at tt and 0.81 dB at ff_hot.

After calibration the lag is nearly a design constant, since the mirror poles and G both scale with the tail current. What remains moves with the MIM and rppd corners, which is why ff_hot (both low) shows the largest ripple.

The core is drawn (see Layout), so its schematic carries no estimated wire load. Each node carries about 90 fF of OTA gates and drains, and the extracted wiring adds 2765 fF over all nets.

Results
-------

The testbenches feed vin from 0.6 V through 10 kOhm, hold vcm with a 0.6 V source, load vout with 2 pF and feed each ``ib`` pin from an ideal current source at its unit count of 3.125 nA. core_ac scales all ten currents together to 90%, 100% and 110%. The gain is taken at 1 Hz, f3db where the gain falls 3 dB below it, the ripple as the greatest minus the least gain from 1 Hz to 8 kHz, and the attenuation as the gain at 1 Hz minus the gain at 30 kHz. All figures come from the schematic, with junction areas and estimated wire loads, and every command is run from the project root.

=================  ========  ======  ======  ===========  ======  ======  ==================================
Corner             Gain      f3db    Ripple  Atten 30k    f3db    f3db    Command
                   (dB)      (Hz)    (dB)    (dB)         90%     110%
=================  ========  ======  ======  ===========  ======  ======  ==================================
tt                 -6.073    10104   0.095   59.5         9109    11094   ``benches/blocks/run core_ac tt``
ss_cold            -6.084    10209   0.202   58.5         9215    11197   ``benches/blocks/run core_ac ss_cold``
ff_hot             -6.068    9853    0.304   61.2         8885    10820   ``benches/blocks/run core_ac ff_hot``
ss_hot             -6.087    8331    1.502   67.9         7515    9142    ``benches/blocks/run core_ac ss_hot``
ff_cold            -6.066    12005   0.123   51.9         10814   13192   ``benches/blocks/run core_ac ff_cold``
tt_cold_smallcap   -6.073    12206   0.106   51.1         11004   13402   ``benches/blocks/run core_ac tt_cold_smallcap``
tt_hot_largecap    -6.075    8152    2.241   69.0         7352    8950    ``benches/blocks/run core_ac tt_hot_largecap``
=================  ========  ======  ======  ===========  ======  ======  ==================================

The cutoff is proportional to the tail current within 0.4% over 90% to 110% (9109 / 0.9 = 10121 Hz and 11094 / 1.1 = 10086 Hz at tt), so you can set the calibration ratio from the tt row. At the centre code the cutoff is 1.0% high at tt. G is 2.8% above 386.3 nS there (10.59 /V against 10.30 /V), and the node parasitics, the rppd zero and the finite A0 lower the cutoff by the remaining 1.8%.

The ripple of ss_hot and tt_hot_largecap is not a ripple. Their cutoff lies near 8 kHz before calibration, so the roll-off falls inside the measured band. With the currents raised until f3db is near 10 kHz, a copy of core_ac gives 0.19 dB (ss_hot, 125%) and 0.14 dB (tt_hot_largecap, 125%). With the currents lowered to 82%, it gives 0.27 dB at ff_cold and 0.17 dB at tt_cold_smallcap. That copy differs only in its scale factors and is not kept in the project.

==============================================  ==========  ======  =====================================
Figure                                          Value       Corner  Command
==============================================  ==========  ======  =====================================
Output noise, 100 Hz to 20 kHz (core_noise_uv)  171.7 uV    tt      ``benches/blocks/run core_noise tt``
Supply power at the centre code                 1.154 uW    tt      ``benches/blocks/run core_noise tt``
(core_power_uw)
==============================================  ==========  ======  =====================================

The noise includes the 10 kOhm source. The power includes the 319 nA of tail pin current (0.383 uW), which the bias block delivers from the same supply.

Sampling ADC
------------

Node 5 does not drive the ADC. An ADC that samples node 5 directly shares its charge with the hold capacitor at every sample, and node 5 recovers with the time constant of C5 and the OTAs that drive it, far longer than a 2 us track window. A testbench of the first core (C5 of 6 pF, sampled at 40 kS/s through an ideal switch onto 2 pF that keeps its last sample) put the sampled gain at 8 kHz 1.33 dB below that with a fixed 2 pF at tt, more than the 0.5 dB ripple limit. The output buffer now stands between node 5 and vout, and that testbench was replaced by the whole-circuit sampler testbench (see Buffer).

Not run
-------

The core has no transient testbench of its own. It was not simulated with mismatch, with the real bias block or after extraction, and its noise was taken at tt only. Its THD belongs to the whole-circuit testbench and was not run here.
