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

The calibration logic also holds a background re-tune: with retune[1:0] not 00 it runs a pair of trials at the held code every 64, 2048 or 32768 clock periods and moves the code by one step when the cutoff has drifted out of a dead band. It is built in the logic (rtl/cal_sar.sv, doc/logic.rst) and in the real-number model (doc/model.rst), where it holds the cutoff within 3.15% of 10 kHz over 0 C to 70 C. It is not yet on transistors: the top level ties retune to 00, so the IP as built holds its code after done.

The datasheet, doc/datasheet.rst, is the guide for using the IP. It gives the ports, the start-up and recalibration rules, the conditions under which vout drives your ADC, every figure at every corner, and the curves.

## Results

The figures below are the worst over the corners that each row is judged at. They were printed by one CI run, `.ci/run` on a clean clone of commit a6d551a, whose circuits, model and logic are those of this commit. The run at 5ccf652, after the model and reset testbenches and the two model benches shared some of their code, printed the same figures in 1656 s. Inside the run at a6d551a, `signoff run` of signoff/rutlaf.toml, signoff/core.toml, signoff/restart.toml and signoff/sampler.toml all ended SIGNOFF PASS, and the three planted faults of the filter and the one of the core were caught. The corners are tt, ss_cold and ff_hot and the project's own ff_cold, tt_cold_smallcap and tt_hot_largecap, defined in signoff/rutlaf.toml. The 16 mismatch samples are a new draw since the CI run at bb28e28, because the cells added for the re-tune's pins take their own random values first (doc/failures.rst); every figure at a corner is as it was.

The source column says what was simulated. "Extracted core" is the whole circuit with the core as drawn and extracted (wiring capacitance), every other block as its schematic with junction areas and estimated wire loads, and the calibration logic co-simulated in Icarus. "Schematic" is one block's testbench on its schematic. "Model" is the real-number model (doc/model.rst), with its parameters made from block simulations in the same run. "RTL" is cal_sar in Icarus, and "routed layout" is cal_sar after the stock OpenROAD flow, timed by the flow itself (doc/logic.rst).

