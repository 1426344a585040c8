Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. Figures are from the schematic at tt unless another corner or the extracted layout is named.

OTA and core
------------

Series degeneration gave HD3 of -38 dB
   Two triode devices in series between the pair's sources, each gated by one input, only scale the plain pair's tanh curve in weak inversion. HD3 at 25 mV peak stayed at -37.9 dB to -38.1 dB for every width tried, against the -50 dB that the distortion budget gives each OTA. The two devices now sit in parallel between the sources. The cubic null lies at a triode-to-pair W/L ratio of 0.83 in the kit's models (0.5 in the simple weak-inversion model), where HD3 is -76 dB.

Low A0 and offset from the first mirrors
   Wide, short cascode tops left the mirror bottoms at 60 mV to 90 mV of drain voltage, and the kit's NMOS has an Early voltage of only 1 V to 3 V in weak inversion. A0 was 49.5 dB and the systematic offset -3.5 mV. The output mirror is now cascoded with its gates on the tail reference, and every bottom device sits at 0.11 V or more.

NMOS diodes below 4 UT at ff_hot
   The kit's NMOS threshold is near zero at ff_hot, so wide diodes sat at 80 mV or less. The offset reached -7 mV and the tail ran 3.5% high. The tail bottoms are now stacks of long devices in moderate inversion, and the output mirror bottoms are narrow.

Sampling ADC cost 1.33 dB at 8 kHz
   An ADC that samples node 5 at 40 kS/s with a 2 us track window and keeps its last sample shares charge with C5 at every sample, and node 5 cannot recover within the window, because its time constant is the filter's own. The sampled gain at 8 kHz fell 1.33 dB against a fixed 2 pF load, more than the 0.5 dB ripple limit. Node 5 now drives a unity-gain buffer, and C5 is an 8 pF unit like C1 to C4. The sampled gain at 8 kHz is now within 0.02 dB of the fixed load's.

Integrator phase lag of about 1 degree
   Mirror areas sized for offset, flicker noise and A0 put the OTA's internal poles near 0.6 MHz, and the core's ripple was 0.63 dB (0.81 dB at ff_hot). Each node capacitor now sits behind a series rppd resistor whose zero cancels the lag, and the ripple is 0.10 dB.

Output node left open
   The first core netlist named the last node v5 and left the vout port unconnected, so the matrix was singular. The node is now vout.

Bias and common-mode reference
------------------------------

Bias outputs 74% high
   Long NMOS devices still gain about 20% of current from 0.2 V to 0.8 V of drain voltage in weak inversion. Every NMOS mirror in the bias block is now cascoded.

Off-state leakage at ff_hot
   The output bank and a wide NMOS switch leaked 84 pA with en low, and NMOS switches and a pull-down leaked nanoamperes. The enable switches are now narrow, long PMOS devices (7.3 pA at ff_hot), and the pull-down was removed.

Unit current 7.9% high at ff_hot
   Diode drains sat near 3 UT, and gate tunnelling loaded the DAC line. The diodes and DAC units now run at a higher current density (3.0% high).

Replica against t1 mismatch
   With 48 um2 bank units the two 12-unit groups differed by 0.44% rms. The units are now 72 um2 (0.35% rms).

vcm 27 mV low at ff_hot
   One pair device left saturation, the NMOS mirror's drain-voltage effect added about 9%, and the divider load unbalanced the pair. The pair's bulk is now tied to vdd, the mirror is long and narrow, and its 12 : 9 ratio leaves the divider current to the output.

Slow vcm start-up
   Bypass capacitors that did not match the tap's own parasitics left a 107 us divider mode, and the first replica's 16 pF of reset load on vcm stretched the start-up to 278 us. The bypass capacitors were trimmed and the decoupling cut from 15 pF to 7 pF. Once the replica no longer loaded vcm with Ci, the decoupling went back to 15 pF, and vcm settles within 1 mV in 199 us at the slowest corner.

