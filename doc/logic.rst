Calibration logic
=================

cal_sar (rtl/cal_sar.sv) sets the 6-bit DAC code. At start-up it runs a successive-approximation search, which puts the replica integrator and the comparator through one trial for each bit, most significant first, and keeps a bit only if the replica's transconductance at that code was not too large. After the search it can re-tune the held code while the filter runs, one step at a time, so that the cutoff follows temperature and supply. It has 45 flip-flops and takes 76 clock cycles from en rising to done. In the whole-circuit testbenches it runs in Icarus through ngspice's d_cosim (rtl/cal_sar_cosim.sv and circuits/cal_sar.spice).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 32.768 kHz clock. It must run without a stop from en rising until done rises, and while retune is not 00
   * - en
     - input
     - Low clears every flip-flop but the clock-loss flag at once, with or without a clock. Its rise is released through two flip-flops
   * - cmp
     - input
     - The comparator's latched decision. High means that the transconductance under trial was too large
   * - retune[1:0]
     - input
     - Re-tune rate, a static setting. 00 turns the re-tune off. It is brought in through two flip-flops
   * - clk_lost
     - input
     - From the clock-loss detector. High after 1.5 to 4 periods without a clk edge, low again at the next edge
   * - run
     - output
     - en after the two-flip-flop synchroniser. It powers the bias block and the rest of the analog side
   * - rep_on
     - output
     - Replica cells powered, from run until done and during each re-tune pair
   * - az
     - output
     - Replica in auto-zero with Ci emptied. High with en low, in each trial's first step, between pairs, once done and while the clock is lost
   * - intg
     - output
     - Integration window, eight clock periods in each trial
   * - strobe
     - output
     - Comparator strobe, half a period before the decision is read
   * - step_low
     - output
     - Replica step scaled to a (1 - d1), d1 = 0.75%, during the first trial of a pair
   * - step_high
     - output
     - Replica step scaled to a (1 + d2), d2 = 2.25%, during the second trial of a pair
   * - hold
     - output
     - vcm_ref holds its vthr input, for the whole pair
   * - done
     - output
     - Calibration finished. It stays high through every pair while en stays high
   * - code[5:0]
     - output
     - DAC code. It is 32 (100000) while en is low and during the start-up wait, and moves by one step at most at the end of a pair

The parameter STARTUP (8) sets the auto-zero wait in clock periods, at start-up and at the start of each pair.

Start-up search
---------------

With en low every output is at its cleared level: run, rep_on, intg, strobe, step_low, step_high, hold and done low, az high and code 32. Hold en low while vdd rises, because en low is the logic's only reset.

When en rises, run follows on the second rising clock edge. The logic then waits STARTUP periods with the replica in auto-zero, and runs six trials of 11 periods each. Steps are counted in rising edges from the start of a trial:

.. list-table::
   :header-rows: 1

   * - Step
     - Action
   * - 0
     - The code holds the new trial bit. az rises on the falling edge
   * - 1
     - az falls on the falling edge, and the replica's top plate is charged to vthr
   * - 2 to 9
     - intg is high, so the replica integrates for exactly eight periods
   * - 10
     - strobe rises on the falling edge and the comparator decides
   * - end of 10
     - On the rising edge the trial bit is cleared if cmp is high, and the next bit is set

After the last trial done rises, 76 rising edges after en (2 + 8 + 6 x 11). az is then held high and rep_on low, so that none of the replica's nodes floats. With retune at 00 the clock may then stop. To calibrate again, lower en and raise it with the clock running. While clk_lost stays low the search is the same, cycle for cycle, as that of the logic before the re-tune was added, and retune does not enter it. This was checked in Icarus against the earlier RTL over 20 searches with retune at 00 and a random cmp (a comparison run outside the project, not kept).

Background re-tune
------------------

With retune not 00 and the clock running after done, cal_sar runs re-tune pairs at the held code. A period counter starts at done's rise and again at the end of every pair, and saturates at 65535. A pair starts at the rising edge where the counter shows that the interval selected by retune has passed:

