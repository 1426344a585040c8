* Replica testbench fixture

* Feed the supplies and references
* The deck sets ibias, vthr_level and vstep_level, and drives az_l and intg_l.
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
ibias_rep vdd ib {ibias}
vcm_source vcm_s 0 0.6
rcm vcm_s vcm 10k
ccm vcm 0 7p
vthr_source thr_s 0 {vthr_level}
rthr thr_s vthr 10k
vstep_source step_s 0 {vstep_level}
rstep step_s vstep 1k

* Buffer the phases through kit cells
xaz_buf az az_l vddl 0 sg13g2_buf_1
xaz_inv azb az_l vddl 0 sg13g2_inv_1
xintg_buf intg intg_l vddl 0 sg13g2_buf_1
xintg_inv intgb intg_l vddl 0 sg13g2_inv_1

* Load the replica with the comparator, strobe held low
xreplica ramp vcm vthr vstep ib az azb intg intgb vdd vdd 0 replica
xcomparator vthr ramp 0 decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1
xwire ramp 0 cparasitic c=10f