Start-up bench without an operating point
   With the real replica in the start-up bench, the operating point failed at ss_cold, and at tt it left the replica's hold latch balanced near 0.61 V. With en and az low, the replica's inner nodes have no DC path and its OTA no bias. The bench now starts those nodes at 0 V with the latch cleared, as at power-up.

Noise analysis on floating nodes
   The vcm noise bench with the real replica and az low read 171 uV, and a lone wire capacitance on a floating replica node read 620 uV. Nodes with no DC path make .noise meaningless. The bench models the replica's gp node as its two capacitors, which agree with the real replica within 0.1% where both can run (az high).

Replica and comparator
----------------------

Auto-zero disturbed by charging Ci
   Ci takes 3.2 pC from vthr in every trial. Drawn during az, that charge dipped vthr through the host's 10 kOhm, vcm_ref passed the dip to vcm, and gm lagged vcm by 0.25 mV at the end of az (about 0.75% of G). The first trial decided 3 mV away from the others. Ci is now emptied during az and charged to vthr in a window of about 4 us after az falls.

Top-plate switch leaking at ff_hot
   A switch from Ci's top plate to vss leaked 0.45 nA at ff_hot and made the ramp 2.5% fast. The top plate is now shorted to the bottom plate through a stack of two devices, which see -0.4 V on the gate while the bottom plate sits at vthr during the ramp.

Leak into the emptied top plate
   A single NMOS from the OTA output to the top plate leaked 0.2 nA at ff_hot while the plate sat at vss during az. The auto-zero stored that current as an offset, and the ramp read 1.6% slow. The switch is split, and its middle node is held at vthr while run is low.

Comparator offset from leaky resets
   Minimum-length reset devices leaked a large part of the starved tail current and gave about 1 mV of offset each. The resets are now 0.3 um by 2 um.

Comparator kickback
   At the strobe the input pair draws about 6 fC from each input, and the unequal source impedances turned that into -0.3 mV to -0.6 mV of offset. Two 4.9 fF MIM capacitors to clkb return the charge. A MOS dummy gated from the inputs was tried first and dropped, because its gate tunnelling put up to 1 nA on an input at ff_hot.

Offset bench that read mismatch as G
   replica_offset took G from two monitor OTAs driven in opposite directions, so with mismatch their own offsets entered the difference. One sample read G as 24.9 nS instead of about 393 nS, and its residual offset as 287 uV instead of 18 uV. G now comes from one OTA whose input steps from +0.5 mV to -0.5 mV.

Output buffer
-------------

NMOS pair with too little output resistance
   In a follower the output-side pair device sits at its own gate voltage, about 0.2 V of drain voltage for an NMOS, where the kit's NMOS has an intrinsic gain of only 30 to 40 in weak inversion. A0 would have been near 30 dB. The pair is PMOS and drives a cascoded NMOS mirror, which gives 49 dB to 58 dB.

Systematic offset from a self-cascode mirror
   A self-cascode mirror left the diode side at 0.29 V against 0.6 V on the output, and the offset was -0.94 mV. Stacked diodes now put both pair drains near 0.6 V, and the systematic offset is under 0.25 mV at every corner.

Mirror pole near the crossing
   Mirror bottoms of 2u/20u in strong inversion put the mirror pole near 1.4 MHz, and the margin with vout open fell to about 61 degrees. Bottoms of 1u/10u give 67.6 degrees at the worst corner, at the cost of an offset sigma that rose from about 0.6 mV to 0.93 mV.

Loop testbench too optimistic
   Driving the buffer's input from an ideal source overstated the margin by 2 to 2.5 degrees, because node 5 reaches C5 only through its 37 kOhm rppd. The buffer testbenches now drive the input through a copy of node 5.

Slow settling at ss_hot
   With 28 tail units, 0.114% of a 30 mV kick was left after 2 us at ss_hot. The tail is now 30 units (0.75 uA), which leaves 0.069%.

Sampler testbench too slow
   Sequential tones with cell-driven switches had not finished after 15 minutes. Both tones now run in one record, nothing is sampled during calibration, and the switch gates have 20 ns edges from bench sources. A run takes about 5 minutes.

