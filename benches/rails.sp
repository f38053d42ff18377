* rails : rail capacitance of the cells without logic
* ==============================================================================
* rails.sp : ucFILL and ucTAP between ramped rails
* ==============================================================================

* each cell has its own supply, ramped from 0 to vdd in 1 ns
vfill vdd_fill 0 pwl(0 0 1n {vdd})
vtap  vdd_tap  0 pwl(0 0 1n {vdd})
xfill vdd_fill 0 ucFILL
xtap  vdd_tap  0 ucTAP

.control
tran 1p 2.5n
meas tran q_fill integ i(vfill) from=0 to=2n
meas tran q_tap  integ i(vtap)  from=0 to=2n
meas tran v_end  find v(vdd_fill) at=2n
let fill_cap_ff  = abs(q_fill) / v_end * 1e15
let tap_cap_ff   = abs(q_tap) / v_end * 1e15
print fill_cap_ff tap_cap_ff
.endc
.end
