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
     - see below
   * - core
     - 1.13%
     -
   * - replica
     - 1.78%
     -
   * - bias
     - 0.46%
     -
   * - comparator
     - 0.00%
     -
   * - vcm_ref
     - 0.02%
     -
   * - logic interface cells
     - failed in sample 6 (the other seven all 9916 Hz)
     -
   * - Blocks in squares
     - 2.16%
     -
   * - core load mirrors
     - 0.78%
     -
   * - core output mirrors
     - 0.29%
     -
   * - core input pair and degeneration
     - 0.83%
     -
   * - core tails
     - 0.54%
     -
   * - core capacitors, resistors and holds
     - 0.01%
     -
   * - Core parts in squares
     - 1.29%
     -

The first column is the circuit with one replica cell (commit 18825a4), split with ``python3 scripts/mismatch_split.py --parallel 2``, which is what ``make mismatch-split`` runs with two simulations at once instead of three. Its samples ranged from 9649 Hz to 10374 Hz with every block live. The logic interface cells failed at sample 6 with a timestep too small at 641 us, which is a convergence failure of that one run, so the target failed. Their other seven samples all gave 9916 Hz, the same as the nominal code, and their share is read as zero in the sum.

The blocks add up to 2.16% in squares against 2.31% for the whole, and the core's parts to 1.29% against 1.13% for the core. Both agree within the uncertainty of eight samples. The replica was the largest share. Within the core the load mirrors and the input pair are the largest parts, and the tails and output mirrors follow.
