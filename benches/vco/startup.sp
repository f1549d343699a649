vco_core start-up loop gain at the operating point, from port admittances

Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}
Ibias vdd ibias 100u
Xdut outp outn vtune ibias vdd 0 vco_core

* test currents into the tank nodes
Idm outn outp dc 0 ac 1
Icmp 0 outp dc 0 ac 0
Icmn 0 outn dc 0 ac 0

* the tail is held at AC ground because otherwise it degenerates the NMOS pair in the common mode,
* and the loop gain reads several times too high or even negative
Chold xdut.tail 0 1u

* Each tank node's conductance G is the real part of its admittance at f_res, where the bias-on
* differential admittance turns real, with a differential (G_dm) or common-mode (G_cm) drive. The
* pairs add +gm to a node in the common mode and -gm in the differential mode. Their output
* conductance and the varactors appear alike in both, and the coil (differential only) drops out
* between bias on and bias off. Per node:
*   g_active = ((G_cm - G_dm) bias on - (G_cm - G_dm) bias off) / 2
*   g_tank = G_dm bias on + g_active
*   loop_gain = g_active / g_tank
* In "Optimizing LC VCO Performances Through a Heuristic", section 4.2.1, this is g_active =
* (gm_n + gm_p)/2 (eq. 11) and g_tank = ((gds_n + gds_p) + g_v + g_L)/2 (eq. 12, with the pairs'
* gds for lambda I/2), and the limit of 2 is alpha_min (eq. 10). g_active and g_tank are printed
* as those differential figures, the node values over 2.

.control
set num_threads=1
set numdgt=7

* bias on, differential
op
ac lin 1601 1g 5g
let ydm = 2/(v(outp) - v(outn))
let yimag = imag(ydm)
let yreal = real(ydm)
meas ac f_res when yimag=0
meas ac g_dm_on find yreal at=f_res
set dm_on = $curplot

* bias on, common mode
alter Idm acmag=0
alter Icmp acmag=1
alter Icmn acmag=1
ac lin 1601 1g 5g
let yreal = real(1/v(outp))
meas ac g_cm_on find yreal at={$dm_on}.f_res
set cm_on = $curplot

* bias off, common mode
* the supply goes down with the bias because the tail alone leaks 6 uA at ff_85, which leaves
* the pairs a gm that reads g_active low and the loop gain up to 5% high
alter Ibias dc=0
alter Vdd dc=0
op
ac lin 1601 1g 5g
let yreal = real(1/v(outp))
meas ac g_cm_off find yreal at={$dm_on}.f_res
set cm_off = $curplot

* bias off, differential
alter Idm acmag=1
alter Icmp acmag=0
alter Icmn acmag=0
ac lin 1601 1g 5g
let yreal = real(2/(v(outp) - v(outn)))
meas ac g_dm_off find yreal at={$dm_on}.f_res

* figures
let active = (({$cm_on}.g_cm_on - {$dm_on}.g_dm_on) - ({$cm_off}.g_cm_off - g_dm_off))/2
let tank = {$dm_on}.g_dm_on + active
let loop_gain = active/tank
let g_active = active/2
let g_tank = tank/2
let f_res_ghz = {$dm_on}.f_res/1e9
print f_res_ghz
print g_active
print g_tank
print loop_gain
.endc
.end
