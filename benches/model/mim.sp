Rutlaf model parameters, MIM capacitance of the drawn units
.param node1_w=73.03u node1_l=73.03u node2_w=73.03u node2_l=73.03u node3_w=73.03u node3_l=73.03u
.param node4_w=73.03u node4_l=73.03u node5_w=73.03u node5_l=73.03u
.param step_w=30u step_l=30.2u atten_w=30u atten_l=60.09u hold_w=73.03u hold_l=73.03u

* One unit of each, driven alone
vnode1 node1 0 dc 0 ac 1
xnode1 node1 0 cap_cmim w={node1_w} l={node1_l}
vnode2 node2 0 dc 0 ac 1
xnode2 node2 0 cap_cmim w={node2_w} l={node2_l}
vnode3 node3 0 dc 0 ac 1
xnode3 node3 0 cap_cmim w={node3_w} l={node3_l}
vnode4 node4 0 dc 0 ac 1
xnode4 node4 0 cap_cmim w={node4_w} l={node4_l}
vnode5 node5 0 dc 0 ac 1
xnode5 node5 0 cap_cmim w={node5_w} l={node5_l}
vstep step 0 dc 0 ac 1
xstep step 0 cap_cmim w={step_w} l={step_l}
vatten atten 0 dc 0 ac 1
xatten atten 0 cap_cmim w={atten_w} l={atten_l}
vhold hold 0 dc 0 ac 1
xhold hold 0 cap_cmim w={hold_w} l={hold_l}

.control
* Capacitance from the current at 10 kHz
ac lin 1 10k 10k
foreach unit node1 node2 node3 node4 node5 step atten hold
  let farads = imag(-i(v$unit)) / (2 * pi * 1e4)
  echo "mim_{$unit}_f = $&farads"
end
.endc

.end
