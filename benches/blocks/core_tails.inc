* Core tail currents

* Feed each ib pin at its unit count, 3.125 nA a unit at the centre code
* tail_scale, a global parameter of the deck, scales all ten together.
.subckt core_tails ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 vdd
.param unit={3.125n*tail_scale}
ibt1 vdd ib_t1 {12*unit}
ib12 vdd ib_12 {12*unit}
ib21 vdd ib_21 {10*unit}
ib23 vdd ib_23 {10*unit}
ib32 vdd ib_32 {7*unit}
ib34 vdd ib_34 {7*unit}
ib43 vdd ib_43 {10*unit}
ib45 vdd ib_45 {10*unit}
ib54 vdd ib_54 {12*unit}
ibt5 vdd ib_t5 {12*unit}
.ends core_tails
