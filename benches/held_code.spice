* Rutlaf logic pins with the code held

vrun run 0 {vdd}
vrep_on rep_on 0 0
vaz az 0 {vdd}
vintg intg 0 0
vstrobe strobe 0 0
vstep_low step_low 0 0
vstep_high step_high 0 0
vthr_hold thr_hold 0 0
vdone done 0 {vdd}
vcode5 code5 0 {vdd*(floor(held_code/32)-2*floor(held_code/64))}
vcode4 code4 0 {vdd*(floor(held_code/16)-2*floor(held_code/32))}
vcode3 code3 0 {vdd*(floor(held_code/8)-2*floor(held_code/16))}
vcode2 code2 0 {vdd*(floor(held_code/4)-2*floor(held_code/8))}
vcode1 code1 0 {vdd*(floor(held_code/2)-2*floor(held_code/4))}
vcode0 code0 0 {vdd*(held_code-2*floor(held_code/2))}