.. list-table::
   :header-rows: 1

   * - retune
     - Interval from the end of the last pair
   * - 00
     - no re-tune
   * - 01
     - 64 periods (1.95 ms)
   * - 10
     - 2048 periods (62.5 ms)
   * - 11
     - 32768 periods (1 s)

The counter is compared with the interval that retune selects at each edge, so a change to a shorter interval that has already passed starts a pair at the fifth rising edge after the change. A pair is the search's own sequence at the held code, 30 periods in all. Edges are counted from the edge that starts the pair:

.. list-table::
   :header-rows: 1

   * - Edge
     - Action
   * - 0
     - hold, step_low and rep_on rise together, with az still high
   * - 8
     - The auto-zero wait of STARTUP periods ends
   * - 8 to 19
     - First trial, steps 0 to 10 as in the search, with the step scaled down
   * - 19
     - The first decision is kept, step_low falls and step_high rises
   * - 19 to 30
     - Second trial, with the step scaled up
   * - 30
     - The code moves, hold, step_high and rep_on fall, and az rises

The code moves only when both trials agree:

.. list-table::
   :header-rows: 1

   * - First trial, a (1 - d1)
     - Second trial, a (1 + d2)
     - Code
   * - cmp high (too fast)
     - cmp high
     - one lower, not below 0
   * - cmp low
     - cmp low (too slow)
     - one higher, not above 63
   * - either other pair of decisions
     -
     - unchanged

retune set to 00 inside a pair ends it at the fifth rising edge after the change, with the code unchanged. Both retune bits pass through two flip-flops, and the logic takes a new rate only when two successive samples agree. A host that changes both bits at once, with some skew between them, can therefore show a mixed value for one edge without ending a running pair or starting an early one.

Clock loss
----------

clk_lost sets the clock-loss flag asynchronously. While the flag is set, rep_on, intg, strobe, step_low, step_high and hold are low and az is high, at once and without a clock edge. The flag clears at the first rising edge that finds clk_lost low. The sequence reads it only at rising edges:

.. list-table::
   :header-rows: 1

   * - State when the clock is lost
     - At the first rising edge that finds the flag set
   * - Start-up search, after run
     - The search starts again from its reset state (code 32, the 8-period wait), so done never rises on an integration window stretched by more than the detector's trip time. done rises 75 rising edges after the clock returns with a falling edge, and 76 after it returns with a rising edge
   * - Inside a pair
     - The pair is abandoned with the code unchanged, and the next interval counts from that edge
   * - After done, no pair
     - Nothing changes. A pair that falls due while the flag is set starts at the first rising edge that finds it clear

The falling-edge flip-flops of az and strobe are held at az high and strobe low while en is low or the flag is set. Without this, a clock that returns with a falling edge loads them from the step that was abandoned, and the rising edge that restarts the sequence shows that step's az and strobe for half a period.

The flag is the one flip-flop that en does not clear, because clk_lost sets it. It only parks outputs that en low already holds at their cleared levels. A stop shorter than the detector's trip time still lengthens an integration window, by up to 4 of its 8 periods, so keep clk running from en to done.

In the analog top level (circuits/rutlaf.spice), retune and clk_lost are held low by the PDK's tie cells (sg13g2_tielo) until the host pins and the detector are built. step_low, step_high and hold each drive an sg13g2_buf_1 whose output carries an estimated wire load (10 fF, 10 fF and 5 fF), as the other logic outputs do. No whole-circuit testbench therefore runs a pair yet.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Failed cases of the logic testbench (logic_bench.failures)
     - 0
     - 0 at most
     - RTL with the real-number model
   * - Cases run (logic_bench.cases)
     - 82
     - 64 at least
     - RTL with the real-number model
   * - Unknown outputs after reset (logic_reset.unknown_outputs)
     - 0
     - 0 at most
     - RTL
   * - Outputs examined by the reset test (logic_reset.outputs_checked)
     - 15
     - 8 at least
     - RTL
   * - Routing, antenna and electrical rule violations (flow.violations)
     - 0
     - 0 at most
     - routed layout
   * - Worst setup slack, slow and fast corners (flow.setup_slack_ns)
     - 9154.23 ns (slow), 9154.85 ns at fast
     - 0 at least
     - routed layout, extracted by the flow
   * - Worst hold slack, slow and fast corners (flow.hold_slack_ns)
     - 0.124 ns (fast), 0.295 ns at slow
     - 0 at least
     - routed layout, extracted by the flow

