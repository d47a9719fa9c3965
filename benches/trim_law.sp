replica_bias trim law over all codes

.option num_threads=1

.param bit0=0 bit1=0 bit2=0 bit3=1

vsupply vdd 0 {vdd}
venable en_drive 0 {vdd}
renable en_drive en 1k

* in operation, hold released
vhold hold_drive 0 0
rhold hold_drive hold 1k

* trim code
vtrim0 trim0_drive 0 {vdd*bit0}
vtrim1 trim1_drive 0 {vdd*bit1}
vtrim2 trim2_drive 0 {vdd*bit2}
vtrim3 trim3_drive 0 {vdd*bit3}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k

* 16 mhz phases, phi2 and phi4 of the 64 mhz clock
vphia phia_drive 0 pulse(0 {vdd} 15.625n 100p 100p 15.0n 62.5n)
vphib phib_drive 0 pulse(0 {vdd} 46.875n 100p 100p 15.0n 62.5n)
vphia_b phia_b_drive 0 pulse({vdd} 0 15.625n 100p 100p 15.0n 62.5n)
vphib_b phib_b_drive 0 pulse({vdd} 0 46.875n 100p 100p 15.0n 62.5n)
rphia phia_drive phia 200
rphib phib_drive phib 200
rphia_b phia_b_drive phia_b 200
rphib_b phib_b_drive phib_b 200

xbias vdd 0 en hold trim0 trim1 trim2 trim3 vbn vbp vgn vgp vcmc_nom vcm phia phia_b phib phib_b replica_bias

* next-stage gates
cvbn vbn 0 0.2p
cvbp vbp 0 0.2p
cvgn vgn 0 0.2p
cvgp vgp 0 0.2p
cvcmc vcmc_nom 0 0.1p
cvcm vcm 0 1p

* the reference has no dc operating point, so its loop nodes are held near it for the op
.ic v(xbias.source)=0.055 v(xbias.mirror)={vdd-1.14} v(xbias.sample)=0
.nodeset v(xbias.gate_ref)=0.64 v(vbn)=0.64 v(vbp)=0.69 v(vgn)=0.93 v(vgp)=0.47 v(vcmc_nom)=0.58 v(xbias.balance)=0.9 v(vcm)=0.9

.save @m.xbias.xreplica_n_top.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xbias.xreplica_n_top.msky130_fd_pr__nfet_01v8_lvt[gm]
.save @m.xbias.xreplica_p_top.msky130_fd_pr__pfet_01v8[gm]

.control
let codes = 16
let current_ua = vector(codes)
let g1_us = vector(codes)
let code = 0
let failed = 0
while code < codes
  let rest = code
  let bit = 0
  while bit < 4
    let level = rest - 2 * floor(rest / 2)
    alterparam bit{$&bit} = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  reset
  tran 1n 3u 0 1n
  let in = @m.xbias.xreplica_n_top.msky130_fd_pr__nfet_01v8_lvt[id]
  let gn = @m.xbias.xreplica_n_top.msky130_fd_pr__nfet_01v8_lvt[gm]
  * the pmos replica has twice the cell's units
  let gp = @m.xbias.xreplica_p_top.msky130_fd_pr__pfet_01v8[gm] / 2
  let g1 = gn + gp
  let in_avg = 0
  let g1_avg = 0
  meas tran in_avg avg in from=2.5u to=3u
  meas tran g1_avg avg g1 from=2.5u to=3u
  if in_avg le 0 or g1_avg le 0
    let failed = failed + 1
  end
  let current_ua[code] = in_avg * 1e6
  let g1_us[code] = g1_avg * 1e6
  let value = current_ua[code]
  echo code_{$&code}_ua = $&value
  let value = g1_us[code]
  echo code_{$&code}_g1_us = $&value
  let code = code + 1
end

* gain follows the g1 proxy, and the replicas are cell-sized
let gain_db = db(g1_us)
let span_low = abs(gain_db[8] - gain_db[0])
let span_high = abs(gain_db[15] - gain_db[8])
let steps = gain_db[1,15] - gain_db[0,14]
let step_max = vecmax(abs(steps))
let monotonic = (vecmin(steps) gt 0) and (failed eq 0)
echo trim_span_low_db = $&span_low
echo trim_span_high_db = $&span_high
echo trim_step_max_db = $&step_max
echo trim_monotonic = $&monotonic
.endc

.end
