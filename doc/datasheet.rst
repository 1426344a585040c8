Rutlaf datasheet
================

Rutlaf is an anti-alias filter for the sensor input of a low-power microcontroller on IHP SG13G2. It is a fifth-order low-pass with 0.1 dB of Chebyshev ripple and a 10 kHz cutoff, built as an OTA-C leapfrog of a doubly terminated LC ladder, so its passband gain is one half. Ten subthreshold OTAs and five 8 pF MIM capacitors form the core, and a unity-gain buffer drives your ADC from the last node. The filter tunes itself when you enable it. A replica integrator of eight cells, a StrongARM comparator and a successive-approximation loop (cal_sar) choose a 6-bit code for the one current from which every transconductance is ratioed. Once done is high you can stop the clock, and the filter runs in continuous time from 1.2 V.

Block diagram
-------------

::

                      vcm                                   node 5
  vin --10k--> +----------------------- core ---------------------+--> buffer --> vout --> ADC, 2 pF
               |  t1  12  21  23  32  34  43  45  54  t5   (ten OTAs)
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

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - vin
     - input
     - Signal about a 0.6 V common mode, from a source of 10 kOhm.
   * - vout
     - output
     - Filtered signal about 0.6 V, buffered. It drives the sampling capacitor of your ADC under the conditions of `Driving the ADC`_, and it is held at vdd while en is low.
   * - iref
     - input
     - 100 nA into the IP. The testbenches give its source 1 pF of output and wire capacitance.
   * - vstep
     - input
     - 50 mV reference step, from 1 kOhm or less.
   * - vthr
     - input
     - 400 mV comparison threshold, from about 10 kOhm or less. The common mode vcm is 1.5 vthr.
   * - clk
     - input
     - 32.768 kHz clock. It must run without a stop from the rise of en until done rises, and it may stop after that.
   * - en
     - input
     - High to run. Low powers the IP down and clears the logic at once. It must be low while vdd rises.
   * - done
     - output
     - High once calibration is over.
   * - code[5:0]
     - output
     - The tuning code that calibration chose, held while en stays high.
   * - retune[1:0]
     - input, tied to 00 in this version
     - Background re-tune: 00 off, and 01, 10 and 11 for a re-tune pair 64, 2048 and 32768 clock periods after the end of the last one (see `Background re-tune`_). The logic reads it, but the step scale and vthr's hold that a pair needs are not on transistors yet, so the top level ties it to 00 with a tie cell and the pin cannot be driven.
   * - vdd, vss
     - supply
     - 1.2 V (1.08 V to 1.32 V) and ground. The IP is specified from 0 C to 70 C.

Operating the filter
--------------------

Start-up
~~~~~~~~

Hold en low while vdd rises, because en low is the only reset of the logic. A part powered up with en tied high never clears cal_sar, which can then start in any state. The testbenches raise vdd, the references and the DC level of vin together from 0 V in 5 us, with en low, and raise en at 20 us.

Raise en with clk already running. The logic holds the replica in reset for eight clock periods while vcm settles, then decides one bit of the code every eleven periods, from the most significant bit down. done rises 76 clock periods after en (cal_cycles in `Results`_). Keep clk running until then. After done rises you may stop clk, and the code stays as it is until en falls.

If clk stops between the rise of en and done, one integration window is stretched. The search then ends on a wrong code and done still rises on time, so nothing shows the error. Take en low and then high again, with clk running, to calibrate anew. A fall of en clears the search at once, and the next rise starts a whole search from the first bit.

Recalibration
~~~~~~~~~~~~~

Calibration removes the spread of process, supply and temperature present at start-up, and the code is then held. The cutoff moves when the temperature or the supply moves afterwards. In weak inversion each G is its held tail current over n UT, and UT grows with temperature, while the uncascoded PMOS load mirrors make G follow the supply. Calibrate again (en low, then high, with clk running until done) whenever the temperature has moved by more than 10 K or the supply by more than 100 mV since the last calibration. These bounds limit each drift to about 3%, and the two add. The specification's 9.5 kHz to 10.5 kHz is met at the temperature and supply of the last calibration, and a move inside these bounds can take the cutoff outside it. A part calibrated at 27 C and 1.2 V and then run at 37 C and 1.30 V falls below 9.5 kHz. The drift with the code held, measured with the core extracted, is recorded in doc/drift.rst together with the reason for those two bounds.

