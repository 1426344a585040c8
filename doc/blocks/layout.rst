Core layout
===========

The core is drawn by ``layout/core.tcl``, a Magic script that places the kit's device generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd`` and ``cap_cmim``) and routes them. It draws the OTA once as the cell ``ota`` and places it ten times in the top cell ``core``, together with the five node capacitors, their series resistors and the five hold switches of ``circuits/core.spice``.

.. image:: layout.png
   :width: 600

Floorplan
---------

The core is 260.6 um wide and 438.4 um tall (114,300 um2). Five OTAs form the upper row and five the lower row. Between them lies the capacitor array: C1 and C2 above, C3 on the centre and C4 and C5 below. Each capacitor is one 73.03 um square ``cap_cmim`` of 5333 um2 (8 pF), with its ``rppd`` of 0.5 um by 72 um beside it. The row through the centre is free on both sides of C3, so that the replica's cells can later be placed there in pairs about the same centre.

Every pair below is point-symmetric about the centre of C3. The lower member is the upper one turned by 180 degrees about that point, so a linear gradient of any parameter moves both members alike and only shifts the cutoff, which calibration removes.

=============  =============  ==========================================
Upper          Lower          Note
=============  =============  ==========================================
XT1            XT5            terminations
X12            X54
X21            X45
X23            X43
X32            X34            centre couplings
C1, R1, XH1    C5, R5, XH5
C2, R2, XH2    C4, R4, XH4
C3             none           on the centre; R3 and XH3 lie above it
=============  =============  ==========================================

OTA cell
--------

The OTA cell is 46.1 um by 84.4 um. Its devices stand in rows, each mirror-symmetric about the cell's vertical axis, from the bottom up:

==================================  ==============================================
Row                                 Devices
==================================  ==============================================
Output mirror bottoms               two dummies below, then MND and MNO (0.3/10, two in series)
Tail and reference bottoms          dummy, MR1, MTA, MTB, MR2, dummy (1/10, four in series)
Cascode tops                        dummy, MNDC, MTCA, MRC1, MRC2, MTCB, MNOC, dummy
Input pair and degeneration         dummy, MIA, MDA, MDB, MIB, dummy
Loads in their n-well               dummy, MPO, MPA, MPB, MPM, dummy
==================================  ==============================================

A dummy has its gate, drain and source on ``vss`` (``vdd`` in the n-well), so LVS drops it. A substrate tie surrounds the cell, and a rung of it runs between every two rows, so no N+ active lies more than 6.6 um from a tie. The loads sit in one n-well with an n-tap strip to ``vdd``.

Every drain, source and gate is brought up on Metal2 to its net's track on Metal3 in the channel above its row. Nets that cross rows join on a Metal4 spine, placed as near the middle of the net's pins as a free place allows, which keeps the tracks and the inner nodes short. The six ports (``inp``, ``inm``, ``out``, ``ib``, ``vdd``, ``vss``) run down on their spines to the cell's lower edge. In the top cell the same scheme is used one level up: Metal4 stubs, Metal5 tracks in the channel between the capacitors and each OTA row, and Metal4 spines at the right that join the two channels. Each resistor's plate end reaches its capacitor's top plate on TopMetal1, and the bottom plates are joined on Metal5 and tied to the ``vss`` spine.

The device sizes are taken from the table ``size`` at the top of the script, so a change of W or L in the OTA's netlist needs one line there. Rows, channels and spines are placed from the generated cells' extents and label positions, so they follow a resize.

Ports
-----

Every port of ``core`` is labelled on Metal4 at the upper end of its spine, at the right edge of the core: ``vin``, ``v5``, ``vcm``, the ten ``ib`` pins, ``en``, ``vdd`` and ``vss``.

Netlists
--------