Every figure was printed at commit b4e9587 by ``make logic``, ``make reset`` and ``make flow``, which run the same benches as signoff's logic_bench, logic_reset and flow. At commit d4e0fed, before the rate took two equal samples, ``signoff sim signoff/rutlaf.toml BENCH --corner tt --samples 0`` printed the same case and output counts, and the same flow figures but for 0.117 ns of hold slack at fast and 0.276 ns at slow. The logic's rows have no analog corner, so signoff runs each bench once and reports it at tt. The CI run at commit a6d551a, whose logic is that of b4e9587, ran the whole sign-off on it: 82 cases with 0 failures, 15 outputs with 0 unknown, and the flow at 0 violations, 9154.23 ns of setup slack and 0.124 ns of hold slack, and its planted fault comparator_level was caught. The planted fault tests/faults/comparator_level.patch, which clears the trial bit on cmp low, made all 82 cases fail when it was applied to a copy of the project at b4e9587 and the testbench was run with ``benches/logic/run bench``. signoff's own fault run has not been repeated on this logic.

The whole-circuit cal testbench (``signoff sim signoff/rutlaf.toml cal --corner tt --samples 0``, core extracted) was run on the tree of commit 7b37ecb, whose circuits, logic and cal testbench d4e0fed keeps, and on an unchanged copy of commit 1cb6096, before the new pins, side by side:

.. list-table::
   :header-rows: 1

   * - Figure
     - 1cb6096
     - 7b37ecb
   * - Final code
     - 31
     - 31
   * - Cycles to done
     - 76
     - 76
   * - f3db
     - 9923.13 Hz
     - 9923.17 Hz
   * - f3db at code 32 (f3db_uncal)
     - 10071.4 Hz
     - 10071.5 Hz
   * - Ripple
     - 0.200827 dB
     - 0.20082 dB
   * - Attenuation at 30 kHz
     - 60.6607 dB
     - 60.6605 dB
   * - Supply power
     - 2.96897 uW
     - 2.96949 uW
   * - Gain at 1 kHz
     - -6.12014 dB
     - -6.12014 dB
   * - Output offset
     - 3.2511 mV
     - 3.251 mV

The 0.5 nW of extra power is the three new buffers and three tie cells.

Logic testbench
---------------

benches/logic/cal_sar_bench.sv runs cal_sar with the model's replica (rutlaf_replica) and comparator (rutlaf_comparator) from model/rutlaf_model.sv. The testbench scales one cell's gm with the DAC as 390 nS x (35 + code) / 67, and sets Ci so that the decision flips midway between the target code and the next one, where gm a 8 T vstep = vthr Ci with a = 0.662. step_low and step_high scale the replica's a by 0.9925 and 1.0225. The model's offsets and output conductance are zero, so the target is the only right answer of a search. The replica model is advanced every 1 us instead of every 50 ns, because with those terms at zero its ramp moves only while intg is high, and the model takes every edge of intg exactly. The testbench runs in about 6 s.

A model of the clock-loss detector in the testbench raises clk_lost a set trip time after the last clk edge of either polarity, 1.5 or 4 periods, and lowers it 20 ns after the next edge. Only the clock-loss cases turn it on. Every other case keeps clk_lost low, as the top level ties it now, so the earlier clock-stop cases keep their meaning.

