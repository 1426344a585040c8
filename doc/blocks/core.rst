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

The testbenches feed vin from 0.6 V through 10 kOhm, hold vcm with a 0.6 V source, load vout with 2 pF and feed each ``ib`` pin from an ideal current source at its unit count of 3.125 nA. core_ac scales all ten currents together to 90%, 100% and 110%. The gain is taken at 1 Hz, f3db where the gain falls 3 dB below it, the ripple as the greatest minus the least gain from 1 Hz to 8 kHz, and the attenuation as the gain at 1 Hz minus the gain at 30 kHz. A figure marked schematic comes from the netlists with junction areas (and, as said above, no estimated wire load on the core). A figure marked extracted comes from the same testbench with the core's extracted layout (build/extracted/core.spice, written by ``signoff extract signoff/core.toml core``) in place of the core's schematic. Every command is run from the project root.

==================  ==========  ========  ========  ========  ===========  ========  ========  ==========================================================
Corner              Source      Gain      f3db      Ripple    Atten 30k    f3db      f3db      Command
                                (dB)      (Hz)      (dB)      (dB)         90%       110%
==================  ==========  ========  ========  ========  ===========  ========  ========  ==========================================================
tt                  schematic   -6.073    10139     0.113     59.3         9141      11132     ``benches/blocks/run core_ac tt``
                    extracted   -6.073    10015     0.185     60.3         9027      10999     ``benches/blocks/run core_ac tt --extracted``
ss_cold             schematic   -6.084    10238     0.240     58.6         9241      11228     ``benches/blocks/run core_ac ss_cold``
                    extracted   -6.084    10132     0.150     59.5         9142      11115     ``benches/blocks/run core_ac ss_cold --extracted``
ff_hot              schematic   -6.068    9899      0.269     60.8         8927      10870     ``benches/blocks/run core_ac ff_hot``
                    extracted   -6.066    9761      0.459     61.6         8800      10720     ``benches/blocks/run core_ac ff_hot --extracted``
ss_hot              schematic   -6.087    8354      1.418     68.0         7537      9167      ``benches/blocks/run core_ac ss_hot``
                    extracted   -6.087    8264      1.750     68.5         7453      9071      ``benches/blocks/run core_ac ss_hot --extracted``
ff_cold             schematic   -6.066    12058     0.115     51.5         10864     13249     ``benches/blocks/run core_ac ff_cold``
                    extracted   -6.065    11890     0.148     52.6         10709     13067     ``benches/blocks/run core_ac ff_cold --extracted``
tt_cold_smallcap    schematic   -6.073    12259     0.097     50.7         11053     13461     ``benches/blocks/run core_ac tt_cold_smallcap``
                    extracted   -6.073    12092     0.129     51.7         10898     13281     ``benches/blocks/run core_ac tt_cold_smallcap --extracted``
tt_hot_largecap     schematic   -6.075    8176      2.092     69.0         7373      8976      ``benches/blocks/run core_ac tt_hot_largecap``
                    extracted   -6.075    8085      2.659     69.5         7290      8878      ``benches/blocks/run core_ac tt_hot_largecap --extracted``
==================  ==========  ========  ========  ========  ===========  ========  ========  ==========================================================

The cutoff is proportional to the tail current within 0.4% over 90% to 110% (9141 / 0.9 = 10157 Hz and 11132 / 1.1 = 10120 Hz at tt on the schematic), so you can set the calibration ratio from the tt row. At the centre code the cutoff is 1.4% high at tt on the schematic and 0.2% high with the core extracted, whose drawn wiring adds capacitance to the five nodes and lowers the cutoff by 1.1% to 1.7% at every corner. G is 2.8% above 386.3 nS at tt (10.59 /V against 10.30 /V), and on the schematic the node parasitics, the rppd zero and the finite A0 lower the cutoff by the remaining 1.4%.

The ripple of ss_hot and tt_hot_largecap is not a ripple. Their cutoff lies near 8 kHz before calibration, so the roll-off falls inside the measured band, and the same holds in part for ff_hot extracted (9761 Hz). The whole-circuit ripple row is taken after calibration. On the first core (C5 of 6 pF), with the currents raised until f3db was near 10 kHz, a copy of core_ac gave 0.19 dB (ss_hot, 125%) and 0.14 dB (tt_hot_largecap, 125%). With the currents lowered to 82%, it gave 0.27 dB at ff_cold and 0.17 dB at tt_cold_smallcap. That copy differs only in its scale factors and is not kept in the project.

==============================================  ==========  ======  =====================================
Figure                                          Value       Corner  Command
==============================================  ==========  ======  =====================================
Output noise, 100 Hz to 20 kHz (core_noise_uv)  171.5 uV    tt      ``benches/blocks/run core_noise tt``
Output noise, extracted core                    172.0 uV    tt      ``benches/blocks/run core_noise tt --extracted``
Supply power at the centre code                 1.154 uW    tt      ``benches/blocks/run core_noise tt``
(core_power_uw)
==============================================  ==========  ======  =====================================

The noise includes the 10 kOhm source. The power includes the 319 nA of tail pin current (0.383 uW), which the bias block delivers from the same supply.

Sampling ADC
------------

Node 5 does not drive the ADC. An ADC that samples node 5 directly shares its charge with the hold capacitor at every sample, and node 5 recovers with the time constant of C5 and the OTAs that drive it, far longer than a 2 us track window. A testbench of the first core (C5 of 6 pF, sampled at 40 kS/s through an ideal switch onto 2 pF that keeps its last sample) put the sampled gain at 8 kHz 1.33 dB below that with a fixed 2 pF at tt, more than the 0.5 dB ripple limit. The output buffer now stands between node 5 and vout, and that testbench was replaced by the whole-circuit sampler testbench (see Buffer).

Not run
-------

The core has no transient testbench of its own. It was not simulated with mismatch or with the real bias block here; the whole-circuit testbenches do both. Its noise was taken at tt only, on the schematic and extracted. Its THD belongs to the whole-circuit testbench and was not run here.
