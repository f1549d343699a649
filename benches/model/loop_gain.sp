vco_core small-signal loop gain at the operating point, schematic only

Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}
Ibias vdd ibias 100u
Xdut outp outn vtune ibias vdd 0 vco_core
Iac outn outp dc 0 ac 1

* g_active is read from the pairs' gm by device name, which only the schematic keeps
.control
set num_threads=1
set numdgt=7
op
let gm_n = @n.xdut.xm1.nsg13_lv_nmos[gm]
let gm_p = @n.xdut.xm3.nsg13_lv_pmos[gm]
let cm = v(outp)
let v_tail = v(xdut.tail)

* net differential conductance at the bias-on resonance
ac lin 801 1g 5g
let ydiff = 1/(v(outp) - v(outn))
let yimag = imag(ydiff)
let yreal = real(ydiff)
meas ac f_res when yimag=0
meas ac g_net find yreal at=f_res

let g_active = (op1.gm_n + op1.gm_p)/2
let g_tank = g_net + g_active
let loop_gain = g_active/g_tank
let f_res_ghz = f_res/1e9
let cm = op1.cm
let v_tail = op1.v_tail
print cm
print v_tail
print f_res_ghz
print g_active
print g_tank
print loop_gain
.endc
.end
