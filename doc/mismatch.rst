Cutoff mismatch
===============

Calibration measures the replica's G against the clock and sets one tuning current for every OTA, so a common shift of every G is removed. What is left after calibration is what the replica cannot see: the core's OTAs against the replica's, the bank groups against each other, and the decision threshold. This page splits that spread by block, so that you can see where the area goes.

How the split is made
---------------------

Run the split from the project root::

    make mismatch-split

It takes the cal testbench at tt over samples 1 to 8 of the sign-off (the first eight of the 16 that the f3db_mismatch row runs) and reports one sigma of the calibrated cutoff (cal.f3db_hz) over the mean. It runs once with every block live and once for each block alone. For a block alone it writes copies of every netlist under build/mismatch, in which each kit device (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, rhigh) carries mm_ok, set to 1 inside the block and 0 everywhere else. The product's netlists are never changed. The logic interface cells (sg13g2_buf_1 and sg13g2_inv_1 in rutlaf) are copied from the PDK under other names so that they take the same flag. Each run goes through ``signoff sim`` with a configuration written beside the copies, which holds one stretch row with no limit on cal.f3db_hz and the sign-off's own corner, models and options. Three simulations run at once unless ``--parallel`` asks for up to eight, each on one thread.

Within the core the OTA's devices are split into four groups by name: the load mirrors (XMP), the output mirrors (XMN), the input pair with the triode degeneration (XMIA, XMIB, XMDA, XMDB) and the tails with their reference (XMR, XMT). A fifth group holds the core's own capacitors, resistors and power-down holds. The ``ota`` definition takes one flag a group, so the core and the replica can use the same cell with different live groups.

Before it simulates anything, the script checks the kit on a small deck of its own. A quiet instance (mm_ok=0) must leave the draws of the live instances exactly as if it were absent, a quiet MOS or MIM must equal the plain models, and a flag handed down through two levels of subcircuit must switch the device. A quiet rppd or rhigh is not the plain models' value (its current is 0.19% and 1.70% lower), because the PDK's resistor mismatch adds one standard deviation by default. That offset is the same in every sample, so it adds no spread.

A sample that fails, or a block that lacks any of its eight values, fails the target. The script still prints the blocks that finished.

Reading the results
~~~~~~~~~~~~~~~~~~~

Because a quiet instance draws nothing, the live devices of a block take other random numbers than in the whole run at the same seed. The samples are therefore not matched one for one, and the shares can be compared with the whole only as sigmas. A sigma from eight samples has a relative uncertainty of about 27% (one sigma), so a sum in squares that lands within that of the whole is a match. The 6-bit code adds a quantisation error of up to half a step (0.75%) to every sample, which the whole and the larger shares contain and the small shares do not.

Results
-------

Every figure comes from the schematic at tt, with junction areas and estimated wire loads, with the calibration logic co-simulated in Icarus.

.. list-table:: Share of the calibrated cutoff's spread, one sigma over eight samples
   :header-rows: 1

   * - Block
     - One replica cell
     - Eight replica cells
   * - Every block
     - 2.31%
     - 1.91%
   * - core
     - 1.13%
     - 1.27% (seven samples)
   * - replica
     - 1.78%
     - 0.57% (seven samples)
   * - bias
     - 0.46%
     - 0.30%
   * - buffer
     - (not built)
     - 0.00%
   * - comparator
     - 0.00%
     - not rerun
   * - vcm_ref
     - 0.02%
     - not rerun
   * - logic interface cells
     - failed in sample 6 (the other seven all 9916 Hz)
     - not rerun
   * - Blocks in squares
     - 2.16%
     - 1.42% (the blocks run)
   * - core load mirrors
     - 0.78%
     - not rerun
   * - core output mirrors
     - 0.29%
     - not rerun
   * - core input pair and degeneration
     - 0.83%
     - not rerun
   * - core tails
     - 0.54%
     - not rerun
   * - core capacitors, resistors and holds
     - 0.01%
     - not rerun
   * - Core parts in squares
     - 1.29%
     -

