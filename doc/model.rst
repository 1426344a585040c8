Real-number model
=================

The real-number model (model/rutlaf_model.sv) describes the filter with its own equations, so that long records such as a sweep of every tuning code at every corner run in minutes instead of days. It holds the tuning DAC, the leapfrog core, the output buffer and the calibration loop, with rtl/cal_sar.sv compiled in as it is. The parameters of the core, the DAC, the buffer and the replica's capacitors come from transistor simulations at the same corner, which the model testbench makes in one run.

Equations
---------

Every voltage of the core is taken from vcm. OTA n drives its output node with

::

    i(n) = G(n) (v(inp) - v(inm) + vos(n)) - gout(n) v(out)

where G, gout and vos follow the OTA's tail current. The five node equations are those of the core's instance table (see Core):

::

    C1 dv1/dt = i(t1) + i(12)       t1: vin, v1 -> v1      12: vcm, v2 -> v1
    C2 dv2/dt = i(21) + i(23)       21: v1, vcm -> v2      23: vcm, v3 -> v2
    C3 dv3/dt = i(32) + i(34)       32: v2, vcm -> v3      34: vcm, v4 -> v3
    C4 dv4/dt = i(43) + i(45)       43: v3, vcm -> v4      45: vcm, v5 -> v4
    C5 dv5/dt = i(54) + i(t5)       54: v4, vcm -> v5      t5: vcm, v5 -> v5
    vout = vcm + buffer_gain v5 + buffer_offset

The tail current of each OTA is the bias block's output for that OTA at the code in use, read from a table of all 64 codes. G, gout and vos are interpolated along the tail current in a table of the OTA.

The core is advanced with fourth-order Runge-Kutta at a fixed step of at most 1 us, with vin taken as a straight line between steps. That straight line sets the error. Against the exact prototype the model's cutoff reads 0.006% low at 10 kHz, and the error falls with the square of the step (0.0009% at 0.5 us). The -3 dB point is found from the model's own response. A sine at each trial frequency settles for 14 time constants of the slowest pole pair, and its gain is then taken by correlation over two whole periods, against the gain at DC from a settled 10 mV step. Sixteen halvings of the interval on a log scale, then a log-linear interpolation in the last one, give the crossing.

The calibration loop is cal_sar driving the two models below, on a 32.768 kHz clock. The replica integrates the current of one cell into one Ci, since the eight cells are alike and their top plates are joined. Its state is advanced by the exact solution at every edge of az, intg, rep_on, step_low and step_high, so the switching instants are exact, and every 50 ns while the ramp waits for the strobe after intg falls, so the comparator reads a ramp at most 50 ns old. The steps are left out during intg, when nothing reads the ramp, because they would cost most of the time of a long re-tune run. The top plate is emptied during az, set to vthr for the window after az falls, lifted by vthr when run sets and the bottom plate rises, and then driven by the OTA, as in replica_cell.

Replica and comparator
~~~~~~~~~~~~~~~~~~~~~~

The logic testbench uses these two modules around cal_sar.

.. list-table:: rutlaf_replica
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rep_on
     - input
     - Cells powered. With it low the OTA gives no current
   * - az
     - input
     - Auto-zero and reset. Empties Ci and clears the hold latch
   * - intg
     - input
     - Integration window. Sets the hold latch and applies the step
   * - gm, ci
     - input
     - One cell's G (S) and Ci (F)
   * - vstep, vthr
     - input
     - Reference step and threshold (V)
   * - offset
     - input
     - Input-referred offset left after auto-zero (V), added to v(gp) - v(gm)
   * - ramp
     - output
     - Joined top plates (V)
   * - step_gain, gout, vcm, window
     - input, with defaults
     - Step attenuation a (0.662), output conductance (0 S), level of zero output current (0.6 V), length of the reset window (4.2 us)
   * - step_low, step_high
     - input, with defaults
     - Scale the step by 1 - d1 or 1 + d2 during a re-tune trial (both low)
   * - d1, d2
     - input, with defaults
     - The two scalings of the step (0.0075 and 0.0225)