A case fails on a code other than its target, on done later than 80 rising edges after the last en rise (or after the clock's return, where the case says so) or not at all, on control outputs other than run, az and done high and the rest low once the case ends, on any unknown output, and on any output away from its cleared level while en is low. Outputs are sampled 1 ns after every edge of clk and en. The clock stops once done has been high for a period, as the host's does, unless the case runs pairs. From the first edge after done, a case also fails when:

- done falls while en is high
- rep_on differs from hold, step_low and step_high are high together, or neither is high while hold is
- az is low, intg is high, or strobe is high at a falling edge, between pairs
- az falls or strobe rises outside a pair
- the code moves other than by one step at the edge that ends a pair

At any time, an output that is not parked 1 ns after clk_lost rises, or at any clock edge while clk_lost is high, fails the case. A whole pair must last 30 periods, switch its step 19 periods after it starts, hold intg high at 16 rising edges and strobe twice.

The testbench runs 64 cases, one for each code, and these eight:

.. list-table::
   :header-rows: 1

   * - Case
     - Target
   * - en low for two cycles at cycle 40 with the clock running, then a new target
     - 53
   * - en low at cycle 72 with the clock stopped, then a new target
     - 0
   * - A 15 us en pulse at cycle 14.3, inside the first trial
     - 45
   * - A 100 ns en pulse 100 ns after the 45th rising edge
     - 22
   * - Code and done held for 1 ms with the clock stopped after done
     - 20
   * - A restart after that stop, with a new target
     - 40
   * - The clock stopped for 1 ms at cycle 5, in the start-up wait
     - 33
   * - The clock stopped for 1 ms, held high, between the third integration and its strobe
     - 27

and ten re-tune cases. A decision moved after the search stands for a drift that the pairs must follow. A decision at -3 lies between codes -3 and -2 of the same scale, below the range.

.. list-table::
   :header-rows: 1

   * - Case
     - What must happen
     - Final code
   * - retune 01, search to 37
     - Two pairs, the first 64 periods after done and the second 64 periods after the first ends. Code kept
     - 37
   * - retune 10, search to 12
     - The same at 2048 periods
     - 12
   * - retune 11, search to 50
     - The same at 32768 periods
     - 50
   * - retune 01, search to 2, decision moved to -3
     - Four pairs leave codes 1, 0, 0 and 0
     - 0
   * - retune 01, search to 61, decision moved to 66
     - Four pairs leave codes 62, 63, 63 and 63
     - 63
   * - retune 01, search to 25, en low 12 periods into the first pair, then retune 00 and a new search
     - Every output cleared 1 ns after en falls, then a normal search
     - 44
   * - retune 11, search to 40, retune 01 after 100 periods, then 10 20 periods after that pair
     - A pair at the fifth rising edge after the change to 01, the next 2048 periods after it ends. Code kept
     - 40
   * - retune 01, search to 30, decision moved to 27, retune 10 in the first pair's auto-zero, then 00 12 periods into the second pair
     - The first pair ends normally at 29, the second starts 2048 periods later and ends at the fifth rising edge after the change to 00 with 29 kept, and no pair follows in 200 periods
     - 29
   * - retune 01, search to 20, decision moved to 17. The clock is held low in the first pair's second integration (trip 4 periods), then held high in the second pair just before its first strobe (trip 1.5 periods), each for 10 periods. Then retune 00 and a 1 ms stop
     - Outputs parked at each trip, both pairs abandoned at 20, each next pair 64 periods after the first rising edge back, the third pair ends at 19, and code and done stay through the last stop with clk_lost high
     - 19
   * - Search to 48. The clock is held high in the third integration (trip 4 periods), then held low in the first integration of the new search (trip 1.5 periods), each for 10 periods, then stopped for 1 ms after done
     - After the first return, code 32 at the first rising edge, az falling after 10 rising edges and intg rising at the 11th, no strobe before. After the second return, done at the 76th rising edge, az falling 65 edges before done, six integrations and six strobes. Code and done stay with clk_lost high
     - 48

Every case passed at commit d4e0fed. The re-tune logic as first written (before its falling-edge flip-flops were parked on a lost clock) failed the last two cases, with az falling at the first rising edge after the clock returned (Design failures, Calibration logic).

The testbench raises en a quarter period away from a clock edge. An en edge in the same time step as a clock edge races the synchroniser in Icarus.

Reset test
----------

benches/logic/cal_sar_reset.sv checks all 15 outputs (each bit of code counts as one) from power-up, with the clock stopped and cmp, retune and clk_lost unknown, and counts every output bit that is unknown at any check. A known output at the wrong level stops the test with no figure.

The test is written so that the simulator's order at time zero cannot decide the result. Every input stays unknown at time zero, and the test first requires every output to be unknown 100 ns later, which shows that no initial value stands in for the clear. clk then goes low, and en goes from unknown to low 100 ns after that, so the clear is an event that every flip-flop process is already waiting for. In Icarus, en driven low at time zero was caught by the flip-flops in a trial, but that depends on the order in which the processes start, and another simulator can miss it.

The outputs are checked 1 ns and 1 ms after en falls, with retune and clk_lost still unknown. The test then sets retune to 00 and clk_lost low, runs part of a search and a whole search with cmp high, stops the clock, and checks that en low alone clears the logic both times. It then runs a search with retune 01 into the first pair and clears it there, and runs into a pair once more, raises clk_lost with the clock stopped, and clears the logic with the flag set, checking again 1 ms later.

Flow
----

``python3 flow/run_flow.py`` runs OpenROAD-flow-scripts from $FLOW_HOME on cal_sar with sg13g2_stdcell, in build/flow on one thread, and takes about 1.5 minutes. flow/config.mk holds the settings, flow/cal_sar.sdc the constraints.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, timed and repaired together
   * - Derate
     - 5%, early and late, on every cell and net
   * - Clock
     - 30517.578 ns, no uncertainty
   * - en
     - false path, because it is asynchronous
   * - retune
     - false path, because it is a static setting that passes through its own two-flip-flop synchroniser
   * - clk_lost
     - false path, because it arrives while the clock is stopped and sets its flag asynchronously
   * - cmp
     - 5 us at most after the falling edge
   * - Outputs
     - 20% of the period, 10 fF load
   * - Hold margin
     - 0.1 ns
   * - Core
     - 100.8 um by 105.84 um in a die of 141.12 um by 143.64 um, placement density 0.4
   * - Clock tree
     - 8 sinks a cluster at most, buffers 100 um apart
   * - Tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/tracks.tcl), layer adjustment 0.3 (flow/fastroute.tcl)
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells, and metal fill

