ossicle-channel gm_noise: differential input-referred noise of gm_cell alone at 500 kHz, source excluded

.option num_threads=1
.option gmin=1e-15

vsupply vdd 0 {vdd}

.include $ROOT/benches/gm_lines.spice
xlines vdd 0 vbn vbp vgn vgp vcmc gm_lines

* differential drive through 500 ohm a side, whose noise is left out
vdrive drive 0 dc 0 ac 1
evcm mid 0 vdd 0 0.5
esource_p source_p mid drive 0 0.5
esource_n source_n mid drive 0 -0.5
rsource_p source_p inp 500 noisy=0
rsource_n source_n inn 500 noisy=0

* outputs held at mid-supply, hold released
vheld_p outp mid 0
vheld_n outn mid 0
vhold hold_drive 0 0
rhold hold_drive hold 1k

xgm vdd 0 inp inn outp outn vbn vbp vgn vgp vcmc hold gm_cell

* differential output current as a voltage
hsense_p sense sense_mid vheld_p 1
hsense_n sense_mid 0 vheld_n -1

* known case beside the cell: an ideal transconductor behind the same drive with noisy 500 ohm sources,
* which must read sqrt(4kT * 1 kOhm), 4.07 nV/rtHz at 27 C
rcheck_p source_p check_p 500
rcheck_n source_n check_n 500
gcheck 0 check_out check_p check_n 1m
rcheck_out check_out 0 1k noisy=0
btemperature temperature 0 v=temper

.control
op
let kelvin = v(temperature) + 273.15
let expected_nv = sqrt(4 * 1.380649e-23 * kelvin * 1000) * 1e9
set expected_nv = $&expected_nv

* 500 kHz, and 200 MHz where flicker noise is negligible
* each noise run leaves a spectrum plot and an integrated one, so the second spectrum is noise3
noise v(sense) vdrive lin 2 500k 200meg
setplot noise1
let total_nv = inoise_spectrum[0] * 1e9
let floor_nv = inoise_spectrum[1] * 1e9
let flicker_nv = sqrt(total_nv^2 - floor_nv^2)
echo gm_input_500k_nv = $&total_nv
echo gm_floor_nv = $&floor_nv
echo gm_flicker_500k_nv = $&flicker_nv

noise v(check_out) vdrive lin 1 500k 500k
setplot noise3
let check_nv = inoise_spectrum * 1e9
let expected_nv = $expected_nv
let check_error_pct = 100 * (check_nv - expected_nv) / expected_nv
echo source_check_nv = $&check_nv
echo source_check_error_pct = $&check_error_pct
.endc

.end