| Figure (row) | Worst | Limit | Source, run |
|---|---|---|---|
| -3 dB frequency after calibration (f3db) | 9866 Hz at ff_hot | 9500 to 10500 Hz | extracted core, rutlaf |
| The same in the core's own sign-off (f3db) | 9865 Hz at ff_hot | 9500 to 10500 Hz | extracted core, core |
| The same over 16 mismatch samples (f3db_mismatch) | 9549 Hz, sample 16 at tt (9549 to 10353 Hz, sigma 2.18%) | 9500 to 10500 Hz | extracted core, rutlaf |
| The same within 2% (f3db_2pct_mismatch, stretch) | missed, 7 of 16 samples outside | 9800 to 10200 Hz | extracted core, rutlaf |
| Passband ripple to 8 kHz (ripple) | 0.43 dB at ff_hot | 0.5 dB at most | extracted core, rutlaf |
| Attenuation at 30 kHz (attenuation) | 60.1 dB at ss_cold | 45 dB at least | extracted core, rutlaf |
| THD, 100 mV p-p at 1 kHz (thd) | -47.1 dB at ff_cold | -40 dB at most | extracted core, rutlaf |
| Output noise, 100 Hz to 20 kHz (noise) | 173.7 uV rms at tt | 250 uV at most, at tt | extracted core, rutlaf |
| Supply power, clock stopped (power) | 2.97 uW at tt | 3.6 uW at most, at tt | extracted core, rutlaf |
| Clock cycles from en to done (cal_cycles) | 76 | 6 to 80 | extracted core, rutlaf |
| Gain of a 1 kHz tone (gain_1k_tt, gain_1k) | -6.12 dB at tt, -6.13 dB at ss_cold | -6.3 to -5.75 dB at tt, -7 to -5 dB | extracted core, rutlaf |
| Output offset over 16 samples (offset_mismatch, stretch) | missed, 16.17 mV at sample 2 (the others 8.53 mV or less) | 10 mV at most | extracted core, rutlaf |
| Sampled gain at 8 kHz less the fixed-load gain (sampled_response) | +0.064 dB at ff_hot | 0.1 dB in magnitude | extracted core, sampler |
| Restarts (restart_searches, restart_cycles, restart_code, restart_f3db) | 4 searches, 76 cycles, code step 0, 9923 Hz | 4, 6 to 80, 1 at most, 9500 to 10500 Hz | extracted core, restart |
| Phase margin of the vcm loop (vcm_phase_margin) | 84.8 degrees at tt_cold_smallcap | 60 degrees at least | schematic, rutlaf |
| Phase margin of the replica in auto-zero (replica_phase_margin) | 88.1 degrees at tt_cold_smallcap | 60 degrees at least | schematic, rutlaf |
| Phase margin of the buffer, 0 and 2 pF (buffer_phase_margin) | 67.6 degrees at tt_cold_smallcap | 60 degrees at least | schematic, rutlaf |
| Model cutoff against the transistors at code 32 (model_agreement) | 0.99% at ff_hot | 2% at most | model and extracted core, rutlaf |
| Fall and rise of G from code 32 to codes 0 and 63 (tune_down, tune_up) | 46.5% and 45.3% at ff_hot | 40% at least | model, rutlaf |
| Logic testbench (logic_failures, logic_cases) | 0 failures in 82 cases | 0, 64 at least | RTL and model, rutlaf |
| Reset test (reset_unknowns, reset_outputs) | 0 unknown of 15 outputs | 0, 8 at least | RTL, rutlaf |
| Stock flow of the logic (flow_violations, flow_setup_slack, flow_hold_slack) | 0 violations, 9154 ns setup and 0.124 ns hold slack | 0, 0 ns at least, 0 ns at least | routed layout, rutlaf |
| Cutoff error over temperature ramps and supply steps with the re-tune on (retune_walk) | 3.15% (18.64% with retune 00) | 5% at most | model, rutlaf |
| The same within 2.5% (retune_walk_stretch, stretch) | missed, 3.15% | 2.5% at most | model, rutlaf |
| Codes at which the re-tune keeps moving the code (retune_limit_cycles) | 0 of 64 | 0 | model, rutlaf |

