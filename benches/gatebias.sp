gm_cell gate bias error

.option num_threads=1
* lower gmin because its shunt current at a 0.6 V gate would be as large as the leakage measured here
.option gmin=1e-15

vsupply vdd 0 {vdd}

.include $ROOT/benches/gm_lines.spice
xlines vdd 0 vbn vbp vgn vgp vcmc gm_lines

* inputs, outputs and hold
vsource_p source_p 0 {vdd/2}
rsource_p source_p inp 500
vsource_n source_n 0 {vdd/2}
rsource_n source_n inn 500
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}
vhold hold_drive 0 0
rhold hold_drive hold 1k

xgm vdd 0 inp inn outp outn vbn vbp vgn vgp vcmc hold gm_cell

* each gate forced to its bias line
vforce_np xgm.nmos_gate_p vgn 0
vforce_nn xgm.nmos_gate_n vgn 0
vforce_pp xgm.pmos_gate_p vgp 0
vforce_pn xgm.pmos_gate_n vgp 0

.control
tran 10n 2u
meas tran leak_np avg i(vforce_np) from=0.5u to=2u
meas tran leak_nn avg i(vforce_nn) from=0.5u to=2u
meas tran leak_pp avg i(vforce_pp) from=0.5u to=2u
meas tran leak_pn avg i(vforce_pn) from=0.5u to=2u
set leak_np = $&leak_np
set leak_nn = $&leak_nn
set leak_pp = $&leak_pp
set leak_pn = $&leak_pn

* element resistance from a 2 mV step of each forcing source
alter vforce_np dc = 1m
alter vforce_nn dc = 1m
alter vforce_pp dc = 1m
alter vforce_pn dc = 1m
op
set high_np = $&i(vforce_np)
set high_nn = $&i(vforce_nn)
set high_pp = $&i(vforce_pp)
set high_pn = $&i(vforce_pn)
alter vforce_np dc = -1m
alter vforce_nn dc = -1m
alter vforce_pp dc = -1m
alter vforce_pn dc = -1m
op
let r_np = abs(2m/($high_np - i(vforce_np)))
let r_nn = abs(2m/($high_nn - i(vforce_nn)))
let r_pp = abs(2m/($high_pp - i(vforce_pp)))
let r_pn = abs(2m/($high_pn - i(vforce_pn)))

let error_n = 1000*abs($leak_np*r_np)
if 1000*abs($leak_nn*r_nn) > error_n
  let error_n = 1000*abs($leak_nn*r_nn)
end
let error_p = 1000*abs($leak_pp*r_pp)
if 1000*abs($leak_pn*r_pn) > error_p
  let error_p = 1000*abs($leak_pn*r_pn)
end
let element = r_np
foreach other r_nn r_pp r_pn
  if $other < element
    let element = $other
  end
end
let element = element/1e6

echo "gate_error_n_mv = $&error_n"
echo "gate_error_p_mv = $&error_p"
echo "element_mohm = $&element"
.endc
.end
