majlad start-up: every bias within 1 % of its final value and at its operating point, four power-up cases at codes 0, 16 and 31
.include benches/fixture.spice
.param tvcm=-1u thold=0
bvcm vcm_src 0 v = vref*min(1, max(0, (time - tvcm)/1u))
vsp sp 0 {incm}
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

* xdut.lt is the servo output (vtune): majlad joins that port pair as net lt
* bench switch that holds the bias core's beta multiplier off (its PMOS gates at VDD) until thold
bhold hold 0 v = time < thold ? 1 : 0
shold xdut.xcore.xbias.pgate vdd hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
* cases: 10 us ramp; 10 us ramp with vcm 20 us late; 10 ms ramp; full VDD with the core held off 30 us
let tramps = 0*vector(4)
let tramps[0] = 10u
let tramps[1] = 10u
let tramps[2] = 10m
let tramps[3] = 1n
let tvcms = 0*vector(4)
let tvcms[0] = -1u
let tvcms[1] = 30u
let tvcms[2] = -1u
let tvcms[3] = -1u
let starts = 0*vector(4)
let starts[3] = 1
let holds = 0*vector(4)
let holds[3] = 30u
let origins = 0*vector(4)
let origins[0] = 10u
let origins[1] = 10u
let origins[2] = 10m
let origins[3] = 30u
let worst = 0*vector(4)
let worst = worst - 1
let worst_final = 0*vector(4)
let worst_final = worst_final - 1
let reference = 0*vector(9)
let op_good = 1

* k and t0 live in the constants plot, because the operating point below opens a plot of its own
let k = 0
let t0 = 0

foreach code 0 16 31
  * operating point at this code with vcm present and the core free, the reference for every case's end
  alterparam code = $code
  alterparam tvcm = -1u
  alterparam thold = 0
  reset
  save vdd outp outn xdut.xcore.vbn xdut.xcore.vcn xdut.xcore.vcc xdut.xcore.vcp xdut.lt xdut.xcore.x1p xdut.xcore.x1n xdut.xcore.x3p xdut.xcore.x3n xdut.xcore.x5p xdut.xcore.x5n
  op
  let reference[0] = v(xdut.xcore.vbn)
  let reference[1] = v(xdut.xcore.vcn)
  let reference[2] = v(xdut.xcore.vcc)
  let reference[3] = v(xdut.xcore.vcp)
  let reference[4] = v(xdut.lt)
  let reference[5] = (v(outp) + v(outn))/2
  let reference[6] = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n))/2
  let reference[7] = (v(xdut.xcore.x3p) + v(xdut.xcore.x3n))/2
  let reference[8] = (v(xdut.xcore.x5p) + v(xdut.xcore.x5n))/2
  let op_vbn = reference[0]
  let op_vtune = reference[4]
  if op_vbn lt 0.3
    let op_good = 0
  end
  echo "op code $code vbn $&op_vbn vtune $&op_vtune"

  let k = 0
  while k < 4
    let tr = tramps[k]
    let tv = tvcms[k]
    let vs = starts[k]
    let th = holds[k]
    let t0 = origins[k]
    let tstop = t0 + 150u
    let tmax = tstop/3000
    alterparam code = $code
    alterparam tramp = $&tr
    alterparam tvcm = $&tv
    alterparam vstart = $&vs
    alterparam thold = $&th
    reset
    save vdd outp outn xdut.xcore.vbn xdut.xcore.vcn xdut.xcore.vcc xdut.xcore.vcp xdut.lt xdut.xcore.x1p xdut.xcore.x1n xdut.xcore.x3p xdut.xcore.x3n xdut.xcore.x5p xdut.xcore.x5n
    tran $&tmax $&tstop 0 $&tmax
    let last = length(time) - 1
    let late = 0
    foreach net xdut.xcore.vbn xdut.xcore.vcn xdut.xcore.vcc xdut.xcore.vcp xdut.lt
      let bad = abs(v($net)/v($net)[last] - 1) gt 0.01
      let tl = vecmax(bad*time)
      let late = (tl gt late)*tl + (tl le late)*late
    end
    let cmo = (v(outp) + v(outn))/2
    let cm1 = (v(xdut.xcore.x1p) + v(xdut.xcore.x1n))/2
    let cm3 = (v(xdut.xcore.x3p) + v(xdut.xcore.x3n))/2
    let cm5 = (v(xdut.xcore.x5p) + v(xdut.xcore.x5n))/2
    foreach cm cmo cm1 cm3 cm5
      let bad = abs($cm/$cm[last] - 1) gt 0.01
      let tl = vecmax(bad*time)
      let late = (tl gt late)*tl + (tl le late)*late
    end
    let settle = late - t0
    let settle = abs((settle gt 0)*settle)
    let worst[k] = (settle gt worst[k])*settle + (settle le worst[k])*worst[k]

    * final state against the operating point, worst relative error over the same nets
    let final = 0*vector(9)
    let final[0] = v(xdut.xcore.vbn)[last]
    let final[1] = v(xdut.xcore.vcn)[last]
    let final[2] = v(xdut.xcore.vcc)[last]
    let final[3] = v(xdut.xcore.vcp)[last]
    let final[4] = v(xdut.lt)[last]
    let final[5] = cmo[last]
    let final[6] = cm1[last]
    let final[7] = cm3[last]
    let final[8] = cm5[last]
    let final_err = vecmax(abs(final/reference - 1))
    let worst_final[k] = (final_err gt worst_final[k])*final_err + (final_err le worst_final[k])*worst_final[k]
    let vtune_end = final[4]
    let vbn_end = final[0]
    echo "case $&k code $code settle $&settle vtune $&vtune_end vbn $&vbn_end final_err $&final_err"
    let k = k + 1
  end
end

let settle_ramp_us = worst[0]*1e6
let settle_late_vcm_us = worst[1]*1e6
let settle_slow_ramp_us = worst[2]*1e6
let settle_forced_us = worst[3]*1e6
let settle_us = vecmax(worst)*1e6
print settle_ramp_us settle_late_vcm_us settle_slow_ramp_us settle_forced_us settle_us

* An operating point without the bias running is no reference, so no final-state figure is printed then.
if op_good gt 0
  let final_ramp_pct = worst_final[0]*100
  let final_late_vcm_pct = worst_final[1]*100
  let final_slow_ramp_pct = worst_final[2]*100
  let final_forced_pct = worst_final[3]*100
  let final_err_pct = vecmax(worst_final)*100
  print final_ramp_pct final_late_vcm_pct final_slow_ramp_pct final_forced_pct final_err_pct
end
.endc
.end