Block records, the crossings (doc/crossings.rst), the drift at a held code (doc/drift.rst), the mismatch split (doc/mismatch.rst), the model and its sweep (doc/model.rst), the logic (doc/logic.rst) and the core's layout (doc/blocks/layout.rst) are in doc/. What is not met or not built stands in `signoff/pending`, which CI prints: the three missed stretch rows and the parts of the plan's third revision not built yet (the re-tune on transistors, the 2.5 kHz range and the other blocks' layouts).

## CI time

The CI run above took 1695 s (28 minutes) on 8 cores: 18 s before the sign-off (tools, build, tests, layout rules) and 1677 s for the sign-off, in which three lanes ran side by side: the restart (1132 s) on one core, the core's sign-off (388 s) and then the sampler's (609 s) on three, and the filter's rows with their planted faults (1677 s) on seven. The processes used 193 CPU-minutes in all. Each bench's time, printed by CI from the runs' own logs (scripts/bench_times.py), is below. A run's minutes are its wall time, so while eleven runs shared the eight cores in the first minutes they count somewhat more than the CPU it used. doc/ci.rst gives the lanes and every attempt to shorten the run, kept or not. On 26 December the same benches took 1.6 to 1.9 times as long on this machine, and the run at f07e4b5 took 2801 s and failed on the sampler's time-outs, so every configuration now doubles its time-outs (doc/failures.rst, Time-outs on a slower machine).

| Sign-off | Bench | Runs | Core-minutes |
|---|---|---|---|
| rutlaf | cal (six corners and 16 samples at tt) | 22 | 126.4 |
| rutlaf | thd | 6 | 31.4 |
| sampler | sampler | 3 | 29.3 |
| restart | restart | 1 | 18.8 |
| core | cal | 3 | 16.9 |
| rutlaf | noise | 1 | 3.3 |
| rutlaf | model | 6 | 3.2 |
| rutlaf | model, planted fault dac_msb_units | 6 | 3.1 |
| rutlaf | model_retune (two runs at a time) | 1 | 2.8 |
| rutlaf | flow | 1 | 1.5 |
| rutlaf | replica_loop | 6 | 1.4 |
| rutlaf | vcm_loop, buffer_loop, logic_bench, logic_reset and the other two planted faults | 21 | under 0.1 together |
| all | | 77 | 238.3 |

## Use

You need the tools that CI installs or checks: ngspice with d_cosim and its Icarus shim, Icarus Verilog, Magic and KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. The datasheet's curves also need Matplotlib, which CI does not install, so CI does not draw them. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Run the main job, a calibration from en followed by the response with the final code held, at the typical corner, and print its figures as a table:

    make cal

Run the tests of the project's own measurement, layout-rule, split and plotting code:

    make test

`make cal CORNER=ss_cold` runs the main job at another corner. `make blocks` runs every block testbench at one corner (tt unless CORNER is set), `make layout` draws the core, `make crossings`, `make drift` and `make mismatch-split` make the records in doc/, and `make signoff` runs the filter's, the restart's and the sampler's sign-offs side by side, as CI does (`.ci/run` also runs the core's, and every other configuration in signoff/). `make plots` then draws the datasheet's curves from build/signoff/rutlaf. `make sweep` runs the real-number model over every code at every corner (doc/model.rst). `make logic` runs the calibration logic's testbench with the real-number replica and comparator, `make reset` its power-up reset test, and `make flow` takes it through the stock OpenROAD flow (doc/logic.rst).

## Files

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a file: ota (and ota_bare, its drawn devices), core, bias, vcm_ref, buffer, replica and replica_cell, comparator, the analog top level rutlaf, and cal_sar, the co-simulation view of the logic |
| rtl/ | cal_sar.sv, the calibration logic with its background re-tune, and its d_cosim wrapper |
| flow/ | run_flow.py, which runs the stock OpenROAD flow on cal_sar and reads its reports, with the flow's settings, constraints and two hooks |
| layout/ | core.tcl, the Magic script that draws the core from the kit's generators |
| benches/ | The whole-circuit testbenches (cal, thd, noise, vcm_loop, replica_loop, buffer_loop, sampler, restart, drift), supply.spice (the power-up supply and references that cal, thd, noise, sampler and restart share), block testbenches in benches/blocks with their runner, the model testbench's decks in benches/model, and the logic's testbench and reset test in benches/logic with their runner |
| model/ | The real-number model (rutlaf_model.sv) and its testbench |
| scripts/ | measure.py (the measurements that the testbenches print), the layout helpers (extblock.py, layout_rules.py, layout_png.py), crossings.py, mismatch_split.py, model_bench.py and model_sweep.py (the model testbench and sweep), retune_bench.py (the re-tune testbench on the model), datasheet_plots.py (the datasheet's curves), configuration.py (reads a sign-off configuration with its included files) and bench_times.py (each bench's core-minutes from a finished sign-off) |
| tests/ | Tests of the measurements, the layout rule script, the mismatch split, the model and re-tune testbenches' readers, the flow's report reading, the plot script's inputs, the configuration reader and the bench times, their inputs in tests/cases (with the scripts that write them), and the planted faults in tests/faults |
| signoff/ | The locked limits, the sign-off configurations (rutlaf.toml for the filter, restart.toml for its restart rows, core.toml for the drawn core), common/filter.toml (the cells and simulator settings that rutlaf.toml and restart.toml share) and the list of open items |
| doc/ | The datasheet (datasheet.rst, with its curves in doc/datasheet), block records (doc/blocks), the core's layout, the crossings, the cutoff drift, the mismatch split, the model, the calibration logic, the CI's time (ci.rst), the design review table and the design failures |