Held-code operating point with two circuits in one deck
   With two copies of the whole circuit in one deck, the held-code operating point failed at ss_cold, and the transient fallback left vcm at 8 mV. The switched and the fixed load now run one after the other on one copy.

Leakage while powered down (open)
   With en low the buffer passes 0.5 nA from vdd to vss at tt and 6.5 nA at ff_hot, through its NMOS mirror from vout, which is held at vdd. The kit's NMOS leaks about 1 nA even at 0.15u/10u with its gate at vss at ff_hot, so a footer did not cut it, and holding the pair's well at vdd raised it to 8.4 nA. The specification sets no power-down current, so it is stated in the buffer's guide and left as it is.

Core layout
-----------

Generator defaults
   Magic's MOS generator leaves multi-finger gates unjoined unless conn_gates is set, and at 0.15 um width it puts the gate contact too close to the source and drain contacts (M1.b). The script sets conn_gates for series chains and draws the narrow hold switches with a longer poly cover.

Substrate and wells open in LVS
   Tie stubs that stopped short of their vias left the substrate untied, a tie contact painted over a via replaced it, and a misplaced n-tap via left the PMOS wells floating. Tie vias are now painted last, on Metal1 tabs, and the n-tap via position is taken before the row height is updated.

Small shapes and stacked vias
   Minimum contacts and inner chain contacts failed M1.d and M2.d, gate vias failed V1.c, V1.c1 and M2.c1, a via1 stacked on the resistor generator's own via1 broke V1.a, an L-shaped TopMetal1 strap failed TM1.a, and short spines failed M4.d. Metal1 and Metal2 pads, stacks that start at Metal2 on the resistor terminals, overlapping strap pieces and longer spine ends clear them.

No EXTBlock over the resistors
   Magic writes no EXTBlock layer over an rppd, so the kit's deck did not see the resistors as intended. scripts/extblock.py adds it to the GDS.

Ripple 0.59 dB at ff_hot after extraction
   The first routing ran every spine of the OTA to the cell edge, which put 24 fF on da and 44 fF on nd. The ripple with the core extracted rose to 0.59 dB at ff_hot, over the 0.5 dB limit. Spines now sit near the middle of their net's pins, and the ripple is 0.35 dB.

Whole circuit
-------------

No operating point with en low at ff_cold
   At ff, 1.32 V and 0 C the powered-down circuit had no DC operating point. The filter nodes, vout and the replica's inputs, plates and output connected only through off devices, and gmin stepping, source stepping and the transient fallback all failed. Every filter node is now held at vdd through a 0.15u/10u PMOS while en is low, vout likewise, the replica's OTA output likewise while the replica is off, and the logic holds az high while powered down, which ties the replica's inputs and plates. A PMOS is used because an NMOS of that size with its gate at vss leaks 1 nA at ff_hot, against 3.4 pA for the PMOS.

Operating point before the logic runs
   d_cosim gives 0 on every output until the logic first runs, so the operating point saw az low and the replica's inputs and top plate floating, although en low holds az high in the logic. az and code[5], which reset high, now cross the co-simulation bridge inverted and are restored in the logic's SPICE view, so the operating point sees the reset state.

Operating point at reltol 1e-4
   With the sign-off's reltol of 1e-4, the powered-down operating point still falls back to the transient operating point at tt and ss_cold, although every node has a DC path. At reltol 1e-3 gmin stepping converges at ss_cold, with every held node at the rail, and 1 TOhm on every node does not help at 1e-4, so this is a tolerance limit of the solver and not a floating node. The fallback's 10 us transient starts from the same powered-down state, and en rises only at 20 us. The whole-circuit testbenches now start with the supply rising from 0 V, so no run depends on the powered-down operating point (see below).

