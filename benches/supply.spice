* Rutlaf testbench supply and references

* Raise the supply and every reference from 0 V with en low, as at power-up
* The run then starts from the operating point with every node at 0 V, and the power-down circuits
* set every held node themselves. A held-code run (hold = 1) starts with them at their values.
vsupply vdd 0 dc {vdd} pwl(0 {hold*vdd} {tramp} {vdd})
iiref 0 iref dc 100n pwl(0 {hold*100n} {tramp} 100n)
* The reference's output capacitance and its wire to the pin
ciref iref 0 1p
vstep_source step_source 0 dc 50m pwl(0 {hold*50m} {tramp} 50m)
rstep step_source vstep 1k
vthr_source thr_source 0 dc 400m pwl(0 {hold*400m} {tramp} 400m)
rthr thr_source vthr 10k
