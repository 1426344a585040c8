# Rutlaf

Rutlaf is a self-tuning anti-alias filter for the sensor input of a low-power microcontroller on IHP SG13G2. It is a fifth-order, 0.1 dB-ripple Chebyshev low-pass with a 10 kHz cutoff, built as an OTA-C leapfrog simulation of a doubly terminated LC ladder. Ten subthreshold OTAs and five MIM node capacitors make the core. At start-up a replica integrator, a StrongARM comparator and a successive-approximation loop set the one tuning current from which every transconductance is ratioed. The clock then stops and the filter runs in continuous time from a 1.2 V supply, drawing 1.7 uW at the typical corner.

```
                      vcm                                  vout (node 5) --> ADC, 2 pF
  vin --10k--> +----------------------- core ----------------------------+
               |  t1  12  21  23  32  34  43  45  54  t5   (ten OTAs)    |
               |  C1 8 pF  C2 8 pF  C3 8 pF  C4 8 pF  C5 6 pF            |
               +-------------------------^-----------------------------+
                                         | ten tail currents (12 : 10 : 7 units)
  iref --> bias: mirror, 6-bit DAC, bank +------> ib_rep --> replica (ota, Ci 8 pF)
                 ^                       |                     |  ramp
                 | code[5:0]             +--> vcm_ref <-- vthr  v
                 |                                          comparator
  clk, en --> cal_sar (SystemVerilog) <------- decision --------+
                 |
                 +--> done, code[5:0]
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads, kit cells at the logic interface), with the calibration logic co-simulated in Icarus. None comes from an extracted layout or from the model, which do not exist yet. Values are given in the order of the corners tt, ss_cold, ff_hot, tt_cold_smallcap and tt_hot_largecap. The last two are the project's own corners at the ends of the tuning range (0 C with the small MIM, 70 C with the large MIM). Each run is started from the project root, with one `--corner` at a time and `--samples 0`.

| Figure | Value | Limit | Corners | Run |
|---|---|---|---|---|
| -3 dB frequency after calibration (cal.f3db_hz) | 10030, 10088, 9993, 10114, 10045 Hz | 9500 to 10500 Hz | all five | `signoff sim signoff/rutlaf.toml cal --corner CORNER --samples 0` |
| -3 dB frequency at code 32 (cal.f3db_uncal_hz) | 10178, 10240, 10132, 12285, 8249 Hz | reported | all five | same |
| Calibrated code | 31, 31, 31, 20, 47 | | all five | same (its run.log) |
| Clock cycles from en to done (cal.cycles) | 76 at every corner | 80 at most | all five | same |
| Gain of a 1 kHz tone (cal.gain_1k_db) | -6.10, -6.10, -6.10, -6.09, -6.11 dB | -6.3 to -5.75 dB at tt, -7 to -5 dB | all five | same |
| Passband ripple to 8 kHz (cal.ripple_db) | 0.10, 0.19, 0.26, 0.16, 0.13 dB | 0.5 dB at most | all five | same |
| Attenuation at 30 kHz (cal.atten_30k_db) | 59.8, 59.1, 60.5, 59.8, 59.5 dB | 45 dB at least | all five | same |
| Supply power, clock stopped (cal.power_uw) | 1.67 uW at tt (1.49, 2.00, 1.44, 2.03 uW elsewhere) | 3.6 uW at most, at tt | all five | same |
| Output offset at 0.6 V (cal.offset_mv) | 2.2, 0.3, 8.9, 1.6, 3.5 mV | 10 mV at most over the mismatch samples (a stretch row) | all five | same |
| THD, 100 mV p-p at 1 kHz (thd.thd_db) | -48.8, -47.3, -50.7, -48.1, -49.7 dB | -40 dB at most | all five | `signoff sim signoff/rutlaf.toml thd --corner CORNER --samples 0` |
| Output noise, 100 Hz to 20 kHz (noise.noise_uv) | 173.3 uV rms | 250 uV at most, at tt | tt | `signoff sim signoff/rutlaf.toml noise --corner tt --samples 0` |
| Phase margin of the vcm loop (vcm_loop.phase_margin_deg) | 88.5, 88.5, 89.1, 87.9, 89.3 degrees | 60 degrees at least | all five | `signoff sim signoff/rutlaf.toml vcm_loop --corner CORNER --samples 0` |

With mismatch, in 16 samples at tt (`signoff sim signoff/rutlaf.toml cal --corner tt --samples 16`), the calibrated cutoff spans 9632 Hz to 10719 Hz (sigma 324 Hz), so three samples miss the 9.5 kHz to 10.5 kHz limit and that row is not met. Calibration picks codes 29 to 34 there. The output offset spans 0.6 mV to 9.8 mV against 10 mV, and en to done takes 76 cycles in every sample.

What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Use

You need the tools that CI installs or checks: ngspice 45 with d_cosim and its Icarus shim, Icarus Verilog, Python 3 with NumPy, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Run the main job, a calibration from en followed by the response with the final code held, at the typical corner, and print its figures as a table:

    make cal

Run the tests of the project's own measurement code:

    make test

`make cal CORNER=ss_cold` runs the main job at another corner. `make blocks` runs every block testbench at one corner (tt unless CORNER is set), and `make signoff` runs the whole sign-off as CI does.

## Files

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a file: ota, core, bias, vcm_ref, replica, comparator, the analog top level rutlaf, and cal_sar, the co-simulation view of the logic |
| rtl/ | cal_sar.sv, the calibration logic, and its d_cosim wrapper |
| benches/ | The whole-circuit testbenches cal, thd, noise and vcm_loop, and block testbenches in benches/blocks |
| scripts/measure.py | The measurements that the whole-circuit testbenches print |
| tests/ | Tests of the measurements, with their inputs in tests/cases |
| signoff/ | The locked limits, the sign-off configuration and the list of open items |
| doc/ | Block records, the design review table and the design failures |