Held-code operating point at vcm near 15 mV
   At ss, 1.08 V and 0 C with bcs passives (a crossing), the cal testbench calibrated in 76 cycles to code 19, but the operating point of the held-code AC run failed at reltol 1e-4 in Newton, gmin stepping and source stepping. The 10 us transient fallback then stopped with vcm at 15 mV and vout at 10 mV, far from settled, and the cutoff read 29 Hz. Two of the 16 mismatch samples at tt (samples 8 and 10) read 3524 Hz and 3323 Hz with vout 0.51 V off for the same reason. A nodeset on vcm and vout did not help, a 2 ms transient fallback with a 2 us step stopped with a timestep too small, and reltol 1e-3 converged in Newton with vcm at 0.5987 V. The held-code parts of the cal, noise, restart and drift testbenches now solve their operating point at reltol 1e-3 (the calibration transient keeps 1e-4). At tt that moves the cutoff from 9928.11 Hz to 9927.87 Hz with the core extracted (run with copies of cal.sp that hold code 31, not kept in the project).

Sparse pivoting with eight replica cells
   With the eight-cell replica the cal testbench ran far slower than with one cell. At Sparse's default relative pivot threshold of 1e-3, Newton needed about 24 iterations a time point, and at pivrel=0.5 it needs about two, so the sign-off configuration sets pivrel=0.5. The cal run at tt still takes about 6.5 minutes on one core, above the 4 minutes aimed at.

Slow vcm start-up with eight replica cells
   With az high each replica cell connects its gp node (Cs and Ca, 4.1 pF) to vcm, and cal_sar holds az high while en is low and through its start-up wait, so from power-up vcm_ref charges about 33 pF of gp next to its 15 pF of decoupling. With a 150 nA tail the start-up testbench settled vcm to 1 mV in 371 us at tt (330 us to 457 us at ss_hot, ff_cold and ff_hot_wcs), against 244 us of wait before the first trial. An earlier note here said az rose 1.5 to 2.5 periods after en; that was wrong, and the testbench raised az late, which hid part of the load. The tail is now 450 nA (eighteen units of the 25 nA bias), with the mirror at 12 : 13 to keep the divider's share, and the testbench holds az high and starts every node at 0 V. vcm settles in 129 us to 192 us at the seven corners, and the power of vcm_ref, bias and divider rose from 0.21 uW to 0.57 uW at tt.

Calibration blind to mismatch while vcm still settled
   With the 150 nA tail of vcm_ref, 16 mismatch samples of the cal testbench at tt ended at code 32 in 12 of them, and the calibrated cutoff spread 2.6% (9780 Hz to 10681 Hz, two samples outside 9.5 to 10.5 kHz), more than the split's blocks add up to. Samples 5 and 6, 5% and 7% high at code 32, kept code 32. vcm was still moving when the first trials ran (see the slow vcm start-up above), so the first decisions were taken on an auto-zero and a ramp that followed vcm as well as G. The trials were not probed one by one; the cause is read from the change alone: with the 450 nA tail and nothing else changed, the same samples end at codes 29 and 28, and all 16 lie within 9614 Hz to 10263 Hz.

Calibration two codes low from a kick on vcm
   The first replica returned Ci's top plate to vcm at the start of every reset, so each trial pushed Ci vthr (3.2 pC) into vcm, and a charge-balance capacitor on vcm did not keep the error out of the auto-zero. Calibration picked code 27 at tt and the cutoff was 9431 Hz. Ci is now emptied during az and charged to vthr only after it, the comparator compares the ramp with vthr, and the reset draws nothing from vcm.

Calibrated cutoff 2.7% low
   With the step attenuation at a = 0.680 the reworked replica calibrated to code 29 at tt, and the cutoff was 9731 Hz. The ratio had been set from the replica's block testbenches alone, and in the whole circuit the balance came out 2.7% from the filter's design point. The parts of that error have not been separated. Ca was lengthened from 57.64 um to 60.09 um, which lowers a by 2.75%, and calibration now picks code 31 with the cutoff at 10030 Hz.

Held-code operating point did not converge
   The first held-code AC run left the replica with az, intg and strobe low. Its input and step nodes then had no DC path, its phase latch had two stable states, and ngspice fell back to a transient operating point with vcm at 14 mV (f3db 446 Hz). The logic now holds az high once done is set, which parks the replica in reset with every node defined, and the benches hold the same state.