The OTA's transistors are in ``circuits/ota_bare.spice``, a subcircuit that also brings out its inner nodes ``da``, ``db``, ``nd``, ``sa`` and ``sb``. The core places ``ota_bare`` ten times and carries no estimated wire load, so its schematic matches the layout. ``circuits/ota.spice`` keeps the name ``ota`` for the replica and the OTA testbenches, and adds the estimated loads of one OTA (3 fF on each inner node and on ``ib``) to one ``ota_bare``.

Building and checking
---------------------

You draw the core with ``make layout``, which runs the script in Magic and writes ``build/layout/core.gds``. Magic writes no EXTBlock over a ``rppd``, so ``scripts/extblock.py`` then covers each resistor's implant with it, as the kit's own cell does. The GDS is never committed.

All checks are run from the project root. The results below come from the extracted layout.

==================================  ======================================  ===========================================================
Check                               Result                                  Command
==================================  ======================================  ===========================================================
DRC, kit's KLayout deck             no violation                            ``signoff run signoff/core.toml --only drc,lvs,pex``
LVS, Magic and netgen               355 devices and 16 ports match          same
Extraction, capacitance only        2765 fF of wiring                       same
Latch-up tie distance (LU.b)        6.57 um at most (20 um allowed)         ``make rules``
Wide-metal spacings                 no space under 0.66 um beside a wide    ``make rules``
                                    line on Metal1 to Metal5
==================================  ======================================  ===========================================================

``make rules`` runs ``scripts/layout_rules.py`` on the core. It takes its layer numbers from the kit's layer properties and measures LU.b (the greatest distance from N+ active outside an n-well to a contacted substrate tie) and the wide-metal spacings of the specification: 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um, both over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um. It exits with 1 on a violation and with 2 when a file or a layer is missing. The core has no TopMetal2, which ``make rules`` declares with ``--unused TopMetal2``. ``make test`` runs its tests on small layouts built from ``tests/cases/layout_*.json``.

The calibrated cutoff is the row f3db of ``signoff/core.toml``, measured by the cal testbench on the whole circuit with the core extracted and every other block as a schematic. You run one corner with ``signoff sim signoff/core.toml cal --corner CORNER --samples 0``, and the schematic of the core for comparison with ``--schematic`` added. The three extracted rows below are the core's sign-off in the CI run at commit a6d551a (``signoff run signoff/core.toml``). The schematic row is ``signoff sim signoff/core.toml cal --corner tt --samples 0 --schematic -j 1`` on the same circuits, run on its own.

==========  ================  ===========  =========  ==================  =========
Corner      Core              f3db (Hz)    Ripple     Attenuation at      f3db at
                                           (dB)       30 kHz (dB)         code 32 (Hz)
==========  ================  ===========  =========  ==================  =========
tt          extracted         9923         0.20       60.7                10071
ss_cold     extracted         10003        0.14       60.1                10146
ff_hot      extracted         9866         0.43       61.2                10011
tt          schematic         10048        0.11       59.8                10197
==========  ================  ===========  =========  ==================  =========

The row requires 9500 Hz to 10500 Hz. The extracted wiring adds 91 fF to 188 fF to the nodes ``v1`` to ``v5`` (``v3`` is the largest, because it runs down the spine from the upper channel to the lower one), 30 fF to each OTA's ``nd`` and 7 fF to 10 fF to its other inner nodes. The replica keeps the estimated loads, so the calibrated cutoff of the extracted core is 1.2% lower at tt than that of its schematic.

``make picture`` draws ``doc/blocks/layout.png`` from the GDS with ``scripts/layout_png.py``.

Planted fault
-------------

``tests/faults/degeneration_gate.patch`` moves the gate of MDB from ``inm`` to ``inp`` in the script's table of OTA devices. ``signoff run signoff/core.toml --only faults`` applies it to a copy, rebuilds the layout with ``make layout`` and finds that LVS fails, as the ``[[fault]]`` entry of ``signoff/core.toml`` requires.

Not done
--------

The density rules and antenna rules were not run, no LEF view was written and the replica's row is empty.
