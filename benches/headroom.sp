majlad headroom: least vds - vdsat per block over the whole filter at codes 0, 16 and 31
.include benches/fixture.spice
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
* Left out, because vds - vdsat says nothing there: every diode-connected device (always saturated), the
* servo's MCt (a gate capacitor), the bias core's start-up switches M10 and M11 (M10 holds start low, M11 is
* off once the core runs), the trim_dac, whose switches are either on or off, and the lower device of
* each stacked tail, which works in triode under its upper twin by design (the upper one is judged).
* ngspice reads a dot as part of a variable's name, so every piece of a device path carries its own
* leading dot and the pieces are joined as $a$b
set pre = @m.xdut.xcore
set nl = .msky130_fd_pr__nfet_01v8_lvt
set ns = .msky130_fd_pr__nfet_01v8
set pl = .msky130_fd_pr__pfet_01v8_lvt
set ps = .msky130_fd_pr__pfet_01v8
set vds = "[vds]"
set vdsat = "[vdsat]"
set blk_xservo = .xservo
set blk_xbias = .xbias
set blk_xbuf = .xbuf

* every gm_cell and cmfb_dda but integ3's. The extraction renumbers integ3's devices, so @m cannot reach
* them. Every MOS is dumped after each op instead, and benches/headroom_post.py reads integ3's from the dump
* and the run's netlist and prints min_mv over all blocks.
set altshow
set gmcells = ( .xi1.xa1 .xi2.xa1 .xi2.xa2 .xi4.xa3 .xi4.xa4 .xi5.xa4 .xi5.xa5 .xi5.xb .xsum.xc1 .xsum.xc3 .xsum.xc5 .xsum.xgl .xservo.xr1 .xservo.xr2 .xservo.xr3 .xservo.xr4 )
set cmfbs = ( .xi1.xcm .xi2.xcm .xi4.xcm .xi5.xcm .xi5.xcm2 .xsum.xcm .xsum.xcm2 .xsum.xcm3 .xsum.xcm4 .xservo.xrcm .xservo.xrcm2 .xservo.xrcm3 .xservo.xrcm4 )