Control-section comparisons
   In an ngspice control section, ``>`` is an output redirect. The code read-back now uses ``gt``.

Repeated time points
   ngspice writes a breakpoint as two rows with the same time, and the first measurement code refused such records. Repeated times are now kept once, with their last value.

Timestep too small at ss_hot with the core extracted
   The crossings' cal testbench at ss_hot (ss, 1.08 V, 70 C, wcs passives) with the core extracted, run at commit 9d9394f, stopped at 976.891 us with a timestep too small, in the second trial's decision, so none of its figures was measured. A copy of the deck that saved the comparator's nodes (not kept in the project) stopped at the same instant: the ramp was 7.8 mV below vthr, so the comparator was not near balance, and its latch was flipping (o2 at 0.56 V, the NOR latch's outputs near 0.5 V) when the step collapsed. The same testbench on the schematic calibrated to code 46 and ran to its end, and a copy that started from 0 V on every node (uic) ran to its end with the core extracted, which pointed to the operating point the run starts from rather than to the decision. The whole-circuit testbenches now start with the supply rising from 0 V (see below). With that start the cal testbench at ss_hot with the core extracted (``benches/blocks/run benches/cal.sp ss_hot --extracted``, then ``python3 scripts/measure.py cal build/blocks/cal/ss_hot_extracted``) calibrates in 76 cycles and reads 10003.5 Hz, ripple 0.13 dB, 60.1 dB at 30 kHz and 2.94 uW.

No powered-down operating point at ss_cold with the core extracted
   With the 450 nA vcm_ref, the core's sign-off (signoff/core.toml, cal testbench with the core extracted) found no operating point at ss_cold: Newton, gmin stepping, source stepping and the transient fallback all failed with every node at NaN, and the calibration transient did not start. The runner's copy of the same deck (``benches/blocks/run``) passed through the transient fallback, but with the hold-switched filter nodes at 0.45 V instead of vdd, so neither start was a settled powered-down state, and the two differ only in the order of the netlist, which moves Sparse's pivots. A pivot threshold of 0.5, more iterations, more stepping, trapezoidal integration and other fallback steps did not help. Starting from 0 V on every node (uic) calibrated ss_cold but made the Icarus shim report a time reversal at 76.3 us at tt_cold_smallcap and ff_cold.

   The fix is the start that the part itself sees. The cal, thd, noise, sampler and restart testbenches now raise the supply from 0 V to vdd in 5 us with en low, as the datasheet asks of the host. Their operating point is the trivial one at 0 V (it converges in gmin stepping at every corner tried), and the power-down circuits set every held node during the ramp. With that start, ``signoff sim signoff/core.toml cal --corner ss_cold --samples 0`` calibrates to code 31 in 76 cycles and reads 10002.7 Hz with the core extracted, and ``signoff sim signoff/rutlaf.toml cal --corner CORNER --samples 0`` at tt, ff_hot, ff_cold and tt_cold_smallcap reads the cutoff as before to the last printed digit (9923.19, 9865.61, 9877.1 and 10001.8 Hz). Those runs used the 6.5 ms deck with xtrtol of the next entry. The final deck, with the 90-period clock and the 5 ms run, reads the same at tt (9923.19 Hz, 2.969 uW, -6.1201 dB at 1 kHz).

