OTA
===

The ``ota`` cell is the single transconductor of the filter. Every core OTA and the replica integrator use it unchanged, so a change to its G, its input capacitance or its output range reaches the cutoff calibration as well.

It is a symmetrical OTA in weak and moderate inversion. An NMOS input pair sits on a split tail, and two triode NMOS devices in parallel join the two sources, each gated by one input. The pair drives two PMOS diodes. One diode is mirrored 1:1 to the output, the other through a 1:1 NMOS mirror, so the output current is +G (v(inp) - v(inm)).

Ports
-----

========  =========  ==============================================================
Port      Direction  Description
========  =========  ==============================================================
inp       input      Non-inverting input, gate of XMIA and XMDA
inm       input      Inverting input, gate of XMIB and XMDB
out       output     Current output
ib        input      Tail current, sourced into the pin (the total tail equals ib)
vdd, vss  supply     1.2 V (1.08 V to 1.32 V) and ground
========  =========  ==============================================================

Design
------

Degeneration
~~~~~~~~~~~~

In weak inversion a triode device gated by an input conducts in proportion to the pair device on the same gate. With the two triode devices in parallel, the output current is 4rT sinh(w) / (1 + 2r + 2r cosh w), where w = vd / (n UT), T is half the tail and r is the triode W/L over the pair W/L. The cubic term cancels at r = 0.5 in that model. In the kit's models the null lies at r = 0.83 (5u/2u against 6u/2u), most likely because the pair devices gain current from their drain voltage (drain-induced barrier lowering) while the triode devices see almost none. At that ratio G / Itail is 10.5 /V at tt.

The two triode devices are never placed in series. That form only scales the plain pair's tanh curve, and it gives HD3 of about -38 dB at 25 mV peak whatever its width (see Design record).

Bias and mirrors
~~~~~~~~~~~~~~~~

The kit's low-voltage NMOS has a threshold near zero at ff_hot, and a wide NMOS diode then sits below 4 UT of drain voltage. Two measures keep every NMOS current source saturated at all three corners:

- The tail reference is a self-cascode diode. Its bottom units are four 1u/10u devices in series, in moderate inversion, and its tops are 80 times stronger. The bottoms then sit at 0.11 V to 0.15 V of drain voltage from ss_cold to ff_hot, and the split tail copies ib within 1.2%.
- The output NMOS mirror is cascoded, and its cascode gates are tied to the tail reference (pin ``ib``). The cascodes have the density of a reference top, so both mirror bottoms sit at the reference's drain voltage. The bottoms are 0.3u/20u, so that their gate stays above the cascode sources at ff_hot.

The kit's NMOS output resistance in weak inversion is poor (an Early voltage of 1 V to 3 V at any length), so the output cascode is what sets A0. The PMOS mirrors are 3u/3u and uncascoded, because their Early voltage is 30 V to 50 V.

Sizes
~~~~~

=================  ==========================  =========================================================
Devices            Size                        Reason
=================  ==========================  =========================================================
XMR1*, XMR2*       4 x 1u/10u in series, x2    tail reference bottoms, 40 um2 each, moderate inversion
XMRC1, XMRC2       4u/2u                       reference tops, W/L 80 times a bottom unit
XMTA*, XMTB*       4 x 1u/10u in series        tail bottoms, one unit each
XMTCA, XMTCB       4u/2u                       tail tops
XMIA, XMIB         6u/2u                       input pair, weak inversion, 36 fF of input load
XMDA, XMDB         5u/2u                       parallel degeneration, W/L at the HD3 null
XMPA, XMPB         3u/3u                       PMOS diodes, offset and flicker against the diode pole
XMPO, XMPM         3u/3u                       PMOS mirrors to the output and to the NMOS mirror
XMND*, XMNO*       2 x 0.3u/10u in series      NMOS mirror bottoms, narrow for drain headroom
XMNDC, XMNOC       4u/2u                       NMOS mirror cascodes, gates on ``ib``
=================  ==========================  =========================================================

Each internal net (da, db, nd, sa, sb, ib) carries a 3 fF wire load.

Using the cell
--------------

