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
| iref | in | 100 nA reference current into the IP |
| vstep | in | 50 mV reference step, from 1 kOhm or less |
| vthr | in | 400 mV comparison threshold, from about 10 kOhm or less |
| clk | in | 32.768 kHz clock. It must run without a stop from en rising until done rises, and may stop after that |
| en | in | High to run. Hold en low while vdd rises: en low is the logic's only reset. Raising en starts a calibration |
| done | out | High once calibration is over, 76 clock cycles after en rises |
| code[5:0] | out | The tuning code that calibration chose, held while en stays high |
| vdd, vss | supply | 1.2 V (1.08 V to 1.32 V) and ground, 0 C to 70 C |

The cutoff drifts by about 0.27% per kelvin and 2.3% per 100 mV of supply with the code held: calibrate again (en low, then high) after a change of more than 10 K or 100 mV (doc/drift.rst).

## Results

RESULTS

What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Use

You need the tools that CI installs or checks: ngspice with d_cosim and its Icarus shim, Icarus Verilog, Magic and KLayout, Python 3 with NumPy, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Run the main job, a calibration from en followed by the response with the final code held, at the typical corner, and print its figures as a table:

    make cal

Run the tests of the project's own measurement, layout-rule and split code:

    make test

`make cal CORNER=ss_cold` runs the main job at another corner. `make blocks` runs every block testbench at one corner (tt unless CORNER is set), `make layout` draws the core, `make crossings`, `make drift` and `make mismatch-split` make the records in doc/, and `make signoff` runs the whole sign-off of the filter as CI does (`.ci/run` runs every configuration in signoff/).

## Files

| Path | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a file: ota (and ota_bare, its drawn devices), core, bias, vcm_ref, buffer, replica and replica_cell, comparator, the analog top level rutlaf, and cal_sar, the co-simulation view of the logic |
| rtl/ | cal_sar.sv, the calibration logic, and its d_cosim wrapper |
| layout/ | core.tcl, the Magic script that draws the core from the kit's generators |
| benches/ | The whole-circuit testbenches (cal, thd, noise, vcm_loop, replica_loop, buffer_loop, sampler, restart, drift), and block testbenches in benches/blocks with their runner |
| scripts/ | measure.py (the measurements that the testbenches print), the layout helpers (extblock.py, layout_rules.py, layout_png.py), crossings.py and mismatch_split.py |
| tests/ | Tests of the measurements, the layout rule script and the mismatch split, their inputs in tests/cases (with the scripts that write them), and the planted faults in tests/faults |
| signoff/ | The locked limits, the sign-off configurations (rutlaf.toml for the filter, core.toml for the drawn core) and the list of open items |
| doc/ | Block records (doc/blocks), the core's layout, the crossings, the cutoff drift, the mismatch split, the design review table and the design failures |
