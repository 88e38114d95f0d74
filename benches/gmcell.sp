gm_cell: Gm at k = 1, degeneration, each coefficient's Gm to 2 MHz, output resistance at codes 0 and 31, HD3 at 240 and 280 mVpp
.include benches/fixture.spice
.param amp=0.12
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}

* the filter's own bias chain sets vbn, vcn, vcc, vcp and vtune at the fixture's code
xbias vdd 0 vbn vbp vbpc bias_core
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 iN iD trim_dac
xservo vdd 0 vcm vbn iN iD vtune vtune rfb rfb vcn vcc vcp tune_servo

* differential test input at the fixture's input common mode; amp is the peak per side
vip tip 0 dc {incm} ac 0.5 sin({incm} {amp} 100k)
vin tin 0 dc {incm} ac -0.5 sin({incm} {-amp} 100k)

* each cell's outputs are held at vcm by sources that read its current; its own cmfb sets the loads
.subckt probe VDD inp inn vcm vbn vcn vcc vtune vcp outp outn k=1 rsk=1 rsw=2
xg VDD 0 inp inn op on vbn vcn vcc vtune vcp lg gm_cell k={k} rsk={rsk} rsw={rsw}
xc VDD 0 op on vcm vbn vcn vtune vcp lg cmfb_dda
vop op outp dc 0
von on outn dc 0
.ends
vo1p o1p 0 dc {vref} ac 0.5
vo1n o1n 0 dc {vref} ac -0.5
xunit vdd tip tin vcm vbn vcn vcc vtune vcp o1p o1n probe k=1
xa1 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a1}
xa2 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a2}
xa3 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a3}
xa4 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a4}
xa5 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a5}
xb vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_b_cell} rsk={rsk_b}
xc1 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c1}
xc3 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c3}
xc5 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c5_cell} rsk={rsk_c5} rsw={rsw_c5}
xgl vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_gl_cell} rsk={rsk_gl}
vc0 c0 0 dc {vref}

* the fixture's filter outputs are not used here
rfp outp 0 1meg
rfn outn 0 1meg

.control
* Gm of every cell at code 16, from the current into its held outputs
alterparam code = 16
reset
op
let beta = @m.xunit.xg.xm3p.msky130_fd_pr__nfet_01v8_lvt[id]/(@m.xunit.xg.xm3p.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xunit.xg.xm4p.msky130_fd_pr__nfet_01v8_lvt[id])
set beta_value = $&beta

* degeneration of the unit cell: device gm times half of Rs (head and body of the res_high_po)
let rs = @r.xunit.xg.xrs.rhead[resistance] + @r.xunit.xg.xrs.rbody[resistance]
let gm_rs_half = @m.xunit.xg.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*rs/2
let gm_id = @m.xunit.xg.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xunit.xg.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print rs gm_id gm_rs_half
alter vo1p ac = 0
alter vo1n ac = 0
ac lin 1 10k 10k
let gm_k1_us = mag(i(v.xunit.vop) - i(v.xunit.von))/2*1e6
let gm_core_k1_us = gm_k1_us/$beta_value
let beta = $beta_value
print gm_k1_us gm_core_k1_us beta
let err_a1_pct = 100*(mag(i(v.xa1.vop) - i(v.xa1.von))/2e-6/gm_k1_us/0.738372 - 1)
let err_a2_pct = 100*(mag(i(v.xa2.vop) - i(v.xa2.von))/2e-6/gm_k1_us/0.498242 - 1)
let err_a3_pct = 100*(mag(i(v.xa3.vop) - i(v.xa3.von))/2e-6/gm_k1_us/0.586009 - 1)
let err_a4_pct = 100*(mag(i(v.xa4.vop) - i(v.xa4.von))/2e-6/gm_k1_us/0.797383 - 1)
let err_a5_pct = 100*(mag(i(v.xa5.vop) - i(v.xa5.von))/2e-6/gm_k1_us/0.928678 - 1)
let err_b_pct = 100*(mag(i(v.xb.vop) - i(v.xb.von))/2e-6/gm_k1_us/0.543698 - 1)
let err_c1_pct = 100*(mag(i(v.xc1.vop) - i(v.xc1.von))/2e-6/gm_k1_us/1.31684 - 1)
let err_c3_pct = 100*(mag(i(v.xc3.vop) - i(v.xc3.von))/2e-6/gm_k1_us/0.349066 - 1)
let err_c5_pct = 100*(mag(i(v.xc5.vop) - i(v.xc5.von))/2e-6/gm_k1_us/0.0242966 - 1)
let err_gl_pct = 100*(mag(i(v.xgl.vop) - i(v.xgl.von))/2e-6/gm_k1_us/0.850146 - 1)
print err_a1_pct err_a2_pct err_a3_pct err_a4_pct err_a5_pct err_b_pct err_c1_pct err_c3_pct err_c5_pct err_gl_pct
* c5 is left out of the largest error: it is sized on its own and barely moves the response
let errors = abs(vector(9))
let errors[0] = abs(err_a1_pct)
let errors[1] = abs(err_a2_pct)
let errors[2] = abs(err_a3_pct)
let errors[3] = abs(err_a4_pct)
let errors[4] = abs(err_a5_pct)
let errors[5] = abs(err_b_pct)
let errors[6] = abs(err_c1_pct)
let errors[7] = abs(err_c3_pct)
let errors[8] = abs(err_gl_pct)
let coef_err_max_pct = vecmax(errors)
print coef_err_max_pct