- G / ib is 10.59 /V at tt, so 12 units give 397 nS at 37.5 nA. The ladder's G1 of 386.3 nS needs 36.5 nA, so you can lower the unit current by 2.7%. G / ib changes by less than 0.3% at tt (0.8% at ff_hot) from 52% to 147% of the current, and it moves with process and temperature (11.83 /V at ss_cold, 9.23 /V at ff_hot), which the calibration removes.
- Each input loads its net with 36 fF, and the output with 7.5 fF, so a filter node with two inputs and two outputs carries about 90 fF of OTA parasitics.
- The ``ib`` pin sits at 0.18 V (ff_hot) to 0.30 V (ss_cold). The source that feeds it must stay in saturation down to that level.
- The OTA draws 3 ib from the supply, the pin current included.
- The internal poles lag G by 0.97 degrees at 10 kHz (an equivalent pole at 0.59 MHz). Every node capacitor in the core is therefore placed behind a series rppd, whose zero cancels the lag (see Core). If you use the cell as an integrator elsewhere, you must add the same zero or accept the lag.
- The output stays in range from 0.2 V to 0.65 V at ss_cold. At 0.2 V the output cascode has 93 mV of drain voltage at ss_cold (80 mV at tt, 63 mV at ff_hot), and the output current shifts by the equivalent of 0.8 mV to 1.0 mV at the input. That shift is an error of the replica ramp near its start.
- A 34 mV step split about vcm, as in the replica, gives 0.4% less current than G times the step at tt, 1.1% less at ss_cold and 0.1% more at ff_hot.
- The random G spread is 2.1% (one sigma), so the G ratio of two OTAs has a spread of about 3% (one sigma). The PMOS mirrors cause most of it, then the tail mirror, because in weak inversion G follows every mirror ratio and every ratio follows a threshold difference over n UT.

Results
-------

Every figure below comes from the schematic, with junction areas and estimated wire loads, and every command is run from the project root.

======================================  =========  =========  =========  =======================================
Figure                                  tt         ss_cold    ff_hot     Command
======================================  =========  =========  =========  =======================================
G at 37.5 nA                            397.3 nS   443.8 nS   346.2 nS   ``benches/blocks/run ota_ac CORNER``
G / tail current                        10.54 /V   11.80 /V   9.12 /V    ``benches/blocks/run ota_ac CORNER``
Tail / ib                               1.005      1.003      1.012      ``benches/blocks/run ota_ac CORNER``
G / ib at 52% of 37.5 nA                10.60 /V   11.87 /V   9.28 /V    ``benches/blocks/run ota_ac CORNER``
G / ib at 75%                           10.60 /V   11.85 /V   9.25 /V    ``benches/blocks/run ota_ac CORNER``
G / ib at 100%                          10.59 /V   11.83 /V   9.23 /V    ``benches/blocks/run ota_ac CORNER``
G / ib at 125%                          10.58 /V   11.81 /V   9.22 /V    ``benches/blocks/run ota_ac CORNER``
G / ib at 147%                          10.57 /V   11.79 /V   9.21 /V    ``benches/blocks/run ota_ac CORNER``
Phase of G at 10 kHz                    -0.97 deg  -0.92 deg  -1.09 deg  ``benches/blocks/run ota_ac CORNER``
Equivalent second pole                  0.59 MHz   0.62 MHz   0.53 MHz   ``benches/blocks/run ota_ac CORNER``
Integrator phase from ideal at 10 kHz   +0.16 deg  +0.44 deg  -0.15 deg  ``benches/blocks/run ota_ac CORNER``
A0, output at 0.55 V                    55.6 dB    54.3 dB    55.8 dB    ``benches/blocks/run ota_ac CORNER``
A0, output at 0.60 V                    55.9 dB    54.4 dB    56.2 dB    ``benches/blocks/run ota_ac CORNER``
A0, output at 0.65 V                    56.0 dB    54.4 dB    56.5 dB    ``benches/blocks/run ota_ac CORNER``
Input capacitance per input             35.7 fF    35.5 fF    36.0 fF    ``benches/blocks/run ota_ac CORNER``
Output capacitance                      7.5 fF     7.7 fF     7.3 fF     ``benches/blocks/run ota_ac CORNER``
HD2, 25 mV peak at 1 kHz on inp         -72.5 dB   -64.6 dB   -94.4 dB   ``benches/blocks/run ota_thd CORNER``
HD3, same input                         -76.3 dB   -61.9 dB   -63.9 dB   ``benches/blocks/run ota_thd CORNER``
THD, harmonics 2 to 7                   -70.0 dB   -59.9 dB   -63.8 dB   ``benches/blocks/run ota_thd CORNER``
Noise excess, white level at 100 kHz    9.6        9.2        9.7        ``benches/blocks/run ota_noise CORNER``
Noise excess at 10 kHz                  10.9       10.8       11.0       ``benches/blocks/run ota_noise CORNER``
Flicker corner (twice the white)        1.40 kHz   1.63 kHz   1.16 kHz   ``benches/blocks/run ota_noise CORNER``
Systematic input offset                 0.62 mV    0.55 mV    1.13 mV    ``benches/blocks/run ota_dc CORNER``
Supply current, pin included            113.2 nA   112.9 nA   113.9 nA   ``benches/blocks/run ota_dc CORNER``
ib pin voltage                          243 mV     297 mV     178 mV     ``benches/blocks/run ota_dc CORNER``
Tail bottom VDS, inputs at 0.55 V       128 mV     112 mV     151 mV     ``benches/blocks/run ota_dc CORNER``
Mirror bottom VDS, inputs at 0.55 V     123 mV     111 mV     134 mV     ``benches/blocks/run ota_dc CORNER``
Pair VDS, inputs at 0.65 V              399 mV     277 mV     525 mV     ``benches/blocks/run ota_dc CORNER``
G change, inputs at 0.55 V              -1.0%      -1.3%      -0.8%      ``benches/blocks/run ota_dc CORNER``
G change, inputs at 0.65 V              +1.1%      +1.4%      +0.8%      ``benches/blocks/run ota_dc CORNER``
Output cascode VDS, output at 0.2 V     80 mV      93 mV      63 mV      ``benches/blocks/run ota_dc CORNER``
Input-referred shift, output at 0.2 V   0.82 mV    0.89 mV    0.97 mV    ``benches/blocks/run ota_dc CORNER``
Input-referred shift, output at 0.65 V  -0.08 mV   -0.09 mV   -0.08 mV   ``benches/blocks/run ota_dc CORNER``
Shortfall at a 34 mV split step         0.37%      1.10%      -0.07%     ``benches/blocks/run ota_dc CORNER``
======================================  =========  =========  =========  =======================================

