ossicle-channel offset: input-referred offset of gm_cell alone at its operating point

.option num_threads=1
* the gate-bias elements are about 100 MOhm, so the default gmin would shift each gate by tens of uV
.option gmin=1e-15

vsupply vdd 0 {vdd}

.include $ROOT/benches/gm_lines.spice
xlines vdd 0 vbn vbp vgn vgp vcmc gm_lines

* inputs at mid-supply, 1 V differential in the ac run
vsource_p source_p 0 dc {vdd/2} ac 0.5
vsource_n source_n 0 dc {vdd/2} ac 0.5 180
rsource_p source_p inp 500
rsource_n source_n inn 500

* outputs held at mid-supply, hold released
vheld_p outp 0 {vdd/2}
vheld_n outn 0 {vdd/2}
vhold hold_drive 0 0
rhold hold_drive hold 1k

xgm vdd 0 inp inn outp outn vbn vbp vgn vgp vcmc hold gm_cell

.control
op
let difference = i(vheld_p) - i(vheld_n)
let common = (i(vheld_p) + i(vheld_n)) / 2
set difference = $&difference
set common = $&common

* transconductance through the coupling capacitors, which pass no dc
ac lin 1 250k 250k
let g1 = real(i(vheld_p) - i(vheld_n))
let difference = $difference
let common = $common
print difference common g1 > offset.txt
.endc

.end
