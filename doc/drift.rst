Cutoff drift after calibration
==============================

Calibration sets the tuning code once, at the temperature and supply of the start-up. The code is then held while the filter runs, and every G follows the bias current, which is ratioed from iref, and the MOS devices' own change with temperature and supply. This page records how far the cutoff moves from its calibrated value, so that you know when to calibrate again.

How it was run
--------------

Run from the project root::

    make drift

which extracts the core (``signoff extract signoff/core.toml core``) and runs ``benches/blocks/run benches/drift.sp tt --extracted``. The testbench calibrates the whole circuit at tt (1.2 V, 27 C) with cal_sar co-simulated in Icarus, reads the final code, holds it with sources on the code lines, and runs the AC response five times: at 27 C and 1.2 V, at 0 C and at 70 C with 1.2 V, and at 1.08 V and 1.32 V at 27 C. iref is a constant 100 nA from the bench in every run, vin comes through 10 kOhm and vout carries 2 pF. The core is the extracted layout (build/extracted/core.spice); every other block is its schematic with junction areas and estimated wire loads. Only the temperature and the supply change between the five AC runs: the process stays at tt and the passives at typical.

Results
-------

The figures below were printed by ``make drift`` at commit 7a30ecb, whose testbench starts as the other whole-circuit testbenches do (the shared supply file, a rising input, 90 host clock periods and ngspice's usual trtol). They come from the whole circuit with the core extracted. The run at the earlier start, with its own supply sources, printed 9923.8, 10769.5, 8858.7, 10211.9 and 9662.1 Hz, within 0.1 Hz of these.

Calibrated code 31 (drift_code).

============================  ==========  ==========================
Condition, code 31 held       f3db (Hz)   Change from 27 C, 1.2 V
============================  ==========  ==========================
27 C, 1.2 V (nominal)         9923.8      0
0 C, 1.2 V (cold)             10769.5     +8.5%
70 C, 1.2 V (hot)             8858.7      -10.7%
27 C, 1.08 V (low supply)     10212.0     +2.9%
27 C, 1.32 V (high supply)    9662.2      -2.6%
============================  ==========  ==========================

The cutoff falls with temperature by 0.31% per kelvin below 27 C and 0.25% per kelvin above it, about 0.27% per kelvin over 0 C to 70 C. In weak inversion G is the tail current over n Ut, and Ut grows with absolute temperature while the held current does not. It falls with supply by about 2.3% per 100 mV, because the uncascoded PMOS load mirrors see vdd less 0.6 V across them.

Recalibration rule
------------------

Calibrate again (en low, then high, with clk running until done) whenever the temperature has moved by more than 10 K, or the supply by more than 100 mV, since the last calibration. Either change alone moves the cutoff by about 3%, and the two add. These bounds therefore do not keep the cutoff within the specification's 9.5 kHz to 10.5 kHz. A part calibrated at 27 C and 1.2 V and then run at 37 C and 1.30 V falls below 9.5 kHz, as does one calibrated at ss_cold and then run at 10 C and 1.18 V. A change of 15 K to 18 K alone takes the nominal part outside it.

The background re-tune (retune set to 01, 10 or 11) is meant to replace this rule. It is built in the logic and in the real-number model, where it held the cutoff within 3.15% of 10 kHz over a ramp of 0 C to 70 C and back against 18.64% with the code held (doc/model.rst, Re-tune results). It is not yet on transistors: the top level ties retune to 00, so the rule above stands for the circuit as built.

Not run
-------

The drift was run at tt only, with no mismatch sample, and with a constant iref. A real iref that follows temperature changes the figures by its own coefficient. The drift bench did not change the temperature and the supply together. The two combined cases in the recalibration rule come from a whole-circuit run (core extracted, cal_sar in the loop, code held after calibration) that is not one of the project's benches; it was not repeated here and gives no figure. The replica, bias block, vcm_ref, comparator and buffer are not drawn, so only the core is extracted.
