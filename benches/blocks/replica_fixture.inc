* Replica testbench fixture

* Feed the supplies and references
* The deck sets ibias, vthr_level and vstep_level, and drives az_l and intg_l. Each of the
* eight cells takes ibias.
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
ibias_rep1 vdd ib1 {ibias}
ibias_rep2 vdd ib2 {ibias}
ibias_rep3 vdd ib3 {ibias}
ibias_rep4 vdd ib4 {ibias}
ibias_rep5 vdd ib5 {ibias}
ibias_rep6 vdd ib6 {ibias}
ibias_rep7 vdd ib7 {ibias}
ibias_rep8 vdd ib8 {ibias}
vcm_source vcm_s 0 0.6
rcm vcm_s vcm 10k
ccm vcm 0 7p
vthr_source thr_s 0 {vthr_level}
rthr thr_s vthr 10k
vstep_source step_s 0 {vstep_level}
rstep step_s vstep 1k

* Pivot as the sign-off does, since the eight cells are slow to converge with sparse's default
.option pivrel=0.5

* Buffer the phases through kit cells
xaz_buf az az_l vddl 0 sg13g2_buf_1
xaz_inv azb az_l vddl 0 sg13g2_inv_1
xintg_buf intg intg_l vddl 0 sg13g2_buf_1
xintg_inv intgb intg_l vddl 0 sg13g2_inv_1

* Load the replica with the comparator, strobe held low
xreplica ramp vcm vthr vstep ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 az azb intg intgb vdd vdd 0 replica
xcomparator vthr ramp 0 decision vdd 0 comparator
xload decision_buffered decision vddl 0 sg13g2_buf_1
xwire ramp 0 cparasitic c=10f