let gm_cell_mv = 1e4
let cmfb_dda_mv = 1e4
let tune_servo_mv = 1e4
let bias_core_mv = 1e4
let buffer_mv = 1e4
let all_min = 10
foreach code 0 16 31
  alterparam code = $code
  reset
  op
  show m : vds vdsat > headroom-op$code

  * gm_cell
  let worst = 10
  set wname = none
  foreach cell $gmcells
    foreach dev .xm3p .xm3n .xm4p .xm4n .xm5p .xm5n .xm2 .xm1
      let m = $pre$cell$dev$nl$vds - $pre$cell$dev$nl$vdsat
      if m < worst
        let worst = m
        set wname = $cell$dev
      end
    end
    foreach dev .xmt1 .xmt2
      let m = $pre$cell$dev$ns$vds - $pre$cell$dev$ns$vdsat
      if m < worst
        let worst = m
        set wname = $cell$dev
      end
    end
    foreach dev .xmlp .xmln .xmcp .xmcn
      let m = abs($pre$cell$dev$pl$vds) - abs($pre$cell$dev$pl$vdsat)
      if m < worst
        let worst = m
        set wname = $cell$dev
      end
    end
  end
  let worst_mv = 1000*worst
  echo "code $code gm_cell worst $wname mv $&worst_mv"
  let gm_cell_mv = (1000*worst lt gm_cell_mv)*1000*worst + (1000*worst ge gm_cell_mv)*gm_cell_mv
  let all_min = (worst lt all_min)*worst + (worst ge all_min)*all_min

  * cmfb_dda
  let worst = 10
  set wname = none
  foreach cell $cmfbs
    foreach dev .xma1 .xma2 .xmb1 .xmb2 .xms1 .xms2
      let m = $pre$cell$dev$nl$vds - $pre$cell$dev$nl$vdsat
      if m < worst
        let worst = m
        set wname = $cell$dev
      end
    end
    foreach dev .xmta1 .xmta2 .xmtb1 .xmtb2
      let m = $pre$cell$dev$ns$vds - $pre$cell$dev$ns$vdsat
      if m < worst
        let worst = m
        set wname = $cell$dev
      end
    end
    foreach dev .xmq
      let m = abs($pre$cell$dev$pl$vds) - abs($pre$cell$dev$pl$vdsat)
      if m < worst
        let worst = m
        set wname = $cell$dev
      end
    end
  end
  let worst_mv = 1000*worst
  echo "code $code cmfb_dda worst $wname mv $&worst_mv"
  let cmfb_dda_mv = (1000*worst lt cmfb_dda_mv)*1000*worst + (1000*worst ge cmfb_dda_mv)*cmfb_dda_mv
  let all_min = (worst lt all_min)*worst + (worst ge all_min)*all_min

  * tune_servo, its replica cells counted with the gm_cells above
  let worst = 10
  set wname = none
  foreach dev .xmf1 .xme1 .xme2 .xmn1r .xmn1rn .xmn1r2 .xmn1r2n
    let m = $pre$blk_xservo$dev$nl$vds - $pre$blk_xservo$dev$nl$vdsat
    if m < worst
      let worst = m
      set wname = $dev
    end
  end
  foreach dev .xmsd1 .xmsd2 .xmft .xmsn1 .xmsn2 .xmet .xmnb0 .xmns1 .xmns2 .xmns3
    let m = $pre$blk_xservo$dev$ns$vds - $pre$blk_xservo$dev$ns$vdsat
    if m < worst
      let worst = m
      set wname = $dev
    end
  end
  foreach dev .xmpd2 .xmfp2 .xmpn2 .xmep2 .xmpcn .xmpcc
    let m = abs($pre$blk_xservo$dev$pl$vds) - abs($pre$blk_xservo$dev$pl$vdsat)
    if m < worst
      let worst = m
      set wname = $dev
    end
  end
  let worst_mv = 1000*worst
  echo "code $code tune_servo worst $wname mv $&worst_mv"
  let tune_servo_mv = (1000*worst lt tune_servo_mv)*1000*worst + (1000*worst ge tune_servo_mv)*tune_servo_mv
  let all_min = (worst lt all_min)*worst + (worst ge all_min)*all_min

  * bias_core
  let worst = 10
  set wname = none
  foreach dev .xm2 .xm5 .xm7
    let m = $pre$blk_xbias$dev$ns$vds - $pre$blk_xbias$dev$ns$vdsat
    if m < worst
      let worst = m
      set wname = $dev
    end
  end
  foreach dev .xm4 .xm9
    let m = abs($pre$blk_xbias$dev$ps$vds) - abs($pre$blk_xbias$dev$ps$vdsat)
    if m < worst
      let worst = m
      set wname = $dev
    end
  end
  let worst_mv = 1000*worst
  echo "code $code bias_core worst $wname mv $&worst_mv"
  let bias_core_mv = (1000*worst lt bias_core_mv)*1000*worst + (1000*worst ge bias_core_mv)*bias_core_mv
  let all_min = (worst lt all_min)*worst + (worst ge all_min)*all_min

  * buffer
  let worst = 10
  set wname = none
  foreach dev .xmfp .xmfn
    let m = $pre$blk_xbuf$dev$nl$vds - $pre$blk_xbuf$dev$nl$vdsat
    if m < worst
      let worst = m
      set wname = $dev
    end
  end
  foreach dev .xmsp .xmsn
    let m = $pre$blk_xbuf$dev$ns$vds - $pre$blk_xbuf$dev$ns$vdsat
    if m < worst
      let worst = m
      set wname = $dev
    end
  end
  let worst_mv = 1000*worst
  echo "code $code buffer worst $wname mv $&worst_mv"
  let buffer_mv = (1000*worst lt buffer_mv)*1000*worst + (1000*worst ge buffer_mv)*buffer_mv
  let all_min = (worst lt all_min)*worst + (worst ge all_min)*all_min
end

let others_mv = all_min*1000
print others_mv gm_cell_mv cmfb_dda_mv tune_servo_mv bias_core_mv buffer_mv
.endc
.end