Background re-tune
~~~~~~~~~~~~~~~~~~

This mode is built in the calibration logic and in the real-number model only. On transistors the top level ties retune to 00 and the clock-loss detector's input low, so the IP as delivered holds its code after done, and the recalibration rule above applies.

With retune set to 01, 10 or 11 and clk running after done, cal_sar runs a re-tune pair 64, 2048 or 32768 periods (about 2 ms, 62.5 ms or 1 s) after the end of the search or of the last pair. A pair powers the replica, auto-zeroes it for 8 periods and runs two trials of 11 periods at the held code: the first with the replica's step scaled by 1 - 0.75% (step_low) and the second by 1 + 2.25% (step_high), while vthr is held (hold). If the first trial decides "too fast" the code falls by one, and if the second decides "too slow" it rises by one. A pair lasts 30 periods, the code changes only at its end and saturates at 0 and 63, and done stays high throughout. A new rate is taken after two equal samples of retune, and the interval is counted from the end of the last pair against the rate in force, so a change of rate applies at once. retune 00 inside a pair ends it with the code unchanged, and en low clears everything at once. A clock-loss flag ends a pair with the code unchanged and the replica powered down, and during the start-up search it clears the search, which starts again when the clock returns. The clock must keep running while retune is not 00. Each step of the code moves every G by about 1.5% at once.

The model holds the cutoff as follows, with the re-tune on and with retune 00 (the code held from start-up). Each scenario starts with a calibration, and the error is the largest \|f3db / 10 kHz - 1\| over the counted part of the run (doc/model.rst, Re-tune testbench). The figures are the model's, from the model_retune bench of the rutlaf run in the CI run at commit a6d551a (walk_ramp_slow_pct, walk_ramp_fast_pct, walk_supply_pct and their _off_pct figures in its log). The ramps start from a calibration at 0 C (code 26, 9921 Hz) and the supply steps from one at 27 C (code 31, 9875 Hz).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Scenario
     - retune
     - Re-tune on
     - retune 00
     - Source, run
   * - 0 C to 70 C and back at 1 K/s, from the end of the first pair
     - 11
     - 3.15%
     - 18.64%
     - model, rutlaf
   * - 0 C to 70 C and back at 10 K/s, from the end of the first pair
     - 10
     - 2.99%
     - 18.64%
     - model, rutlaf
   * - Supply steps to 1.08 V and 1.32 V at 27 C, from the fourth pair after each step
     - 10
     - 2.74%
     - 3.83%
     - model, rutlaf

retune 01 was run on the model only in the limit-cycle search, at fixed temperature and supply, where no code of the 64 moved in the last 8 of 16 pairs. The walk misses the project's own 2.5% stretch row (signoff/pending). The model leaves out the disturbances of a pair on transistors (vthr's hold, the tail line, the step scale's switches), and its power with the re-tune on is not measured.

Driving the ADC
~~~~~~~~~~~~~~~

vout is the output of a unity-gain buffer, so the ADC's sampling capacitor never loads the filter itself. The buffer settles the charge that each sample takes within the track window. Keep to these conditions:

==============================================  =====================
Condition                                       Value
==============================================  =====================
Sampling capacitor                              2 pF at most
Sampling rate                                   40 kS/s at most
Track window                                    2 us at least
Capacitor between windows                       keeps its last sample
==============================================  =====================

The sampled_response row in `Results`_ compares the gain at 8 kHz over that at 1 kHz, with a 2 pF capacitor switched onto vout for 2 us at 40 kS/s, against the same with a fixed 2 pF. The capacitor in that testbench keeps its last sample between windows. An ADC that empties its capacitor before each window has not been simulated. The buffer's phase margin is judged with 0 and 2 pF on vout, so vout may also be left unloaded.

Power-down
~~~~~~~~~~

With en low every block is off. The five filter nodes and vout are held at vdd through long PMOS switches, so that every node has a defined level, and the logic holds the replica in reset. No row judges the supply current with en low. The output buffer's leakage in that state is given in doc/blocks/buffer.rst.

Results
-------

Every figure below was printed by one CI run, ``.ci/run`` on a clean clone of commit a6d551a, whose circuits, model and logic are those that this datasheet describes. The run at 5ccf652, after some testbench code was shared, printed the same figures. Four sign-off runs inside the run at a6d551a made the figures:

==========  ==========================================  ===========================================
Run         Command                                     Verdict
==========  ==========================================  ===========================================
rutlaf      ``signoff run signoff/rutlaf.toml``         SIGNOFF PASS (every row, and three faults)
core        ``signoff run signoff/core.toml``           SIGNOFF PASS (DRC, LVS, extraction and f3db)
restart     ``signoff run signoff/restart.toml``        SIGNOFF PASS (the four restart rows)
sampler     ``signoff run signoff/sampler.toml``        SIGNOFF PASS (sampled_response)
==========  ==========================================  ===========================================

Read against the tables of the CI run at bb28e28, before the re-tune's pins, every figure at a corner is the same as it is rounded below but for the power at ff_hot (3.54 uW against 3.52 uW, where no row judges it), the cutoff at tt_cold_smallcap (10001 Hz against 10002 Hz), sampled_response at tt (+0.055 dB against +0.052 dB) and restart_f3db (9922.9 Hz against 9923.1 Hz). The mismatch samples are a new draw: the cells added at the top level for the re-tune's pins take their own random values before the analog blocks do, so every sample's devices drew new values at the same seeds (doc/failures.rst). The figures over 16 samples below are those of the new draw.

The source of each figure is one of these:

- **Extracted core.** The whole circuit, with the core as drawn and extracted (wiring capacitance), every other block as its schematic with junction areas and estimated wire loads, the kit's cells at the logic interface, and cal_sar co-simulated in Icarus. The cal, thd, noise, sampler and restart testbenches hold it.
- **Schematic.** One block's testbench on its schematic, with junction areas and estimated wire loads and no layout. The three loop testbenches are of this kind.
- **Model.** The real-number SystemVerilog model (doc/model.rst), with its parameters from block simulations that the model testbench makes at the same corner in the same run.
- **RTL.** cal_sar simulated in Icarus, alone or with the model's replica and comparator.
- **Routed layout.** cal_sar after the stock OpenROAD flow with sg13g2_stdcell, timed by the flow.

signoff's own summary (spec/table.md and spec/values.csv of the rutlaf run) labels every row "on the schematic", although each deck of the cal, thd, noise, sampler and restart testbenches in that run holds the core extracted by Magic. The source column below follows the decks.

The corners are those of the specification (tt, ss_cold, ff_hot) and three of the project's own, defined in signoff/rutlaf.toml: ff at 1.32 V and 0 C (ff_cold), and tt at 0 C with the small MIM (tt_cold_smallcap) and at 70 C with the large MIM (tt_hot_largecap), the ends of the tuning range. A row with fewer corners is judged there alone, and a figure in italics was printed by the testbench at a corner where no row judges it. Mismatch rows use 16 samples with fixed seeds at tt. Rows marked stretch are printed and gate nothing.

Cutoff and calibration
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 9 9 10

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - tt_cold_smallcap
     - tt_hot_largecap
     - Source, run
   * - f3db, -3 dB frequency after calibration (cal.f3db_hz, Hz)
     - 9500 to 10500
     - 9923
     - 10003
     - 9866
     - 9877
     - 10001
     - 9953
     - extracted core, rutlaf
   * - f3db of the core's own sign-off (cal.f3db_hz, Hz)
     - 9500 to 10500
     - 9923
     - 10003
     - 9865
     -
     -
     -
     - extracted core, core
   * - f3db_mismatch, every one of 16 samples (Hz)
     - 9500 to 10500
     - 9549 to 10353, sigma 218 (2.18% of the mean 9991)
     -
     -
     -
     -
     -
     - extracted core, rutlaf
   * - f3db_2pct, stretch (Hz)
     - 9800 to 10200
     - met at every corner by the f3db figures
     -
     -
     -
     -
     -
     - extracted core, rutlaf
   * - f3db_2pct_mismatch, stretch, 16 samples (Hz)
     - 9800 to 10200
     - **missed**, 7 of 16 samples outside
     -
     -
     -
     -
     -
     - extracted core, rutlaf
   * - f3db_uncal, stretch, at code 32 before calibration (cal.f3db_uncal_hz, Hz)
     - reported
     - 10072
     - 10146
     - 10011
     - 12016
     - 12146
     - 8170
     - extracted core, rutlaf
   * - Calibrated code, printed by the cal testbench
     -
     - *31*
     - *31*
     - *31*
     - *20*
     - *20*
     - *47*
     - extracted core, rutlaf
   * - cal_cycles, clock periods from en to done (cal.cycles)
     - 6 to 80
     - 76
     - 76
     - 76
     - 76
     - 76
     - 76
     - extracted core, rutlaf
   * - restart_searches, searches ended in the restart run
     - 4
     - 4
     -
     -
     -
     -
     -
     - extracted core, restart
   * - restart_cycles, worst periods from the last en rise to done
     - 6 to 80
     - 76
     -
     -
     -
     -
     -
     - extracted core, restart
   * - restart_code, largest code step from the first search (codes)
     - 1 at most
     - 0
     -
     -
     -
     -
     -
     - extracted core, restart
   * - restart_f3db, -3 dB frequency after the last search (Hz)
     - 9500 to 10500
     - 9923
     -
     -
     -
     -
     -
     - extracted core, restart

