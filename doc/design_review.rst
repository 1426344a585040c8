Design review
=============

The plan was reviewed before design started (findings R1 to R9), a second reading of the plan and the specification found five more cases (C1 to C5), and the second review of the first circuit and the plan's second revision found twelve (D1 to D6 and P1 to P6). The third review, of the plan's third revision, found ten (T1 to T10), and one finding came later (L1). Each row below gives the failing case as it was found, its severity, what the design does about it, and the testbench or run that covers it. A run that has not been made yet is marked so. Figures are from the schematic unless a row says that the core was extracted.

Findings R1 to R9
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A degeneration gate tied to vcm makes G follow the common mode, about 1.9% per mV, and THD about -17 dB.
     - serious
     - Each triode device is gated by one input. They now sit in parallel, not in series (see C2).
     - ``benches/blocks/run ota_thd tt`` (HD3 -76 dB at 25 mV peak) and the thd row at every corner of the sign-off (``signoff sim signoff/rutlaf.toml thd --corner CORNER --samples 0``).
   * - R2
     - A 50 mV step on one input reads about 4% low from compression and moves the common mode.
     - serious
     - The step is attenuated (a near 0.66) by capacitors and split between the two inputs, so their common mode does not move.
     - ``benches/blocks/run replica_ramp CORNER`` at tt, ss_cold and ff_hot, and the f3db row.
   * - R3
     - Excess OTA phase gives 0.49 dB ripple and a cutoff that calibration cannot see.
     - serious
     - The OTA's internal poles sit near 0.6 MHz, so each node capacitor has a series rppd zero that cancels the lag. A0 is 54 dB or more.
     - ``benches/blocks/run ota_ac CORNER``, ``benches/blocks/run core_ac CORNER`` and the ripple, f3db and gain_1k rows.
   * - R4
     - The replica ramps its output over 0.4 V, so its output conductance makes the ramp current 1% to 3% off.
     - serious
     - The OTA's output mirror is cascoded, and the auto-zero centres the ramp (0.8 V down to 0.4 V) on the OTA's zero-current output at vcm. The ramp current changes by 3.1% from end to end at tt, but its mean stays within 0.2% of the value at vcm. With the OTA's compression, the ramp at balance is -0.15%, -0.88% and +0.49% from G a vstep at tt, ss_cold and ff_hot. That spread of 0.69% about its mean is still above the 0.5% budget.
     - ``benches/blocks/run replica_swing CORNER`` and ``benches/blocks/run replica_ramp CORNER`` at tt, ss_cold and ff_hot.
   * - R5
     - The replica's own offset shifts the calibrated G by 2% per mV.
     - serious
     - The replica is auto-zeroed during each reset.
     - ``benches/blocks/run replica_offset tt --seed N`` for seeds 1 to 8, and the f3db_mismatch row, met with all 16 samples inside 9.5 to 10.5 kHz (see P1).
   * - R6
     - With an excess noise factor of 11 to 12 the noise at 5 pF is near the limit.
     - serious
     - C is 8 pF. The OTA's excess factor is 9.6.
     - ``benches/blocks/run ota_noise tt`` and the noise row.
   * - R7
     - A synchronised en is never seen once the clock stops, and a short en pulse can leave a stale code.
     - serious
     - en clears every flip-flop at once and is released through two flip-flops, and the analog enable follows the released signal.
     - The restart rows (restart_searches, restart_cycles, restart_code, restart_f3db) at tt, from ``signoff sim signoff/rutlaf.toml restart --corner tt --samples 0``: calibrate, stop the clock, en low for 100 us and high, a clock stop inside an integration window followed by en low and high, and a 15 us en pulse in the first trial. Four searches end, each within 76 cycles of its en rise, at the first search's code (9923.09 Hz at commit 7a11625, in 18.7 minutes beside four to seven other runs, within the 30-minute time-out). The logic testbench (logic_bench) adds en low mid-search with the clock running and stopped, a 15 us and a 100 ns en pulse, and restarts after a clock stop, and the reset test (logic_reset) checks that en low alone clears the logic from power-up, mid-search and after done, with the clock stopped: 72 cases with none failed, and 12 outputs with none unknown, at commit 59dfb16 (doc/logic.rst).
   * - R8
     - The ADC's sampling kick rings with a 108 us decay, not 20 us.
     - serious
     - The datasheet must state the tail and ask the ADC to keep its last sample.
     - The sampled_response row at tt, ss_cold and ff_hot (see C1). The datasheet asks the ADC to keep its last sample. It states no 108 us tail, because the buffer of C1 now drives vout, so the kick no longer lands on node 5. The sampler was not run with a reset variant of the ADC that empties its capacitor before each window.
   * - R9
     - Three 16-sample rows at three corners would take 33 min of CI.
     - none
     - Sample rows run at the typical corner only.
     - ``.ci/run`` on a clean clone of commit a6d551a took 1695 s (28 minutes) on 8 cores, with the restart, core, sampler and filter configurations in three lanes side by side (doc/ci.rst, T2). Before that, a whole run of .ci/run on a clean clone of commit bb28e28 took about 40 minutes on 8 cores, which was over the 30 minutes aimed at: 263 s for the core's sign-off, 1947 s for the filter's rows and 173 s for its three planted faults, with six corners and 16 samples at tt. The run at cb8caa1, before the model, logic and flow testbenches existed, took about 29 minutes, and the run at cf805f5 took about 54 minutes while another sign-off run shared the machine. The restart testbench, the longest run, started about 17 minutes into the filter's rows, after every cal run, and ran mostly alone for its last minutes (14.5 minutes in all). The testbenches keep ngspice's usual trtol and stop the host's clock after 90 periods, which halved the time points of a cal run (doc/failures.rst). The first circuit's run took 11.6 minutes.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An ADC that samples at 40 kS/s with a 2 us track window shares the 6 pF of node 5 with its 2 pF capacitor, which keeps the previous sample. At 8 kHz that loses about 1.7 dB against the 0.5 dB ripple limit, while the testbenches' fixed 2 pF hides it.
     - serious
     - Confirmed: at 40 kS/s with a 2 us window the first core's sampled gain at 8 kHz was 1.33 dB below that with a fixed 2 pF, at tt. Fixed: a unity-gain buffer of 0.93 uW at tt now drives vout, C5 is an 8 pF unit like C1 to C4, and the datasheet states the ADC's rate (40 kS/s at most) and least track window (2 us). The sampled gain lies within 0.07 dB of the fixed-load gain at tt, ss_cold and ff_hot, of which about 0.04 dB comes from the reltol of 1e-3 at which the tone runs now solve their operating point (see doc/failures.rst).
     - The sampled_response row (sampler.droop_db: +0.052, +0.056 and +0.064 dB at tt, ss_cold and ff_hot; ``signoff sim signoff/rutlaf.toml sampler --corner CORNER --samples 0``) and the buffer_phase_margin row at every corner.
   * - C2
     - Two series triode devices, each gated by one input, only scale the plain pair's curve in weak inversion, so HD3 at 25 mV peak is about -39 dB.
     - serious
     - Confirmed by simulation (-38 dB at every width). The two devices now sit in parallel, at the ratio where the cubic term cancels.
     - ``benches/blocks/run ota_thd tt``.
   * - C3
     - The first trial starts as the analog blocks power up, so vcm and Ci are not ready and bit 5 can be kept wrongly.
     - serious
     - The logic holds the replica in reset for eight periods after release before the first trial. With the replica's eight gp nodes (33 pF) on vcm from power-up, vcm_ref's tail is 450 nA, so vcm settles within 1 mV in 192 us at the slowest of seven corners, within the 244 us of that reset, and enable to done takes 76 cycles. With a 150 nA tail it took 371 us at tt and calibration ignored the replica in mismatch (see doc/failures.rst).
     - ``benches/blocks/run vcm_startup CORNER`` (from power-up with az high, 129 us to 192 us at seven corners) and the cal_cycles row.
   * - C4
     - The sign-off corners pair cold with the large MIM and hot with the small MIM, so every corner needs a code near 32 and the cutoff rows barely test calibration.
     - serious
     - The sign-off configuration adds two corners at the ends of the tuning range, tt_cold_smallcap (0 C, small MIM) and tt_hot_largecap (70 C, large MIM), and every row runs there with the same limits. Calibration picks code 20 and code 47 at these corners, against code 31 at tt, ss_cold and ff_hot, and brings the cutoff from 12146 Hz and 8170 Hz to 10002 Hz and 9953 Hz (the sign-off run inside .ci/run at commit ff8ba0a, core extracted).
     - The f3db row at both corners (``signoff sim signoff/rutlaf.toml cal --corner tt_cold_smallcap --samples 0``, and ``--corner tt_hot_largecap``).
   * - C5
     - In unity feedback the replica settles with Ci / G, about 0.68 clock periods, so it cannot auto-zero with Ci on its output in one reset period.
     - serious
     - Confirmed in the first whole-circuit runs, where returning Ci to vcm in reset kicked vcm and calibration settled two codes low. During az Ci is now emptied and disconnected from the OTA, which auto-zeroes with only the 4 pF on its input as load. When az falls, a short window charges the top plate to vthr, which is also the comparator's reference.
     - ``benches/blocks/run replica_trial CORNER`` at tt, ss_cold and ff_hot, and the f3db row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff, 1.32 V and 0 C the circuit had no DC operating point with en low, because the filter nodes, vout and the replica's inputs and plates connect only through off devices.
     - serious
     - Every node that would float with en low is held to vdd by a 0.15u/10u PMOS, and the logic holds az high while powered down. ff_cold (ff, 1.32 V, 0 C, bcs passives) is one of the sign-off configuration's corners, and every row of signoff/rutlaf.toml runs there.
     - Every row at ff_cold in ``signoff run signoff/rutlaf.toml`` (CI): there calibration picks code 20, the cutoff is 9877 Hz and THD -47.1 dB.
   * - D2
     - With the code held after calibration the cutoff falls about 0.29% per kelvin, so 5% is lost after about 15 K.
     - serious for the product
     - doc/drift.rst records the drift of the drawn core and a recalibration rule (after 10 K or 100 mV), which limits each drift to about 3% but not their sum (L1). The datasheet carries the rule to you.
     - ``make drift`` (core extracted, code 31 calibrated at tt): 10770 Hz at 0 C, 9924 Hz at 27 C, 8859 Hz at 70 C.
   * - D3
     - G moves 5.8% from 1.08 V to 1.32 V at a held code, because the PMOS load mirrors are not cascoded.
     - moderate
     - The drift record gives the cutoff against supply at the held code: +2.9% at 1.08 V and -2.6% at 1.32 V.
     - ``make drift``.
   * - D4
     - vcm_ref's 15 pF decoupling was one MIM device of 9990 um2, above the 5625 um2 that one device may cover.
     - moderate
     - Two units of 7.5 pF (XC4 and XC5, 5000 um2 each).
     - The vcm_loop row at every corner. vcm_ref is not drawn, so no DRC has checked it.
   * - D5
     - A clock that stops during calibration stretches one integration window and leaves a wrong code with done on time.
     - moderate
     - A restart (en low, then high) clears the logic at once and searches again. The datasheet requires clk to run from en to done and says what a stop does.
     - The restart rows at tt (``signoff sim signoff/rutlaf.toml restart --corner tt --samples 0``), whose sequence includes a clock stop inside an integration window followed by en low and high (see R7 for the run that stands).
   * - D6
     - Power-on with en tied high never clears the logic, because en low is its only reset.
     - moderate
     - The datasheet's port table and start-up rules ask for en low while vdd rises.
     - The reset_unknowns and reset_outputs rows (``signoff sim signoff/rutlaf.toml logic_reset --corner tt --samples 0``): from power-up with en low, the clock stopped and cmp unknown, all 12 outputs are at their cleared levels and none is unknown, at commit 59dfb16 (doc/logic.rst). Power-on with en high is not simulated, because the logic has no other reset.
   * - P1
     - The revision's mismatch budget left out about 2.2% of the first circuit's 3.2%.
     - serious
     - The split (``make mismatch-split``) found the replica's own OTA to be the missing share. The replica is now eight cells, each with its own OTA, Ci and step, on joined top plates. doc/mismatch.rst records the split before and after.
     - ``make mismatch-split`` with eight cells: core 1.27%, replica 0.57%, bias 0.30%, buffer 0.00%, against 1.91% for the whole (doc/mismatch.rst). The f3db_mismatch row (``signoff sim signoff/rutlaf.toml cal --corner tt --samples 16``): 3 of 16 samples outside with one cell (sigma 324 Hz), 2 of 16 with eight cells and a vcm_ref too slow for the start-up wait (sigma 260 Hz), and none with the 450 nA vcm_ref (9614 Hz to 10263 Hz, sigma 202 Hz, 2.0%). The 1.3% aimed at is not reached, and the 2% stretch row misses with 6 samples outside.
   * - P2
     - A step attenuated to a / K in a replica of K cells lets each cell's output conductance grow K times against its signal.
     - serious
     - Each cell keeps its own unit Ci and its own step of a vstep, so each sees the first circuit's conditions.
     - ``benches/blocks/run replica_swing CORNER``: the ramp current departs at most 1.65%, 1.92% and 1.74% from its mean over 0.8 V to 0.4 V at tt, ss_cold and ff_hot, with the mean within 0.2% of its value at 0.6 V.
   * - P3
     - The replica's and the buffer's phase margins and the core's analog configuration were called locked but were not in the lock.
     - serious
     - The lock now holds them. signoff/core.toml signs off the drawn core (DRC, LVS, extraction and the cutoff row with the core extracted).
     - The replica_loop and buffer_loop rows at every corner, and ``signoff run signoff/core.toml`` (DRC, LVS and extraction pass; the cutoff row is met at tt, ss_cold and ff_hot with the core extracted, since the testbench starts from a rising supply).
   * - P4
     - The buffer needs about 0.9 uW, and everything but the iref branch scales with the code.
     - minor
     - The buffer draws 0.93 uW at tt (1.03 uW at the ff corners), 25 nA of ib included. vcm_ref's tail, raised for start-up, adds 0.36 uW.
     - The power row at tt: 2.97 uW (3.52 uW at ff_hot, where no row judges it), from the sign-off run inside .ci/run at commit ff8ba0a.
   * - P5
     - The output offset's worst sample was 9.8 mV against 10 mV.
     - minor (stretch)
     - The offset_mismatch row is reported as it falls.
     - The offset_mismatch row: 7.10 mV at most over 16 samples at tt.
   * - P6
     - Compression scales with the square of the step, so a step attenuated by K would change it by K squared.
     - minor
     - The step is not attenuated with K.
     - ``benches/blocks/run replica_ramp CORNER`` at tt, ss_cold and ff_hot.

