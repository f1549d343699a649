vco_core oscillation at one tuning voltage

Vdd vdd 0 {vdd}
Vtune vtune 0 {vtune}
Ibias vdd ibias 100u
Xdut outp outn vtune ibias vdd 0 vco_core

* start-up kick
Ikick outn outp pulse(0 200u 0.1n 50p 50p 0.5n 1)

.control
set num_threads=1
set numdgt=7
tran 2.5p 50n 0 2.5p

let vdiff = v(outp) - v(outn)
meas tran vmax max vdiff from=40n to=50n
meas tran vmin min vdiff from=40n to=50n
meas tran isupply avg i(Vdd) from=40n to=50n
let amp_diff_v = (vmax - vmin)/2
let icore_ma = -isupply*1e3

* a core that did not start reads 0 GHz rather than voiding the run
let f_ghz = 0
if amp_diff_v > 0.01
  meas tran tfirst when vdiff=0 rise=1 from=40n to=50n
  meas tran tsecond when vdiff=0 rise=2 from=40n to=50n
  meas tran tlast when vdiff=0 rise=last from=40n to=50n
  let cycles = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
  let f_ghz = cycles/(tlast - tfirst)/1e9
end

print f_ghz
print amp_diff_v
print icore_ma
.endc
.end