Operating point at 0 V by the transient fallback
   With only the supply rising, the operating point at 0 V still needed the transient fallback at ss_cold (the core's sign-off at commit 207f1d4 noted it), because vin, vthr, vstep and iref were already at their values and the junctions they bias at 0 C leave nodes with almost no conductance. The testbenches now raise every reference and the input's DC level with the supply, so that every node starts at 0 V. The 0 V operating point of the cal, thd, noise, sampler and restart testbenches then converges in Newton at ss_cold, ff_cold and tt with the core extracted, without gmin stepping (copies of each deck that stop at 30 us, run by ``benches/blocks/run`` and not kept).

Sampler at ss_cold from an unsettled operating point
   With the 450 nA vcm_ref, the sampler testbench's held-code tone runs at ss_cold failed to find their operating point in Newton, gmin and source stepping, and after the transient fallback the fixed-load run read 8 kHz over 1 kHz at -3.14 dB against +0.17 dB at tt, so sampled_response read -0.74 dB there. Both tone runs now solve at reltol 1e-3, as the held-code parts of cal, noise, restart and drift do, and the figure is +0.052, +0.056 and +0.064 dB at tt, ss_cold and ff_hot (``signoff sim signoff/rutlaf.toml sampler --corner CORNER --samples 0``). The fixed-load runs read the same at 1e-3 as at 1e-4 to 0.0001 dB at tt and ff_hot, but the switched runs read about 0.04 dB higher (+0.013 and +0.017 dB at 1e-4), so about 0.04 dB of each figure is the looser tolerance, on the side that makes it larger.

Whole-circuit runs past their time-out under load
   The CI run at commit 83adb1a failed because the cal testbench of mismatch sample 1 at tt had not finished after its 15 minutes, beside seven other runs, while alone a cal run took about 6.5 minutes. Two things set the run time. ngspice cuts trtol from 7 to 1 whenever XSPICE code models are in the circuit (its log says "Reducing trtol to 1 for xspice 'A' devices"), and the co-simulated logic brings them in, so the truncation-error control took about a quarter more time points than usual (16262 against 12709 for the 6.5 ms cal run at tt). The free-running clock source also kept breaking the time steps at each of its four corners a period after done had stopped the clock, about 11 points for every edge through the whole tone. The testbenches now set xtrtol to 7, which keeps ngspice's usual value, and the host's clock source stops after 90 periods (the calibration needs 76 and its limit is 80), and the cal run ends at 5 ms, where the 1 kHz tone has had 0.5 ms to settle and two periods to be read. The cal run at tt then takes 8453 time points instead of 16262 and finished in 5.1 minutes beside six other runs, where the old deck had taken 9.4 minutes beside four to six. Its figures did not move (9923.19 Hz, 0.2008 dB, 60.66 dB, 2.969 uW, -6.1201 dB). Mismatch sample 1 at tt finished in about 6 minutes beside six other runs (9883.6 Hz). A tighter attempt, reltol 1e-3 for the calibration transient, was about twice as fast and left every tt figure unchanged, but at ss_cold with the core extracted it stopped with a timestep too small at 216.7 us, with trouble at iref, so it was not kept.

Timestep too small and time reversal at iref
   With xtrtol at 7, two of the 16 mismatch samples of the CI run at commit 207f1d4 gave no figure. Sample 9 stopped at 2.32 ms, as done rose, with a timestep too small and trouble at node iref, and sample 5 stopped at 76.3 us, where run rises, because a step that ngspice rejected had already advanced the Icarus shim, which cannot go back ("time reversal in Icarus Shim VPI"). The reltol 1e-3 attempt above had stopped at iref too. The testbenches fed iref from an ideal 100 nA source onto 10 fF of wire, so the diode's gate was the stiffest node in the circuit. A real reference arrives through a pin with its own output capacitance, and the testbenches now give it 1 pF. Copies of the two samples' decks with that capacitor ran through both instants: sample 5 ran on to 120 us, where the copy ended, and sample 9 calibrated to code 30, the code that the same sample reached in the next CI run without the capacitor.

Restart testbench past its time-out
   The restart testbench (11.4 ms of the whole circuit with the eight-cell replica) had not finished after the 20 minutes that the sign-off gave it, beside seven other runs, and a run of it alone (``signoff sim signoff/rutlaf.toml restart --corner tt --samples 0``) took about 33 minutes. That lone run met all four rows (4 searches, 76 cycles, code step 0, 9923.1 Hz). The cause is the one of the previous entry. With xtrtol at 7 and the rising supply, the same command at commit 7a11625 took 30981 time points and finished its transient in 18.7 minutes beside four to seven other runs, and it met the four rows with the same figures (4 searches, 76 cycles, code step 0, 9923.09 Hz). The time points are spread evenly over the four searches, so the run cannot be much shorter while it holds them, and its time-out is now 30 minutes, the most the sign-off allows.

Time-outs on a slower machine
   ``.ci/run`` on a clean clone of commit f07e4b5, whose only change from 4f3c46a is in the documents, failed in 2801 s on 26 December. The sampler's three runs at tt, ss_cold and ff_hot each had not finished after their 15 minutes, so sampled_response had no figure, and the restart's run took 1790 s of its 30-minute time-out. The same benches took 1.6 to 1.9 times the core-minutes of the run at a6d551a (cal 202.3 against 126.4, thd 49.6 against 31.4, model 6.2 against 3.2), and the model at tt alone (``signoff sim signoff/rutlaf.toml model --corner tt --samples 0``) took 62 s, as long as each of its six runs had taken beside ten others in that CI run, so the machine itself ran slower. Nothing in the circuits or benches had changed. Each configuration now sets patience = 2, which doubles every bench's time-out, so the restart may take 60 minutes and each sampler run 30. CI's own limit of 90 minutes a configuration is unchanged.

Settings moved out of the file that scripts read
   When the restart rows moved into signoff/restart.toml, the cells and simulator options that both configurations use moved into signoff/common/filter.toml, which each includes. The block runner (benches/blocks/run) read the simulator options from signoff/rutlaf.toml's own [spice] table, and the mismatch split took its corner from the one file named by include, so both would have stopped with a missing key. This was found by reading the two scripts before either ran. Both now read the configuration through scripts/configuration.py, which adds the included files as signoff does, and its tests load both configurations.

The logic's hold pin on the sampler's hold node
   The re-tune's new outputs were wired into every whole-circuit testbench under their own names, and vthr's hold took the net name hold. The sampler testbench already named its ADC capacitor's node hold, so the logic's output, and with the code held the testbench's 0 V source for it, sat on the sampled node. In the CI run at commit c6cc923 the sampler read no 1 kHz tone at any of its three corners and sampled_response had no figure. The pin's net is now thr_hold in every testbench. The cal testbench, the only one run after the change, has no node of that name, which is why it passed.

New cells on the top level redrew every mismatch sample
   The three tie cells and three buffers added to circuits/rutlaf.spice for the re-tune pins stand before the analog blocks in the netlist. Each of their transistors draws its own mismatch values from the sampler's sequence, so with the same seeds every analog device of every sample drew new values. This cause was read from the kit's mismatch libraries, which draw with agauss for each instance, and from the order of the netlist; no run with the cells moved was made to confirm it. The CI run at commit c6cc923 gave the same figures at every corner as the run at bb28e28, but a new set of 16 samples: cutoffs from 9548.7 Hz to 10353 Hz (7 outside 2%) against 9614 Hz to 10263 Hz (6 outside), and an output offset of 16.2 mV at most against 7.10 mV. The circuit did not change; the samples did. The new set is the one recorded, and the cells were not moved to bring the old set back.

Real-number model
-----------------

Bias sweep at ss_cold left the DAC off at one code
   The first ``make sweep`` (commit 9899991) stopped at ss_cold, where the model found a tail current of 0.09 nA at code 38. In the model bench's bias sweep at reltol 1e-4, Newton, gmin stepping and source stepping all failed at that code, and ngspice's transient fallback settled with the DAC off. The bench's log check had passed it, because it skips a failed stepping method as the block runner does. Each code is now solved at reltol 1e-3 (every code converges, and the currents move by 0.005% at most against 1e-4), and the bench fails any run whose log shows the transient fallback.

Strings in a case statement
   The model's parameter reader first chose the parameter with a case statement on a string. Icarus 13 compiled it but failed at run time ("Net arg not a signal"), so no parameter was read. The reader now uses an if-else chain.

A cell defined twice in the sign-off's netlist
   The netlist that signoff gives a command bench holds replica_cell twice, once as a listed cell and once inside replica, which includes it. ngspice keeps the first definition, and the bench's netlist reader does the same.

Drift interpolation of a zero figure
   The model first scaled every G and gout by the product of its relative changes with temperature and supply. A parameter set whose gout is zero at the nominal condition then gave 0 / 0, and the model's cutoff came out as NaN. A figure that is zero at the nominal condition now adds the two changes, as vos does.

Cutoff from G read 0.023% high
   The re-tune bench first took the -3 dB point from G at half power (-3.01 dB), while the model's own response and the transistor benches take exactly -3 dB. On the ideal prototype it read 10000.1 Hz against 9997.8 Hz. It now takes exactly -3 dB and agrees with the model's response within 0.007%.

Replica steps and temperature updates slowed the re-tune runs
   The replica was advanced every 50 ns whenever it was powered, which made the limit-cycle search 15 times slower, although nothing reads the ramp during integration. It is now stepped only while the ramp waits for the strobe, and the decisions are unchanged. The ramps then moved the temperature every millisecond, and recomputing every G took 56 s of the slow ramp's run with the clock stopped. The temperature now moves in steps of 0.01 K, and the slow ramp takes 15 s.

Re-tune walk over its stretch limit
   The walk reads 3.15% against the stretch row's 2.5%. The band is centred half a step below the decision point, and the decision point itself lies below 10 kHz, so the cutoff sits up to 2.25% plus one interval's drift under the decision point's cutoff. Narrowing the dead band to 1.45% gave 3.09%, and to 1.0% gave 2.66% with limit cycles at codes 0 to 4. No fix is made in the loop. The dead band stays at 1.5%, and the stretch row is recorded as missed (see Background re-tune in the model's page).