Third review
------------

The third review read the plan's third revision (Background re-tune, the 2.5 kHz range and every analog block drawn) against the measured figures of the circuit that meets the specification. Its cases are T1 to T10. The re-tune is built so far in the logic (rtl/cal_sar.sv, doc/logic.rst) and in the real-number model (doc/model.rst). On transistors the top level ties retune to 00 and clk_lost low, so no pair has run on the circuit, and the rows that need one are due with the re-tune on transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In the 2.5 kHz range the replica's OTAs settle so slowly that they are still about 20 mV away from their auto-zero level after 8 periods, against a 33 mV step, so the search ends near code 23 and every pair lowers the code again.
     - serious
     - The replica's nodes idle near their auto-zero level in that range, and each auto-zero lasts about 10 periods.
     - Due with the 2.5 kHz range: the 2.5 kHz deck at tt, ss_cold and ff_hot (f3db_2k5, cal_cycles_2k5). Nothing of the range is built yet.
   * - T2
     - A re-tune testbench that walks temperature on transistors would run for about 42 minutes, and each 2.5 kHz deck about 14, on a CI that already took 40 to 53 minutes.
     - serious
     - The restart rows have their own configuration (signoff/restart.toml), which CI starts first on one core beside the filter's rows; the long walks run on the model (model_retune). The trials of the calibration's transient tolerance are in the README's section on CI time.
     - ``.ci/run`` on a clean clone of commit a6d551a: 1695 s (28 minutes) on 8 cores, green, with each bench's core-minutes in the README and the lanes and attempts in doc/ci.rst. The re-tune testbench on transistors and the 2.5 kHz decks are not built, so they are not in this time.
   * - T3
     - A dead band centred on the decision point is lopsided about where a truncating search leaves the code, so pairs right after a search would move it with no drift.
     - moderate
     - The first trial's step is scaled by 1 - d1 and the second's by 1 + d2, with d1 = 0.75% and d2 = 2.25% (rtl/cal_sar.sv drives step_low and step_high; the model scales its replica's step).
     - Built on the model: retune_limit_cycles, 0 codes of 64 (each made the answer at seven places across its interval, at 0 C, 27 C and 70 C). The logic_bench cases check the step outputs of every pair. retune_settled on the transistor testbench is due with the re-tune on transistors.
   * - T4
     - Replica groups switching on and off move the bank's shared tail line, and so every core G together, which no row watching vout sees.
     - moderate
     - A row judges one core OTA's tail current during a pair (retune_tail_kick), and the replica groups' current is steered to vss while off.
     - Due with the re-tune on transistors. The steering is not built.
   * - T5
     - vcm_ref holding vthr through an NMOS switch leaks about 0.2 nA at ff_hot, so vcm follows a trial's sag.
     - moderate
     - A PMOS switch or a T-switch leaking 0.5 pA or less at ff_hot onto 1 pF or more.
     - Due with the re-tune on transistors (hold_droop). The logic's hold output exists; vcm_ref has no hold switch yet.
   * - T6
     - An interval counted from the start of the last pair would start the next pair before a long pair ends.
     - moderate
     - The interval counts from the end of the last pair (or of the search).
     - Built in the logic: logic_bench's cases at each rate check the interval from the end of the last pair, and the cases that change the rate inside an interval and inside a pair. The 2.5 kHz range is due, so only the 10 kHz range's rates are run.
   * - T7
     - A clock that stops inside a pair leaves vthr held and the replica powered, with done high.
     - moderate
     - clk_lost from a clock-loss detector abandons the pair with the code unchanged, and in the start-up search clears it until the clock returns.
     - Built in the logic: logic_bench's cases with clk_lost inside a pair, and with a clock stop and clk_lost inside an integration window of the search, with a model of the detector in the testbench. The detector itself is due with the re-tune on transistors, and the restart run on transistors still ties clk_lost low.
   * - T8
     - A change of range while the clock is stopped leaves done high and the old code at the new range's currents.
     - moderate
     - A change of range clears done at once, and the analog blocks follow a register holding the range of the last search.
     - Due with the 2.5 kHz range. The logic has no range input yet.
   * - T9
     - An a-scaling section parked at vss puts about 6 mV on vcm during auto-zero.
     - minor
     - Unused sections stay parked at their own plate's voltage.
     - Due with the re-tune on transistors (retune_glitch_hold). The sections are not built.
   * - T10
     - retune 01 keeps the replica on for 30 of every 64 periods, about 3.9 uW against the 3.6 uW row.
     - minor
     - retune_power is judged at retune 10, and the datasheet states the figure at 01.
     - Due with the re-tune on transistors (retune_power).

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Calibrated at 27 C and 1.2 V, then run at 37 C and 1.30 V, the cutoff falls below 9.5 kHz.
     - serious for the product
     - The rule's bounds no longer claim the window.
     - Not run by a bench.
