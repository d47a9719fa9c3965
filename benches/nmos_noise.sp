ossicle-channel nmos_noise: input noise of one input nMOS of the transconductor at its size and current

.option num_threads=1

vsupply vdd 0 {vdd}

* replica sets the gate voltage for 18.7 uA
ibias vdd gate_replica 18.7u
xreplica gate_replica gate_replica 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4

* copy of the replica gate voltage through a noiseless low-pass of 0.16 Hz, because a plain copy
* would bring the replica's own noise onto the gate
rfilter gate_replica gate_filtered 1meg noisy=0
cfilter gate_filtered 0 1u
ecopy gate_dc 0 gate_filtered 0 1
vinput gate gate_dc dc 0 ac 1

* the four units of one input device, drain held at mid-supply
vdrain drain 0 {vdd/2}
xunit drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4 mult=4

* drain current read through a current-controlled source into a noiseless load
hsense sense 0 vdrain 1
rsense sense 0 1

.control
* 500 kHz, and 200 MHz where flicker is negligible
noise v(sense) vinput lin 2 500k 200meg
setplot noise1
let total_nv = inoise_spectrum[0] * 1e9
let thermal_nv = inoise_spectrum[1] * 1e9
let flicker_nv = sqrt(total_nv^2 - thermal_nv^2)
echo nmos_input_500k_nv = $&total_nv
echo nmos_thermal_nv = $&thermal_nv
echo nmos_flicker_500k_nv = $&flicker_nv
.endc

.end
