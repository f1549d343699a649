vco_core start-up case with a garbled loop gain

Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}
Ibias vdd ibias 100u
Xdut outp outn vtune ibias vdd 0 vco_core

.control
set num_threads=1
set numdgt=7
op
let f_res_ghz = 2.5
print f_res_ghz
echo "loop_gain = 3..5"
.endc
.end
