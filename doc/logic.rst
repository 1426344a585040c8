Calibration logic
=================

cal_sar (rtl/cal_sar.sv) is the successive-approximation search that sets the 6-bit DAC code at start-up. It runs the replica integrator and the comparator through one trial for each bit, most significant first, and keeps a bit only if the replica's transconductance at that code was not too large. It has 20 flip-flops and takes 76 clock cycles from en rising to done. In the whole-circuit testbenches it runs in Icarus through ngspice's d_cosim (rtl/cal_sar_cosim.sv and circuits/cal_sar.spice).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 32.768 kHz clock. It must run without a stop from en rising until done rises
   * - en
     - input
     - Low clears every flip-flop at once, with or without a clock. Its rise is released through two flip-flops
   * - cmp
     - input
     - The comparator's latched decision. High means that the transconductance under trial was too large
   * - run
     - output
     - en after the two-flip-flop synchroniser. It powers the bias block and the rest of the analog side
   * - rep_on
     - output
     - Replica cells powered, from run until done
   * - az
     - output
     - Replica in auto-zero with Ci emptied. High with en low, in each trial's first step and once done
   * - intg
     - output
     - Integration window, eight clock periods in each trial
   * - strobe
     - output
     - Comparator strobe, half a period before the decision is read
   * - done
     - output
     - Calibration finished. The code is held while en stays high
   * - code[5:0]
     - output
     - DAC code. It is 32 (100000) while en is low and during the start-up wait

The parameter STARTUP (8) sets the start-up wait in clock periods.

Sequence
--------

With en low every output is at its cleared level: run, rep_on, intg, strobe and done low, az high and code 32. Hold en low while vdd rises, because en low is the logic's only reset.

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

After the last trial done rises, 76 rising edges after en (2 + 8 + 6 x 11). az is then held high and rep_on low, so that none of the replica's nodes floats, and the clock may stop. To calibrate again, lower en and raise it with the clock running. A clock that stops inside an integration window lengthens that window and gives a wrong code with done on time (design review, D5).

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
     - 72
     - 64 at least
     - RTL with the real-number model
   * - Unknown outputs after reset (logic_reset.unknown_outputs)
     - 0
     - 0 at most
     - RTL
   * - Outputs examined by the reset test (logic_reset.outputs_checked)
     - 12
     - 8 at least
     - RTL
   * - Routing, antenna and electrical rule violations (flow.violations)
     - 0
     - 0 at most
     - routed layout
   * - Worst setup slack, slow and fast corners (flow.setup_slack_ns)
     - 9154.41 ns (slow), 9154.92 ns at fast
     - 0 at least
     - routed layout, extracted by the flow
   * - Worst hold slack, slow and fast corners (flow.hold_slack_ns)
     - 0.117 ns (fast), 0.279 ns at slow
     - 0 at least
     - routed layout, extracted by the flow

Every figure was printed at commit 59dfb16 by::

    signoff sim signoff/rutlaf.toml BENCH --corner tt --samples 0 -j 1 --out build/sim/BENCH

with BENCH set to logic_bench, logic_reset and flow in turn. The logic's rows have no analog corner, so signoff runs each bench once and reports it at tt. The whole sign-off (``signoff run signoff/rutlaf.toml -j 2``) at commit 0e11edd, whose logic, testbenches and flow are those of 59dfb16, printed the same seven figures and ended SIGNOFF OPEN, with only the model's three rows open. ``make logic``, ``make reset`` and ``make flow`` run the same benches without signoff. The planted fault tests/faults/comparator_level.patch, which clears the trial bit on cmp low, made all 72 cases fail in that whole sign-off, as it had at commit 50ffc1e (``signoff run signoff/rutlaf.toml --only faults -j 2``).

Logic testbench
---------------

benches/logic/cal_sar_bench.sv runs cal_sar with the model's replica (rutlaf_replica) and comparator (rutlaf_comparator) from model/rutlaf_model.sv. The bench scales one cell's gm with the DAC as 390 nS x (35 + code) / 67, and sets Ci so that the decision flips midway between the target code and the next one, where gm a 8 T vstep = vthr Ci with a = 0.662. The model's offsets and output conductance are zero, so the target is the only right answer.

A case fails on a code other than its target, on done later than 80 rising edges after the last en rise or not at all, on control outputs other than run and az high and rep_on, intg and strobe low once done, on any unknown output, and on any output away from its cleared level while en is low. Outputs are sampled 1 ns after every edge of clk and en. The clock stops once done has been high for a period, as the host's does. The testbench runs 64 cases, one for each code, and these eight:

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

The testbench raises en a quarter period away from a clock edge. An en edge in the same time step as a clock edge races the synchroniser in Icarus.

Reset test
----------

benches/logic/cal_sar_reset.sv checks all 12 outputs (each bit of code counts as one) from power-up, with the clock stopped and cmp unknown, and counts every output bit that is unknown at any check. A known output at the wrong level stops the test with no figure.

The test is written so that the simulator's order at time zero cannot decide the result. Every input stays unknown at time zero, and the test first requires every output to be unknown 100 ns later, which shows that no initial value stands in for the clear. clk then goes low, and en goes from unknown to low 100 ns after that, so the clear is an event that every flip-flop process is already waiting for. In Icarus, en driven low at time zero was caught by the flip-flops in a trial, but that depends on the order in which the processes start, and another simulator can miss it.

The outputs are checked 1 ns and 1 ms after en falls. The test then runs part of a search and a whole search with cmp high, stops the clock, and checks that en low alone clears the logic both times.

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

The routed block has 121 cells besides fill (20 flip-flops, 25 buffers and 11 inverters among them) on 1918 um2, 18% of the core, and the flow's hold repair found nothing to repair. The worst setup path runs from the falling-edge register of az to the az port, and the worst hold path is the synchroniser's second stage at the fast corner.

Not run
-------

The gate-level netlist has not been simulated, so the reset test and the testbench judge the RTL. The flow's GDS has had no DRC with the kit's KLayout deck and no LVS (the flow's make lvs fails as installed), and its timing is the flow's own, not signoff's. The real-number model's output conductance and offsets were left at zero, and no case stops the clock inside an integration window.