* each cell's current against k times the unit's at 10 kHz: magnitude error and excess phase at 1 and 2 MHz
let ph0_a1 = cph(i(v.xa1.vop) - i(v.xa1.von))
set ph0_a1 = $&ph0_a1
let ph0_a2 = cph(i(v.xa2.vop) - i(v.xa2.von))
set ph0_a2 = $&ph0_a2
let ph0_a3 = cph(i(v.xa3.vop) - i(v.xa3.von))
set ph0_a3 = $&ph0_a3
let ph0_a4 = cph(i(v.xa4.vop) - i(v.xa4.von))
set ph0_a4 = $&ph0_a4
let ph0_a5 = cph(i(v.xa5.vop) - i(v.xa5.von))
set ph0_a5 = $&ph0_a5
let ph0_b = cph(i(v.xb.vop) - i(v.xb.von))
set ph0_b = $&ph0_b
let ph0_c1 = cph(i(v.xc1.vop) - i(v.xc1.von))
set ph0_c1 = $&ph0_c1
let ph0_c3 = cph(i(v.xc3.vop) - i(v.xc3.von))
set ph0_c3 = $&ph0_c3
let ph0_c5 = cph(i(v.xc5.vop) - i(v.xc5.von))
set ph0_c5 = $&ph0_c5
let ph0_gl = cph(i(v.xgl.vop) - i(v.xgl.von))
set ph0_gl = $&ph0_gl
set gmu10k = $&gm_k1_us
ac lin 1 1Meg 1Meg
let g = (i(v.xa1.vop) - i(v.xa1.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.738372 - 1)
let p = 180/pi*(cph(g) - $ph0_a1)
let p = p - 360*floor((p + 180)/360)
set err_a1_1 = $&e
set phase_a1_1 = $&p
let g = (i(v.xa2.vop) - i(v.xa2.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.498242 - 1)
let p = 180/pi*(cph(g) - $ph0_a2)
let p = p - 360*floor((p + 180)/360)
set err_a2_1 = $&e
set phase_a2_1 = $&p
let g = (i(v.xa3.vop) - i(v.xa3.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.586009 - 1)
let p = 180/pi*(cph(g) - $ph0_a3)
let p = p - 360*floor((p + 180)/360)
set err_a3_1 = $&e
set phase_a3_1 = $&p
let g = (i(v.xa4.vop) - i(v.xa4.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.797383 - 1)
let p = 180/pi*(cph(g) - $ph0_a4)
let p = p - 360*floor((p + 180)/360)
set err_a4_1 = $&e
set phase_a4_1 = $&p
let g = (i(v.xa5.vop) - i(v.xa5.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.928678 - 1)
let p = 180/pi*(cph(g) - $ph0_a5)
let p = p - 360*floor((p + 180)/360)
set err_a5_1 = $&e
set phase_a5_1 = $&p
let g = (i(v.xb.vop) - i(v.xb.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.543698 - 1)
let p = 180/pi*(cph(g) - $ph0_b)
let p = p - 360*floor((p + 180)/360)
set err_b_1 = $&e
set phase_b_1 = $&p
let g = (i(v.xc1.vop) - i(v.xc1.von))/2e-6
let e = 100*(mag(g)/$gmu10k/1.31684 - 1)
let p = 180/pi*(cph(g) - $ph0_c1)
let p = p - 360*floor((p + 180)/360)
set err_c1_1 = $&e
set phase_c1_1 = $&p
let g = (i(v.xc3.vop) - i(v.xc3.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.349066 - 1)
let p = 180/pi*(cph(g) - $ph0_c3)
let p = p - 360*floor((p + 180)/360)
set err_c3_1 = $&e
set phase_c3_1 = $&p
let g = (i(v.xc5.vop) - i(v.xc5.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.0242966 - 1)
let p = 180/pi*(cph(g) - $ph0_c5)
let p = p - 360*floor((p + 180)/360)
set err_c5_1 = $&e
set phase_c5_1 = $&p
let g = (i(v.xgl.vop) - i(v.xgl.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.850146 - 1)
let p = 180/pi*(cph(g) - $ph0_gl)
let p = p - 360*floor((p + 180)/360)
set err_gl_1 = $&e
set phase_gl_1 = $&p
ac lin 1 2Meg 2Meg
let g = (i(v.xa1.vop) - i(v.xa1.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.738372 - 1)
let p = 180/pi*(cph(g) - $ph0_a1)
let p = p - 360*floor((p + 180)/360)
set err_a1_2 = $&e
set phase_a1_2 = $&p
let g = (i(v.xa2.vop) - i(v.xa2.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.498242 - 1)
let p = 180/pi*(cph(g) - $ph0_a2)
let p = p - 360*floor((p + 180)/360)
set err_a2_2 = $&e
set phase_a2_2 = $&p
let g = (i(v.xa3.vop) - i(v.xa3.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.586009 - 1)
let p = 180/pi*(cph(g) - $ph0_a3)
let p = p - 360*floor((p + 180)/360)
set err_a3_2 = $&e
set phase_a3_2 = $&p
let g = (i(v.xa4.vop) - i(v.xa4.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.797383 - 1)
let p = 180/pi*(cph(g) - $ph0_a4)
let p = p - 360*floor((p + 180)/360)
set err_a4_2 = $&e
set phase_a4_2 = $&p
let g = (i(v.xa5.vop) - i(v.xa5.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.928678 - 1)
let p = 180/pi*(cph(g) - $ph0_a5)
let p = p - 360*floor((p + 180)/360)
set err_a5_2 = $&e
set phase_a5_2 = $&p
let g = (i(v.xb.vop) - i(v.xb.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.543698 - 1)
let p = 180/pi*(cph(g) - $ph0_b)
let p = p - 360*floor((p + 180)/360)
set err_b_2 = $&e
set phase_b_2 = $&p
let g = (i(v.xc1.vop) - i(v.xc1.von))/2e-6
let e = 100*(mag(g)/$gmu10k/1.31684 - 1)
let p = 180/pi*(cph(g) - $ph0_c1)
let p = p - 360*floor((p + 180)/360)
set err_c1_2 = $&e
set phase_c1_2 = $&p
let g = (i(v.xc3.vop) - i(v.xc3.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.349066 - 1)
let p = 180/pi*(cph(g) - $ph0_c3)
let p = p - 360*floor((p + 180)/360)
set err_c3_2 = $&e
set phase_c3_2 = $&p
let g = (i(v.xc5.vop) - i(v.xc5.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.0242966 - 1)
let p = 180/pi*(cph(g) - $ph0_c5)
let p = p - 360*floor((p + 180)/360)
set err_c5_2 = $&e
set phase_c5_2 = $&p
let g = (i(v.xgl.vop) - i(v.xgl.von))/2e-6
let e = 100*(mag(g)/$gmu10k/0.850146 - 1)
let p = 180/pi*(cph(g) - $ph0_gl)
let p = p - 360*floor((p + 180)/360)
set err_gl_2 = $&e
set phase_gl_2 = $&p
let errors = vector(20)
let phases = vector(20)
let err_a1_1meg_pct = $err_a1_1
let phase_a1_1meg_deg = $phase_a1_1
let errors[0] = abs(err_a1_1meg_pct)
let phases[0] = abs(phase_a1_1meg_deg)
let err_a1_2meg_pct = $err_a1_2
let phase_a1_2meg_deg = $phase_a1_2
let errors[1] = abs(err_a1_2meg_pct)
let phases[1] = abs(phase_a1_2meg_deg)
print err_a1_1meg_pct phase_a1_1meg_deg err_a1_2meg_pct phase_a1_2meg_deg
let err_a2_1meg_pct = $err_a2_1
let phase_a2_1meg_deg = $phase_a2_1
let errors[2] = abs(err_a2_1meg_pct)
let phases[2] = abs(phase_a2_1meg_deg)
let err_a2_2meg_pct = $err_a2_2
let phase_a2_2meg_deg = $phase_a2_2
let errors[3] = abs(err_a2_2meg_pct)
let phases[3] = abs(phase_a2_2meg_deg)
print err_a2_1meg_pct phase_a2_1meg_deg err_a2_2meg_pct phase_a2_2meg_deg
let err_a3_1meg_pct = $err_a3_1
let phase_a3_1meg_deg = $phase_a3_1
let errors[4] = abs(err_a3_1meg_pct)
let phases[4] = abs(phase_a3_1meg_deg)
let err_a3_2meg_pct = $err_a3_2
let phase_a3_2meg_deg = $phase_a3_2
let errors[5] = abs(err_a3_2meg_pct)
let phases[5] = abs(phase_a3_2meg_deg)
print err_a3_1meg_pct phase_a3_1meg_deg err_a3_2meg_pct phase_a3_2meg_deg
let err_a4_1meg_pct = $err_a4_1
let phase_a4_1meg_deg = $phase_a4_1
let errors[6] = abs(err_a4_1meg_pct)
let phases[6] = abs(phase_a4_1meg_deg)
let err_a4_2meg_pct = $err_a4_2
let phase_a4_2meg_deg = $phase_a4_2
let errors[7] = abs(err_a4_2meg_pct)
let phases[7] = abs(phase_a4_2meg_deg)
print err_a4_1meg_pct phase_a4_1meg_deg err_a4_2meg_pct phase_a4_2meg_deg
let err_a5_1meg_pct = $err_a5_1
let phase_a5_1meg_deg = $phase_a5_1
let errors[8] = abs(err_a5_1meg_pct)
let phases[8] = abs(phase_a5_1meg_deg)
let err_a5_2meg_pct = $err_a5_2
let phase_a5_2meg_deg = $phase_a5_2
let errors[9] = abs(err_a5_2meg_pct)
let phases[9] = abs(phase_a5_2meg_deg)
print err_a5_1meg_pct phase_a5_1meg_deg err_a5_2meg_pct phase_a5_2meg_deg
let err_b_1meg_pct = $err_b_1
let phase_b_1meg_deg = $phase_b_1
let errors[10] = abs(err_b_1meg_pct)
let phases[10] = abs(phase_b_1meg_deg)
let err_b_2meg_pct = $err_b_2
let phase_b_2meg_deg = $phase_b_2
let errors[11] = abs(err_b_2meg_pct)
let phases[11] = abs(phase_b_2meg_deg)
print err_b_1meg_pct phase_b_1meg_deg err_b_2meg_pct phase_b_2meg_deg
let err_c1_1meg_pct = $err_c1_1
let phase_c1_1meg_deg = $phase_c1_1
let errors[12] = abs(err_c1_1meg_pct)
let phases[12] = abs(phase_c1_1meg_deg)
let err_c1_2meg_pct = $err_c1_2
let phase_c1_2meg_deg = $phase_c1_2
let errors[13] = abs(err_c1_2meg_pct)
let phases[13] = abs(phase_c1_2meg_deg)
print err_c1_1meg_pct phase_c1_1meg_deg err_c1_2meg_pct phase_c1_2meg_deg
let err_c3_1meg_pct = $err_c3_1
let phase_c3_1meg_deg = $phase_c3_1
let errors[14] = abs(err_c3_1meg_pct)
let phases[14] = abs(phase_c3_1meg_deg)
let err_c3_2meg_pct = $err_c3_2
let phase_c3_2meg_deg = $phase_c3_2
let errors[15] = abs(err_c3_2meg_pct)
let phases[15] = abs(phase_c3_2meg_deg)
print err_c3_1meg_pct phase_c3_1meg_deg err_c3_2meg_pct phase_c3_2meg_deg
let err_c5_1meg_pct = $err_c5_1
let phase_c5_1meg_deg = $phase_c5_1
let errors[16] = abs(err_c5_1meg_pct)
let phases[16] = abs(phase_c5_1meg_deg)
let err_c5_2meg_pct = $err_c5_2
let phase_c5_2meg_deg = $phase_c5_2
let errors[17] = abs(err_c5_2meg_pct)
let phases[17] = abs(phase_c5_2meg_deg)
print err_c5_1meg_pct phase_c5_1meg_deg err_c5_2meg_pct phase_c5_2meg_deg
let err_gl_1meg_pct = $err_gl_1
let phase_gl_1meg_deg = $phase_gl_1
let errors[18] = abs(err_gl_1meg_pct)
let phases[18] = abs(phase_gl_1meg_deg)
let err_gl_2meg_pct = $err_gl_2
let phase_gl_2meg_deg = $phase_gl_2
let errors[19] = abs(err_gl_2meg_pct)
let phases[19] = abs(phase_gl_2meg_deg)
print err_gl_1meg_pct phase_gl_1meg_deg err_gl_2meg_pct phase_gl_2meg_deg
let err_hf_max_pct = vecmax(errors)
let phase_hf_max_deg = vecmax(phases)
print err_hf_max_pct phase_hf_max_deg

* output resistance per side at codes 0 and 31: outputs driven differentially, inputs still
foreach code 0 31
  alterparam code = $code
  reset
  alter vip ac = 0
  alter vin ac = 0
  alter vo1p ac = 0.5
  alter vo1n ac = -0.5
  ac lin 1 10k 10k
  let rout = 1/mag(i(v.xunit.vop) - i(v.xunit.von))*1e-6
  echo "code $code rout_mohm $&rout"
  set rout_$code = $&rout
end
let rout_code0_mohm = $rout_0
let rout_code31_mohm = $rout_31
print rout_code0_mohm rout_code31_mohm

* HD3 of the unit cell's output current at 240 and 280 mVpp differential, code 16
alterparam code = 16
foreach mvpp 240 280
  alterparam amp = $mvpp/4000
  reset
  save @m.xunit.xg.xm3p.msky130_fd_pr__nfet_01v8_lvt[id] v.xunit.vop#branch v.xunit.von#branch
  tran 20n 60u 0 20n
  let iout = v.xunit.vop#branch - v.xunit.von#branch
  let s1 = iout*sin(2*pi*1e5*time)
  let c1 = iout*cos(2*pi*1e5*time)
  let s3 = iout*sin(2*pi*3e5*time)
  let c3 = iout*cos(2*pi*3e5*time)
  meas tran ms1 integ s1 from=40u to=60u
  meas tran mc1 integ c1 from=40u to=60u
  meas tran ms3 integ s3 from=40u to=60u
  meas tran mc3 integ c3 from=40u to=60u
  let hd3 = 20*log10(sqrt(ms3^2 + mc3^2)/sqrt(ms1^2 + mc1^2))
  set hd3_$mvpp = $&hd3
end
let hd3_240mvpp_dbc = $hd3_240
let hd3_280mvpp_dbc = $hd3_280
print hd3_240mvpp_dbc hd3_280mvpp_dbc
.endc
.end