.. list-table:: rutlaf_comparator
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - strobe
     - input
     - Decides on the rising edge
   * - inp, inm
     - input
     - vthr and the ramp, in the order of the SPICE instance
   * - offset
     - input
     - The value of inp - inm at which the decision flips (V), as comparator_offset measures it
   * - decision
     - output
     - High when inp - inm exceeded offset at the last rising strobe, which makes cal_sar clear the bit under trial because G was too large. Unknown until the first strobe

Parameters
----------

The model testbench is the command bench ``model`` in signoff/rutlaf.toml (scripts/model_bench.py). At each corner it runs the block decks of benches/model through the sign-off's header and netlist, reads the node capacitors from the extracted core, writes model_parameters.txt in its run folder, runs the model in Icarus and then the whole filter's AC on transistors.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - G, gout and vos of the OTA at 14 tail currents from 8 nA to 60 nA
     - benches/model/ota.sp, ota_bare with its output held at 0.6 V
   * - Tail current of each of the 11 outputs at each of the 64 codes
     - benches/model/bias.sp, outputs loaded with stand-in diodes
   * - buffer_gain, buffer_offset and the buffer's input capacitance
     - benches/model/buffer.sp, in unity feedback with 2 pF on vout
   * - C1 to C5
     - Each node's MIM (benches/model/mim.sp, at the size read from the extracted core), the extracted wiring on the node and its plate, two OTA inputs and two OTA outputs (ota.sp), and on node 5 the buffer's input and the top level's wire load
   * - replica_ci, replica_step_gain
     - Ci, Cs and Ca at their sizes in replica_cell (mim.sp), with a = 2 Cs / (Cs + Ca + Cin + the wiring on gp)
   * - replica_offset, comparator_offset
     - Set to zero, not simulated
   * - Cutoff of the transistors at code 32
     - benches/model/filter_ac.sp, the whole circuit with the code held, as the cal testbench does after calibration

The model bench prints agreement_pct (the model's cutoff at code 32 against the transistors', in magnitude), tune_down_pct and tune_up_pct (the fall and rise of the G of OTA t1 from code 32 to code 0 and to code 63), and for reference the two cutoffs, the code that the model's own calibration picks and the model's cutoff at that code. A simulation that fails, an operating point that only the transient fallback found, or a table that is out of order stops the bench with no figure.

Run one corner from the project root with::

    signoff sim signoff/rutlaf.toml model --corner tt --samples 0 -j 1 --out build/sim/model_tt

It takes about one minute on one core, most of it for the bias block's 64 operating points and the whole filter's AC.

Results
-------

The figures below come from ``signoff sim signoff/rutlaf.toml model --corner CORNER --samples 0 -j 1 --out build/sweep/CORNER``, which ``make sweep`` ran at commit e04e875. The same command with ``--out build/sim/model_CORNER`` at commit 446b245, and ``make sweep`` at commit 00d4837, printed the same figures at all six corners, as did the sign-off in ``.ci/run`` on clean clones of commits cf805f5 and bb28e28. The model's cutoff and the transistors' are both at code 32. The transistors are the whole circuit with the core extracted (wiring capacitance) and every other block from its schematic with junction areas and estimated wire loads. The calibrated code of the transistors is the whole-circuit cal testbench's, from the README's sign-off run at commit cb8caa1, and was not run here.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, code 32
     - Transistors, code 32
     - agreement_pct (at most 2)
     - tune_down_pct (at least 40)
     - tune_up_pct (at least 40)
     - Code, model
     - Code, transistors
   * - tt
     - 10024 Hz
     - 10074 Hz
     - 0.50
     - 47.6
     - 45.9
     - 31
     - 31
   * - ss_cold
     - 10167 Hz
     - 10149 Hz
     - 0.18
     - 47.5
     - 45.6
     - 30
     - 31
   * - ff_hot
     - 9912 Hz
     - 10011 Hz
     - 0.99
     - 46.5
     - 45.3
     - 32
     - 31
   * - ff_cold
     - 11925 Hz
     - 12016 Hz
     - 0.76
     - 47.7
     - 46.1
     - 20
     - 20
   * - tt_cold_smallcap
     - 12064 Hz
     - 12150 Hz
     - 0.71
     - 47.7
     - 45.9
     - 20
     - 20
   * - tt_hot_largecap
     - 8136 Hz
     - 8172 Hz
     - 0.44
     - 47.4
     - 45.7
     - 47
     - 47