The restart run raises en five times. The first search ends and the clock stops, en is low for 100 us, and the second search ends. The third is cut by a clock stop inside its first integration window and is followed by en low and high, and the fifth is cut by 15 us of en low inside its first trial. Over the 16 mismatch samples calibration chose codes 28 to 36 and took 76 periods in every sample. The 2% stretch row misses, and f3db_mismatch's worst sample (9549 Hz) is 2.3 sigma from its lower limit. The spread that calibration cannot see is led by the core's own OTAs (doc/mismatch.rst), and the nominal part calibrates one step below code 32.

Response
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 9 9 10

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - tt_cold_smallcap
     - tt_hot_largecap
     - Source, run
   * - ripple, passband ripple from DC to 8 kHz (cal.ripple_db, dB)
     - 0.5 at most
     - 0.20
     - 0.14
     - 0.43
     - 0.37
     - 0.29
     - 0.11
     - extracted core, rutlaf
   * - attenuation at 30 kHz below the DC gain (cal.atten_30k_db, dB)
     - 45 at least
     - 60.7
     - 60.1
     - 61.2
     - 61.0
     - 60.4
     - 60.4
     - extracted core, rutlaf
   * - gain_1k_tt and gain_1k, gain of a 1 kHz tone (cal.gain_1k_db, dB)
     - -6.3 to -5.75 at tt, -7 to -5 at every corner
     - -6.12
     - -6.13
     - -6.11
     - -6.11
     - -6.11
     - -6.13
     - extracted core, rutlaf
   * - thd, THD of a 100 mV peak-to-peak tone at 1 kHz (thd.thd_db, dB)
     - -40 at most
     - -48.9
     - -47.9
     - -50.9
     - -47.1
     - -48.3
     - -49.8
     - extracted core, rutlaf
   * - sampled_response, sampled gain at 8 kHz over 1 kHz less the fixed-load gain (sampler.droop_db, dB)
     - -0.1 to 0.1
     - +0.055
     - +0.056
     - +0.064
     -
     -
     -
     - extracted core, sampler

The gain rows are judged at the corners only. Over the 16 mismatch samples the gain of a 1 kHz tone spreads from -7.01 dB to -5.19 dB (sigma 0.46 dB), because it is set by ratios of different OTAs, which calibration does not touch (doc/mismatch.rst). One sample thus lies 0.01 dB outside the -7 dB to -5 dB that the gain_1k row asks at the corners, where alone it is judged. The sampler's tone runs solve their operating point at a reltol of 1e-3, which adds about 0.04 dB to each sampled_response figure (doc/failures.rst).

Noise, power and offset
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 9 9 10

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - tt_cold_smallcap
     - tt_hot_largecap
     - Source, run
   * - noise, integrated output noise from 100 Hz to 20 kHz, from .noise (noise.noise_uv, uV rms)
     - 250 at most, at tt
     - 173.7
     -
     -
     -
     -
     -
     - extracted core, rutlaf
   * - power, supply power after calibration with the clock stopped (cal.power_uw, uW)
     - 3.6 at most, at tt
     - 2.97
     - *2.64*
     - *3.54*
     - *3.06*
     - *2.73*
     - *3.34*
     - extracted core, rutlaf
   * - offset_mismatch, stretch, untrimmed output offset at 0.6 V, every one of 16 samples (cal.offset_mv, mV)
     - 10 at most
     - **missed**, 16.17 at sample 2; the other 15 samples 8.53 or less
     -
     -
     -
     -
     -
     - extracted core, rutlaf
   * - Output offset at 0.6 V of the nominal part, printed by the cal testbench (mV)
     -
     - *3.25*
     - *2.00*
     - *8.14*
     - *3.99*
     - *2.81*
     - *4.33*
     - extracted core, rutlaf