Calibration logic
-----------------

Hold repair out of buffers in the flow
   The first constraints gave the clock 1 ns of uncertainty, which OpenSTA applies to hold checks as well as setup. Every register-to-register hold check was then up to 0.88 ns short at the fast corner, and the flow's repair after the clock tree inserted 105 buffers (89% more area) and stopped at its buffer limit (RSZ-0060). The uncertainty was removed, because the 5% derate and the flow's 0.1 ns hold margin already cover the clock tree. The worst hold slack is now 0.117 ns, with nothing left for the repair to do.

Corner slack report stopped the final step
   report_worst_slack in the flow's OpenROAD takes no corner (STA-0562), so the first corner report ended the final report step with an error. flow/corner_slack.tcl uses sta::worst_slack with -corner.

Testbench edge race at en
   The logic testbench first raised en in the same time step as a rising clock edge, just after the edge that ended its two-cycle pause. The bench counted that edge, while the synchroniser had already taken it or not according to Icarus's order, and the case read 75 cycles instead of 76. en now changes a quarter period away from a clock edge.

Stale az and strobe after a lost clock
   The re-tune logic as first written parked az and strobe on a lost clock only by gating them with the clock-loss flag. Their falling-edge flip-flops kept running, so a clock that returned with a falling edge loaded them from the step that had been abandoned, and once the next rising edge cleared the flag they showed that step for half a period: az low, and strobe high if the clock had stopped at a decision step, with the search already back in its reset state or the pair abandoned. The logic testbench's two clock-loss cases failed on that version (az fell at the first rising edge after the clock returned). The flag now also sets az's flip-flop and clears strobe's asynchronously, as en low does, and both cases pass.

Testbench crash on an array argument
   The re-tune cases first passed their expected codes to a checking function as a dynamic array. Icarus 13 compiled it and crashed with a segmentation fault at the first call, and it refuses unpacked array arguments outright. The codes are now separate arguments.

Re-tune cases started on the previous case's count
   The testbench's wait for done read the count of rising edges in the same time step as the en rise that resets it, before the reset had run. After a case with pairs the old count was over the 120-edge cap, so the wait returned at once and the drift meant for the pairs was applied at the start of the search, which then found the drifted code. Five cases failed. The waits now start 1 ns after they are called.