Every row is met at every corner. The model reads low at five corners and high only at ss_cold. Its node capacitance holds the MIM, the extracted wiring (108 fF to 205 fF a node) and the OTA terminals, but not the series rppd, whose zero offsets the OTA's internal poles (see Core). Neither the zero nor the poles is in the model, and the rest of the difference most likely lies there, since it is largest at ff_hot, where the MIM and the rppd are both at their low corner. The calibrated codes agree within one code, which is one step of the search, although the model leaves the replica's compression (up to 0.9% at ss_cold, see Replica integrator) and both offsets out.

Sweep of the tuning range
-------------------------

``make sweep`` runs the model bench at every corner through signoff, then the model alone over all 64 codes with that corner's parameters, three corners at a time. It writes build/sweep/sweep.csv (corner, code, f3db_hz, one row per corner and code) and build/sweep/calibrated.csv (corner, the code that the model's calibration picks, and its cutoff). It takes about nine minutes on three cores.

The figures below come from ``make sweep`` at commit e04e875 (model only, with each corner's parameters from the model bench runs above). ``make sweep`` at commit 00d4837 gave the same figures and the data of the datasheet's curve of cutoff against code. The cutoff rises with every code at every corner, by 2.7% to 2.9% a code at code 0 and 1.0% a code at code 63.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 32
     - Code 63
     - Calibrated code
     - Its cutoff
   * - tt
     - 5246 Hz
     - 10024 Hz
     - 14634 Hz
     - 31
     - 9875 Hz
   * - ss_cold
     - 5330 Hz
     - 10167 Hz
     - 14818 Hz
     - 30
     - 9866 Hz
   * - ff_hot
     - 5316 Hz
     - 9912 Hz
     - 14391 Hz
     - 32
     - 9912 Hz
   * - ff_cold
     - 6241 Hz
     - 11925 Hz
     - 17429 Hz
     - 20
     - 9792 Hz
   * - tt_cold_smallcap
     - 6309 Hz
     - 12064 Hz
     - 17616 Hz
     - 20
     - 9908 Hz
   * - tt_hot_largecap
     - 4283 Hz
     - 8136 Hz
     - 11859 Hz
     - 47
     - 9939 Hz

Every corner's cutoff range holds 10 kHz with room at both ends, the narrowest being tt_hot_largecap, whose code 63 reaches 11.9 kHz, and ff_cold and tt_cold_smallcap, whose code 0 reaches 6.2 kHz to 6.3 kHz. The first sweep, at commit 9899991, failed at ss_cold (see Design failures).

Background re-tune
------------------

With retune set to 01, 10 or 11, cal_sar runs a re-tune pair 64, 2048 or 32768 clock periods after the end of the start-up search or of the last pair. A pair is 8 periods of auto-zero and two 11-period trials at the held code. The first trial scales the replica's step by 1 - d1 (step_low) and the second by 1 + d2 (step_high). The code falls by one when both trials decide "too fast", rises by one when both decide "too slow", and saturates at 0 and 63. The model connects these ports to its replica as they are, ties clk_lost low, and leaves hold (vthr held for the pair) unconnected, since vthr is ideal in the model.

The two scalings follow the dead band d and the mean truncation of the search s = 1.5%, with d1 = d - s/2 and d2 = d + s/2. The model takes them from its parameters replica_d1 and replica_d2. The re-tune bench sets d = 1.5%, so d1 = 0.75% and d2 = 2.25%. The band then spans (1 + d2) / (1 - d1) - 1 = 3.02% of G, against a largest step of one code of 2.86% (code 0 at 0 C in the bench's own tables), so no code can step across it.

Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~

The model takes temperature (C) and supply (V) as inputs, and every G, gout and vos of the core and the replica follows them while it runs. The parameter file can hold the OTA table and the DAC table at four more conditions, under the prefixes cold\_, hot\_, low\_ and high\_, each with its own temperature and supply. The model works out every figure of every output at every code at each condition, and between the conditions it uses

::

    X(T, V) = X(Tn, Vn) (QT(T) / X(Tn, Vn)) (QV(V) / X(Tn, Vn))

where QT is the quadratic through the figure at the three temperatures (at the nominal supply Vn) and QV the quadratic through the three supplies (at the nominal temperature Tn). vos, and any figure that is zero at the nominal condition, adds the two changes instead. A temperature or supply outside the tables stops the run. Without the four conditions the model holds the nominal figures, and any other temperature or supply stops it.

The re-tune bench simulates benches/model/ota.sp and benches/model/bias.sp at 0 C, 27 C and 70 C (1.2 V) and at 1.08 V, 1.2 V and 1.32 V (27 C), at the corner's process, through the sign-off's header with its temperature and vdd moved. iref stays at 100 nA. The node capacitors, the buffer and the replica's Ci and step gain come from the model bench's runs at 27 C and 1.2 V and do not move.

The bench checks the interpolation at six conditions that it also simulates but does not give the model. It compares the model's G at every output and code with the G of that condition's own tables, and the cutoff from both sets of G at code 31.

.. list-table::
   :header-rows: 1

   * - Condition
     - Largest G error
     - Cutoff error, code 31
   * - 13.5 C, 1.2 V
     - 0.019%
     - 0.008%
   * - 48.5 C, 1.2 V
     - 0.078%
     - 0.018%
   * - 27 C, 1.14 V
     - 0.009%
     - 0.002%
   * - 27 C, 1.26 V
     - 0.007%
     - 0.001%
   * - 0 C, 1.08 V
     - 0.129%
     - 0.098%
   * - 70 C, 1.32 V
     - 0.283%
     - 0.221%

The quadratics hold within 0.08% of G on the two axes, which are all that the walks use. The product of the two is within 0.3% at the far corners of the range, where temperature and supply change together, which no walk does.

The model's own drift at the code calibrated at 27 C (code 31), from the same tables, agrees with the transistors' drift testbench (see Cutoff drift after calibration), which holds the code on the whole circuit with the core extracted.

.. list-table::
   :header-rows: 1

   * - Condition, code 31 held
     - Model
     - Transistors
   * - 0 C, 1.2 V
     - +8.67%
     - +8.5%
   * - 70 C, 1.2 V
     - -10.92%
     - -10.7%
   * - 27 C, 1.08 V
     - +2.86%
     - +2.9%
   * - 27 C, 1.32 V
     - -2.61%
     - -2.6%

Re-tune testbench
~~~~~~~~~~~~~~~~~

The re-tune testbench is the command bench ``model_retune`` in signoff/rutlaf.toml (scripts/retune_bench.py, with the modes walk, cycles, conductances and cutoff of model/rutlaf_model_tb.sv). It makes the model bench's parameters at 27 C and 1.2 V, simulates the ten other conditions above, writes retune_parameters.txt in its run folder and runs the model in Icarus, two runs at a time.

The loop needs only the replica's ramp, so the walks run cal_sar, the replica and the comparator and never advance the core. The cutoff is worked out from the core's G and gout at each sample instead. The node equations of Equations give dv/dt = A v + b vin, and the bench solves (j 2 pi f I - A) v = b for the gain at node 5. It scans up from a quarter of the first guess in steps of 5% to the first frequency 3 dB below the gain at DC, then bisects that step 60 times on a log scale. At five held codes, temperatures and supplies (code 31 at 27 C and 1.2 V, 1.08 V and 1.32 V, code 20 at 0 C and code 45 at 70 C) this cutoff agrees with the model's own response, run in the cutoff mode, within 0.007%.

.. list-table:: Scenarios
   :header-rows: 1

   * - Scenario
     - Start-up
     - Conditions after done
     - retune
     - Counted
   * - ramp_slow
     - 0 C, 1.2 V
     - 0 C to 70 C and back at 1 K/s, then four intervals at 0 C
     - 11
     - From the end of the first pair
   * - ramp_fast
     - 0 C, 1.2 V
     - 0 C to 70 C and back at 10 K/s, then four intervals at 0 C
     - 10
     - From the end of the first pair
   * - supply
     - 27 C, 1.2 V
     - Steps to 1.08 V, 1.2 V, 1.32 V and 1.2 V, 12 intervals apart, the first 4.5 intervals after done
     - 10
     - From the end of the fourth pair after each step to the next step

The temperature moves in steps of 0.01 K. The cutoff is sampled at the start of every pair, at the end of every pair with the old code and again with the new one, at the turns and ends of a ramp, every 0.5 K along a ramp, at each supply step with the old supply and the new, and eight times between steps. Between two samples the temperature moves one way and the code holds, so the largest error lies at a sample. Each scenario runs again with retune 00 and the clock stopped after done, and its walk is counted over the same times. The walk of a scenario is the largest \|f3db / 10 kHz - 1\| over its counted samples, and walk_pct is the largest of the three.

For the limit cycles each code in turn is made the answer of the search by the replica's Ci, at seven places across the code's interval of Ci (shares 0.02, 0.1, 0.3, 0.5, 0.7, 0.9 and 0.98 on a log scale, the interval of code 63 taken as wide as that of code 62). The testbench works out each code's Ci of balance from the replica's own equations (the top plate starting the trial at 2 vthr, 8 periods of step and half a period to the strobe), and the bench fails if a search does not end at its code. Each search is followed by 16 pairs at retune 01, at a fixed temperature and supply. A code counts once if any of the last 8 pairs of any of its runs moved the code. The search runs at 0 C, 27 C and 70 C (1.2 V), 1344 runs in all.

Run the bench from the project root with::

    signoff sim signoff/rutlaf.toml model_retune --corner tt --samples 0 -j 1 --out build/sim/retune_tt

It took 2 min 53 s (commit 687c9dc) and 3 min 51 s (commit f3eac0a, on a busier machine) on two cores. About half of that is the 24 ngspice runs, and the rest the model, of which the limit-cycle search takes 60 s to 80 s on each core and the slow ramp 15 s to 28 s. The bench is given 15 minutes.

Re-tune results
~~~~~~~~~~~~~~~

The figures below are the model's, with its parameters from transistor runs (the core extracted, every other block from its schematic), from ``signoff sim signoff/rutlaf.toml model_retune --corner tt --samples 0 -j 1 --out build/sim/retune_5`` at commit f3eac0a. The same command at commit 687c9dc, before the logic's latest cal_sar was merged, printed the same figures. The model_retune bench of the CI run at commit a6d551a printed them again, to the same digits (walk_pct 3.14599, walk_off_pct 18.6399, limit_cycles 0 over 1344 runs), in 169 s beside the other runs.

.. list-table::
   :header-rows: 1

   * - Scenario
     - Code at start-up
     - Cutoff at start-up
     - Codes reached
     - Pairs
     - Walk, re-tune on
     - Walk, re-tune off
   * - ramp_slow
     - 26
     - 9921 Hz
     - 26 to 39
     - 143
     - 3.15%
     - 18.64%
   * - ramp_fast
     - 26
     - 9921 Hz
     - 26 to 39
     - 224
     - 2.99%
     - 18.64%
   * - supply
     - 31
     - 9875 Hz
     - 30 to 32
     - 52
     - 2.74%
     - 3.83%

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - retune_walk
     - walk_pct
     - 5% at most
     - 3.15%, met
   * - retune_walk_stretch
     - walk_pct
     - 2.5% at most, stretch
     - 3.15%, missed
   * - retune_limit_cycles
     - limit_cycles
     - 0 codes
     - 0, met (also 0 at each of 0 C, 27 C and 70 C)

With the re-tune off the walk is the drift itself. The ramps start from a calibration at 0 C (9921 Hz) and fall to 8136 Hz at 70 C, and the supply steps move the cutoff from 9875 Hz to 10158 Hz at 1.08 V and to 9617 Hz at 1.32 V. With the re-tune on the cutoff stays between 9685 Hz and 10038 Hz on the slow ramp. Its error is lopsided because the band is centred on the search's mean result, which lies half a step below the decision point, and the decision point itself lies between the cutoffs of codes 31 and 32 (9875 Hz and 10024 Hz). The lowest samples are those just before a pair that raises the code, where the code sits at the bottom of the band (G at 1 / (1 + d2) of the decision point) and the ramp has drifted for one more interval.

The stretch row is missed, and the dead band cannot meet it alone. Each attempt below is the same command at the commit named, with d set in scripts/retune_bench.py.

.. list-table::
   :header-rows: 1

   * - Commit of the run
     - d (d1, d2)
     - walk_pct
     - limit_cycles
   * - 687c9dc
     - 1.5% (0.75%, 2.25%)
     - 3.15%
     - 0
   * - bd04cbb
     - 1.45% (0.70%, 2.20%)
     - 3.09%
     - 0
   * - 305ebf1
     - 1.0% (0.25%, 1.75%)
     - 2.66%
     - 5 (codes 0 to 4 at every temperature)

A band narrower than the step of one code cycles at the low codes, and even d = 1.0% leaves the walk over 2.5%. The walk's low side is set by d2 and by the decision point's cutoff below 10 kHz, so meeting the stretch row would take the decision point moved up by about half a step (the replica's Ca), or a d chosen by the code's upper bits, which is a change of the logic and the replica. d stays at 1.5%.

Planted fault
-------------

tests/faults/dac_msb_units.patch draws the DAC's most significant bit (XB5 in circuits/bias.spice) with the 16 units of XB4 instead of 32, as a line copied from the bit below would be. Code 32 then carries 51 units instead of 67, so G falls by only about 31% from code 32 to code 0 and the DAC is no longer monotonic. The [[fault]] entry in signoff/rutlaf.toml names spec:tune_down, which it must fail.

The check was run as signoff's faults check runs it, on a copy of the project at commit b498877 with the patch applied and the drawn core's GDS copied in (``signoff run signoff/rutlaf.toml --only =spec --items=tune_down -j 3`` in the copy). tune_down failed at all six corners, at 30.3% to 31.3% against its limit of 40%, so the fault is caught. The whole ``signoff run signoff/rutlaf.toml`` in ``.ci/run`` on a clean clone of commit cf805f5 then passed every row and caught all three of its planted faults, this one among them.

Not run
-------

- The model bench was not run with mismatch. Its rows name no samples, so signoff runs them at the six corners only.
- The replica's and the comparator's offsets are set to zero in the model bench, because it does not simulate them. The nominal offsets are under 0.15 mV for the comparator and up to -117 uV for the replica (see the block records), which move the calibrated G by about 0.04% and 0.35% at most.
- The replica's compression at the step and the leakage of its top plate are not in the model.
- The series rppd of each node and the OTA's internal poles are not in the model (see Results).
- The sweep was run at the six corners of the sign-off, not at the crossings ss_hot and the bcs and wcs variants of doc/crossings.rst.
- Verilator was not used. Icarus runs one corner's sweep in about three minutes.
- The re-tune bench runs at tt only, with no mismatch. Its node capacitors, buffer and replica capacitors stay at 27 C and 1.2 V, and iref stays at 100 nA at every temperature.
- No walk changes temperature and supply together. Where they do, the interpolation is within 0.3% of G (see Temperature and supply).
- The re-tune's own disturbances (vthr's hold, the tail line's kick, the a-scaling sections and the clock-loss detector) are not in the model, which ties clk_lost low and holds vthr and vcm ideal.
- The limit-cycle search runs at 1.2 V only, at three temperatures.
- The 2.5 kHz range is not in the model.
