# Rutlaf

Rutlaf is a self-tuning anti-alias filter for the sensor input of a low-power microcontroller on IHP SG13G2. It is a fifth-order, 0.1 dB-ripple Chebyshev low-pass with a 10 kHz cutoff, built as an OTA-C leapfrog simulation of a doubly terminated LC ladder. Ten subthreshold OTAs and five 8 pF MIM node capacitors make the core, and a unity-gain buffer drives the ADC from its last node. At start-up a replica integrator of eight cells, a StrongARM comparator and a successive-approximation loop set the one tuning current from which every transconductance is ratioed. The clock then stops and the filter runs in continuous time from a 1.2 V supply, drawing about 3 uW at the typical corner.

```
                      vcm                                   node 5
  vin --10k--> +----------------------- core ---------------------+--> buffer --> vout --> ADC, 2 pF
               |  t1  12  21  23  32  34  43  45  54  t5   (ten OTAs)          (0.8 pF, 0.93 uW)
               |  C1 to C5, 8 pF each, point-symmetric about C3
               +-------------------------^------------------------+
                                         | ten tail currents (12 : 10 : 7 units)
  iref --> bias: mirror, 6-bit DAC, bank +------> ib_rep1..8 --> replica: eight cells (ota, Ci 8 pF)
                 ^                       |                         |  joined ramp
                 | code[5:0]             +--> vcm_ref <-- vthr     v
                 |                                             comparator
  clk, en --> cal_sar (SystemVerilog) <--------- decision ---------+
                 |
                 +--> done, code[5:0]
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | in | Signal about 0.6 V from a 10 kOhm source |
| vout | out | Filtered output, buffered. It drives the ADC's sampling capacitor of 2 pF or less. The ADC may sample at up to 40 kS/s with a track window of 2 us or more, and should keep its last sample between windows |
| iref | in | 100 nA reference current into the IP (the testbenches give its source 1 pF of output and wire capacitance) |
| vstep | in | 50 mV reference step, from 1 kOhm or less |
| vthr | in | 400 mV comparison threshold, from about 10 kOhm or less |
| clk | in | 32.768 kHz clock. It must run without a stop from en rising until done rises, and may stop after that |
| en | in | High to run. Hold en low while vdd rises: en low is the logic's only reset. Raising en starts a calibration |
| done | out | High once calibration is over, 76 clock cycles after en rises |
| code[5:0] | out | The tuning code that calibration chose, held while en stays high |
| vdd, vss | supply | 1.2 V (1.08 V to 1.32 V) and ground, 0 C to 70 C |

The cutoff drifts by about 0.27% per kelvin and 2.3% per 100 mV of supply with the code held: calibrate again (en low, then high) after a change of more than 10 K or 100 mV (doc/drift.rst).

## Results

Every figure below comes from transistors: the core as drawn and extracted (wiring capacitance), every other block from its schematic with junction areas and estimated wire loads, kit cells at the logic interface, and the calibration logic co-simulated in Icarus. None comes from the model, which is not built yet. They were printed by `signoff run signoff/rutlaf.toml` inside `.ci/run` on a clean clone of commit cb8caa1, whose circuits and testbenches are those of this commit. The run at 5b4a3e8, before the testbenches shared their supply file, printed the same figures. Values are given for the corners tt, ss_cold, ff_hot, ff_cold, tt_cold_smallcap and tt_hot_largecap in that order. The last three are the project's own corners: ff at 1.32 V and 0 C, and tt at 0 C with the small MIM and at 70 C with the large MIM, the ends of the tuning range. Every whole-circuit testbench starts with the supply, the references and the input's DC level rising from 0 V in 5 us with en low, as at power-up.

| Figure | Value | Limit | Corners |
|---|---|---|---|
| -3 dB frequency after calibration (cal.f3db_hz) | 9923, 10003, 9866, 9877, 10002, 9953 Hz | 9500 to 10500 Hz | all six |
| -3 dB frequency at code 32 (cal.f3db_uncal_hz) | 10071, 10146, 10011, 12016, 12146, 8170 Hz | reported | all six |
| Calibrated code | 31, 31, 31, 20, 20, 47 | | all six |
| -3 dB frequency in mismatch, 16 samples (cal.f3db_hz) | 9614 to 10263 Hz, sigma 202 Hz | 9500 to 10500 Hz (2% as a stretch: 6 outside) | tt |
| Clock cycles from en to done (cal.cycles) | 76 at every corner and in every sample | 80 at most | all six |
| Gain of a 1 kHz tone (cal.gain_1k_db) | -6.12, -6.13, -6.11, -6.11, -6.11, -6.13 dB | -6.3 to -5.75 dB at tt, -7 to -5 dB | all six |
| Passband ripple to 8 kHz (cal.ripple_db) | 0.20, 0.14, 0.43, 0.37, 0.29, 0.11 dB | 0.5 dB at most | all six |
| Attenuation at 30 kHz (cal.atten_30k_db) | 60.7, 60.1, 61.2, 61.0, 60.4, 60.4 dB | 45 dB at least | all six |
| Supply power, clock stopped (cal.power_uw) | 2.97 uW at tt (2.64, 3.52, 3.06, 2.73, 3.34 uW elsewhere) | 3.6 uW at most, at tt | all six |
| Output offset at 0.6 V (cal.offset_mv), same 16 samples | 7.10 mV worst of 16 samples at tt | 10 mV at most (stretch) | tt |
| THD, 100 mV p-p at 1 kHz (thd.thd_db) | -48.9, -47.9, -50.9, -47.1, -48.2, -49.8 dB | -40 dB at most | all six |
| Output noise, 100 Hz to 20 kHz (noise.noise_uv) | 173.7 uV rms | 250 uV at most, at tt | tt |
| Phase margin of the vcm loop (vcm_loop.phase_margin_deg) | 85.4, 85.8, 85.1, 84.8, 84.8, 85.9 degrees | 60 degrees at least | all six |
| Phase margin of the replica in auto-zero (replica_loop.phase_margin_deg) | 88.3, 88.4, 88.2, 88.1, 88.1, 88.5 degrees | 60 degrees at least | all six |
| Phase margin of the buffer, worse of 0 and 2 pF (buffer_loop.phase_margin_deg) | 69.5, 70.1, 69.1, 67.8, 67.6, 71.4 degrees | 60 degrees at least | all six |
| Sampled gain at 8 kHz less the fixed-load gain (sampler.droop_db) | +0.052, +0.056, +0.064 dB (about 0.04 dB of it from reltol 1e-3, see doc/failures.rst) | 0.1 dB in magnitude | tt, ss_cold, ff_hot |

The core's own sign-off (`signoff run signoff/core.toml`: DRC, LVS, extraction and the cutoff row with the core extracted) passed in the same CI run, at 9923, 10003 and 9865 Hz at tt, ss_cold and ff_hot. The restart rows met their limits at tt in that run: 4 searches, at most 76 cycles, code step 0 and 9923.2 Hz after the last search. Block records, the crossings (doc/crossings.rst), the drift at a held code (doc/drift.rst), the mismatch split (doc/mismatch.rst) and the core's layout (doc/blocks/layout.rst) are in doc/.

What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Use

You need the tools that CI installs or checks: ngspice with d_cosim and its Icarus shim, Icarus Verilog, Magic and KLayout, Python 3 with NumPy, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Run the main job, a calibration from en followed by the response with the final code held, at the typical corner, and print its figures as a table:

    make cal

Run the tests of the project's own measurement, layout-rule and split code:

    make test

`make cal CORNER=ss_cold` runs the main job at another corner. `make blocks` runs every block testbench at one corner (tt unless CORNER is set), `make layout` draws the core, `make crossings`, `make drift` and `make mismatch-split` make the records in doc/, and `make signoff` runs the whole sign-off of the filter as CI does (`.ci/run` runs every configuration in signoff/). `make logic` runs the calibration logic's testbench with the real-number replica and comparator, `make reset` its power-up reset test, and `make flow` takes it through the stock OpenROAD flow (doc/logic.rst).

## Files

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a file: ota (and ota_bare, its drawn devices), core, bias, vcm_ref, buffer, replica and replica_cell, comparator, the analog top level rutlaf, and cal_sar, the co-simulation view of the logic |
| rtl/ | cal_sar.sv, the calibration logic, and its d_cosim wrapper |
| flow/ | run_flow.py, which runs the stock OpenROAD flow on cal_sar and reads its reports, with the flow's settings, constraints and two hooks |
| layout/ | core.tcl, the Magic script that draws the core from the kit's generators |
| benches/ | The whole-circuit testbenches (cal, thd, noise, vcm_loop, replica_loop, buffer_loop, sampler, restart, drift), supply.spice (the power-up supply and references that cal, thd, noise, sampler and restart share), block testbenches in benches/blocks with their runner, and the logic's testbench and reset test in benches/logic with their runner |
| scripts/ | measure.py (the measurements that the testbenches print), the layout helpers (extblock.py, layout_rules.py, layout_png.py), crossings.py and mismatch_split.py |
| tests/ | Tests of the measurements, the layout rule script, the mismatch split and the flow's report reading, their inputs in tests/cases (with the scripts that write them), and the planted faults in tests/faults |
| signoff/ | The locked limits, the sign-off configurations (rutlaf.toml for the filter, core.toml for the drawn core) and the list of open items |
| doc/ | Block records (doc/blocks), the core's layout, the crossings, the cutoff drift, the mismatch split, the calibration logic, the design review table and the design failures |