The first column is the circuit with one replica cell (commit 18825a4), split with ``python3 scripts/mismatch_split.py --parallel 2``, which is what ``make mismatch-split`` runs with two simulations at once instead of three. Its samples ranged from 9649 Hz to 10374 Hz with every block live. The logic interface cells failed at sample 6 with a timestep too small at 641 us, which is a convergence failure of that one run, so the target failed. Their other seven samples all gave 9916 Hz, the same as the nominal code, and their share is read as zero in the sum.

The blocks add up to 2.16% in squares against 2.31% for the whole, and the core's parts to 1.29% against 1.13% for the core. Both agree within the uncertainty of eight samples. The replica was the largest share. Within the core the load mirrors and the input pair are the largest parts, and the tails and output mirrors follow.

The second column is the circuit with eight replica cells and the 450 nA vcm_ref (the circuits of commit 74c3995, which later commits leave as they are), split with ``python3 scripts/mismatch_split.py --out build/mismatch --blocks core,replica,bias,buffer --parallel 5``. The other blocks were not rerun. Their shares were 0.02% or less with one cell; the comparator and the interface cells have not changed since, but vcm_ref has (its tail and mirror), so its share with the new vcm_ref is not known. Its "every block" figure is not from the split but from samples 1 to 8 of the sign-off's own mismatch run, ``signoff sim signoff/rutlaf.toml cal --corner tt --samples 16``, which uses the product's netlists at the same seeds (9614 Hz to 10116 Hz over those eight). In the split, sample 4 of the core and sample 7 of the replica gave no value: ngspice had not finished after the bench's 15 minutes, while the machine ran eight other simulations beside them. Their shares are taken over the seven samples that finished, and the script itself reported the target as failed.

The blocks now add up to 1.42% in squares against 1.91% for the whole. That is at the edge of what eight samples resolve (the whole's sigma has a relative uncertainty of about 27%), and it is not a match to rely on: the 6-bit code rounds each sample to a step of 1.5%, so shares that are each below a step do not add in squares, and the replica's share (one sample in seven moved by one code) says more about where its samples fell against the code boundaries than about its G. The core is now the largest share, as calibration cannot see it. The next step would be larger load mirrors and input pairs in the core, which means drawing the core again.

Over all 16 samples of that run the calibrated cutoff lies within 9614 Hz to 10263 Hz (sigma 202 Hz, 2.04% of the mean 9917 Hz), so the f3db_mismatch row (9.5 kHz to 10.5 kHz) is met. The 1.3% aimed at is not reached, and the 2% stretch row (f3db_2pct_mismatch) misses with 6 of 16 outside 9.8 kHz to 10.2 kHz. The mean sits 0.8% below 10 kHz because the nominal part calibrates to code 31 (9923 Hz), a step below code 32 (10071 Hz).

The sign-off's 16 samples have since been redrawn. The cells added to the top level for the re-tune's pins take their own random values before the analog blocks, so at the same seeds every analog device draws new values (doc/failures.rst). In the CI run at commit a6d551a the calibrated cutoff lies within 9549 Hz to 10353 Hz over the 16 samples (sigma 218 Hz, 2.18% of the mean 9991 Hz), with codes 28 to 36, and 7 of 16 outside 9.8 kHz to 10.2 kHz. The row is met, with its worst sample 2.3 sigma from the lower limit. The new mean lies within 0.1% of 10 kHz, while the old one lay 0.8% below, so the offset of the mean seen before was largely the draw. The split above was made on the old draw and has not been rerun.

The DC gain spreads as well (cal.gain_1k_db from -6.99 dB to -5.51 dB, sigma 0.43 dB, against -6.12 dB nominal, over the old draw; -7.01 dB to -5.19 dB, sigma 0.46 dB, over the new one). The leapfrog's gain at low frequency is set by ratios of different OTAs' G, so the same core mismatch that spreads the cutoff moves it, and calibration, which scales every G together, cannot remove it. The gain rows are judged at the nominal corners only.