CORNER is tt, ss_cold or ff_hot. The noise excess is S_iout / (4kTG) of the output current with the output held. The integrator phase is the phase of G / (Yout + Yload) plus 90 degrees, where Yload is the kit rppd (0.5u/72u) in series with an 8 pF cap_cmim at the same corner. It is taken at the fixed 37.5 nA. After calibration the current at ss_cold is about 12% lower, which moves that figure towards the tt value.

Mismatch samples at tt, from ``benches/blocks/run ota_dc tt --seed N``:

====  ==========  ============
Seed  G (nS)      Offset (mV)
====  ==========  ============
1     389.8       0.58
2     390.4       5.24
3     400.4       -6.17
4     393.9       1.56
5     397.8       3.32
6     414.3       3.23
7     397.2       -1.52
8     406.4       4.74
====  ==========  ============

Over these samples G is 398.8 nS with a standard deviation of 8.3 nS (2.1%), and the input offset is 1.4 mV with a standard deviation of 3.8 mV.

Design record
-------------

The first form placed the two triode devices in series between the sources. With the output held at vcm and 25 mV peak at 1 kHz on inp, it gave HD3 of -37.9 dB to -38.1 dB with 6u/1u, 12u/1u and 20u/1u per device in an earlier sizing, and -37.9 dB with 10u/2u in the present one (G of 379 nS), against -50 dB needed. The cause is that the series pair only scales the plain pair's tanh curve, whose HD3 at this level is about -39 dB whatever the degeneration. This was found with ``benches/blocks/run PATH tt``, where PATH is a copy of ota_thd that includes a series variant of the cell. That variant is not kept in the project. The parallel form fixed it, with r tuned by simulation from 0.25 to 1.5 to the null at 0.83.

Not run
-------

The OTA benches were not run at the crossing corners (ss_hot, ff_cold, tt_cold_smallcap, tt_hot_largecap), nor with mismatch at any corner but tt. The mismatch figures rest on eight samples, so their standard deviations are known to about 25%. Nothing here comes from an extracted layout.