The noise is that of the filter with the clock stopped, which is how it runs once calibrated. The power is measured from 100 us after done to the end of the run, with a 1 kHz tone at the input. It rises with the code and at the fast, hot corner, where no row judges it. The offset_mismatch stretch row misses at tt, on one sample of 16 (mean 5.3 mV, sigma 3.9 mV). Note that the nominal part at ff_hot already has 8.14 mV of offset, and that no mismatch sample was run away from tt.

Stability
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 9 9 10

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - tt_cold_smallcap
     - tt_hot_largecap
     - Source, run
   * - vcm_phase_margin, vcm_ref's loop (vcm_loop.phase_margin_deg, degrees)
     - 60 at least
     - 85.4
     - 85.8
     - 85.1
     - 84.8
     - 84.8
     - 85.9
     - schematic, rutlaf
   * - replica_phase_margin, the replica in auto-zero (replica_loop.phase_margin_deg, degrees)
     - 60 at least
     - 88.3
     - 88.4
     - 88.2
     - 88.1
     - 88.1
     - 88.5
     - schematic, rutlaf
   * - buffer_phase_margin, the worse of 0 and 2 pF on vout (buffer_loop.phase_margin_deg, degrees)
     - 60 at least
     - 69.5
     - 70.1
     - 69.1
     - 67.8
     - 67.6
     - 71.4
     - schematic, rutlaf

Model, logic and flow
~~~~~~~~~~~~~~~~~~~~~

The model rows compare the real-number model (doc/model.rst) with the whole filter's transistors at code 32, both at the same corner and from the same run of the model testbench. The transistor side holds the core extracted. The logic rows come from Icarus, with the real-number replica and comparator around cal_sar for the testbench (doc/logic.rst). The flow rows come from the stock OpenROAD flow on cal_sar, timed by the flow at its own slow and fast corners with a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 9 9 10

   * - Row (figure)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - tt_cold_smallcap
     - tt_hot_largecap
     - Source, run
   * - model_agreement, model cutoff against the transistors at code 32 (model.agreement_pct, %)
     - 2 at most
     - 0.50
     - 0.18
     - 0.99
     - 0.76
     - 0.71
     - 0.44
     - model and extracted core, rutlaf
   * - tune_down, fall of G from code 32 to code 0 (model.tune_down_pct, %)
     - 40 at least
     - 47.6
     - 47.5
     - 46.5
     - 47.7
     - 47.7
     - 47.4
     - model, rutlaf
   * - tune_up, rise of G from code 32 to code 63 (model.tune_up_pct, %)
     - 40 at least
     - 45.9
     - 45.6
     - 45.3
     - 46.1
     - 45.9
     - 45.7
     - model, rutlaf
   * - Code that the model's own calibration picks
     -
     - *31*
     - *30*
     - *32*
     - *20*
     - *20*
     - *47*
     - model, rutlaf

The tuning figures are the model's G of the t1 OTA at the tail currents that the bias block's transistors give at codes 0, 32 and 63, so they follow the DAC as drawn. The model's calibrated code is printed and judged by no row. It lies within one step of the transistors' code at every corner.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - Row (figure)
     - Limit
     - Value
     - Source, run
   * - logic_failures, failed cases of the self-checking logic testbench (logic_bench.failures)
     - 0
     - 0
     - RTL and model, rutlaf
   * - logic_cases, cases run by that testbench (logic_bench.cases)
     - 64 at least
     - 82
     - RTL and model, rutlaf
   * - reset_unknowns, outputs unknown after reset in Icarus (logic_reset.unknown_outputs)
     - 0
     - 0
     - RTL, rutlaf
   * - reset_outputs, outputs that the reset test examined (logic_reset.outputs_checked)
     - 8 at least
     - 15
     - RTL, rutlaf
   * - flow_violations, routing and electrical rule violations of cal_sar in the stock flow (flow.violations)
     - 0
     - 0
     - routed layout, rutlaf
   * - flow_setup_slack, worst setup slack at the slow and fast corners with a 5% derate (flow.setup_slack_ns, ns)
     - 0 at least
     - 9154.23
     - routed layout, rutlaf
   * - flow_hold_slack, worst hold slack at the slow and fast corners with a 5% derate (flow.hold_slack_ns, ns)
     - 0 at least
     - 0.124
     - routed layout, rutlaf