The script reads the flow's own reports. Violations are the sum of the detailed router's DRC errors and antenna nets (5_2_route.json) and the final max slew, max capacitance and max fanout violations (6_report.json), and the router's DRC report must be empty when its count is zero. flow/corner_slack.tcl, run by the flow after its final report, writes the worst setup and hold slack of each corner. The script takes the worse corner for each check, and that must agree within 1 ps with the flow's own worst over both corners. A missing or unreadable report stops the script with no figure. The tests in tests/test_flow.py cover this reading.

The routed block has 395 cells besides fill (49 flip-flops, 51 buffers and 30 inverters among them) on 5536 um2, 52% of the core, and the flow's hold repair found nothing to repair. The worst setup path runs from the falling-edge register of az to the az port, and the worst hold path runs from the first to the second stage of the retune synchroniser at the fast corner. The clock-loss flag's release reaches the asynchronous set of az's and strobe's falling-edge flip-flops, and the flow times that as a recovery and removal check against the falling edge (15.26 us of slack or more).

Not run
-------

The gate-level netlist has not been simulated, so the reset test and the testbench judge the RTL. The flow's GDS has had no DRC with the PDK's KLayout deck and no LVS (the flow's make lvs fails as installed), and its timing is the flow's own, not signoff's. The real-number model's output conductance and offsets were left at zero. The clock-loss detector exists only as the testbench's model, and the step scale and the vthr hold are not built, so in the whole circuit retune and clk_lost are tied low and no pair has run on transistors. The 2.5 kHz range is not in this logic, so the re-tune cases cover the 10 kHz range alone. No case starts a pair that falls due while the clock-loss flag is set. Every whole-circuit testbench whose instance lines changed with the new pins has since run in the CI run at commit a6d551a, and drift through ``make drift``; the sampler's failed first, on a name clash of the hold pin (doc/failures.rst).