signoff judges the logic and flow rows once and reports them at tt, because no analog corner bears on them.

The re-tune rows are the project's own and judge the model alone (doc/model.rst, Re-tune testbench). Its parameters come from OTA and bias runs at 0 C, 27 C and 70 C and at 1.08 V, 1.2 V and 1.32 V that the bench makes itself at the typical process, with the core extracted for the node capacitors.

.. list-table::
   :header-rows: 1
   :widths: 50 20 15 15

   * - Row (figure)
     - Limit
     - Value
     - Source, run
   * - retune_walk, largest cutoff error from 10 kHz over the temperature ramps and supply steps with the re-tune on (model_retune.walk_pct, %)
     - 5 at most
     - 3.15
     - model, rutlaf
   * - retune_walk_stretch, the same walk (model_retune.walk_pct, %)
     - 2.5 at most, stretch
     - **missed**, 3.15
     - model, rutlaf
   * - retune_limit_cycles, codes of 64 at which any of the last 8 of 16 pairs at retune 01 moved the code (model_retune.limit_cycles)
     - 0
     - 0
     - model, rutlaf

Curves
------

Calibrated response
~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/response.png
   :width: 100%

   Gain from vin to vout with 2 pF on vout after calibration, the final code held, at the six corners. The dotted lines mark 30 kHz on the left and 8 kHz on the right, where the grey band is the cutoff's window from 9.5 kHz to 10.5 kHz. Extracted core, from the cal testbench's AC run (spec/cal/CORNER/cal_ac.txt) of the rutlaf run at bb28e28.

Output noise density
~~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/noise.png
   :width: 70%

   Output noise density at vout at tt after calibration, from .noise with the code held. The grey band is the integration band from 100 Hz to 20 kHz. Extracted core, from the noise testbench (spec/noise/tt/noise.txt) of the rutlaf run at bb28e28.

Cutoff against code
~~~~~~~~~~~~~~~~~~~

.. figure:: datasheet/cutoff_code.png
   :width: 70%

   -3 dB frequency of the real-number model at every code and corner, with the model's parameters made at each corner by the model testbench. The grey band is the cutoff's window from 9.5 kHz to 10.5 kHz. Model, from ``make sweep`` at commit 00d4837 (build/sweep/sweep.csv).

Core layout
~~~~~~~~~~~

.. figure:: blocks/layout.png
   :width: 60%

   The core as drawn by ``make layout`` and pictured by ``make picture``. The GDS that ``make layout`` writes at this commit is the one that the runs above extracted, and the picture drawn from it is unchanged. The floorplan is described in doc/blocks/layout.rst.

Drawing the curves
~~~~~~~~~~~~~~~~~~

``scripts/datasheet_plots.py`` draws the response and the noise from the output folder of a sign-off run of signoff/rutlaf.toml, and ``make plots`` runs it on build/signoff/rutlaf, which ``make signoff`` fills::

    make signoff
    make plots

The PNG files in doc/datasheet were drawn by the same script from the output folder of the rutlaf run above. ``make plots SIGNOFF_FOLDER=FOLDER`` draws from another run. The script needs Matplotlib, which CI does not install, so CI draws no curve. It stops with an error, and draws nothing, when a corner's response, the noise record or the sweep named below is missing or cannot be read.

``make plots SWEEP=build/sweep/sweep.csv`` also draws the cutoff against code from the model's sweep (columns corner, code and f3db_hz), which ``make sweep`` writes, into doc/datasheet/cutoff_code.png.

What was not run
----------------

- The model's replica and comparator offsets are set to zero in the model testbench, and the model was not run with mismatch.
- The mismatch rows ran at tt only, and the drift was measured at tt only, with a constant iref.
- Only the core is drawn. The bias block, vcm_ref, the replica, the comparator and the buffer are simulated as schematics, and the three loop testbenches hold no layout.
- No ADC that empties its capacitor before each window, and no supply current with en low, was simulated in the sign-off.
- No re-tune pair has run on transistors: retune is tied to 00 and the clock-loss input low at the top level, and the step scale, vthr's hold, the replica groups' steering and the clock-loss detector are not built. The re-tune's figures are the model's and the logic testbench's, at tt only, and the power with the re-tune on is not measured.
- The 2.5 kHz range is not built.
