majlad stability: each feedback loop opened in place at codes 0, 16 and 31
.include benches/fixture.spice
.param loop=1
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn
+ fb1 lg1 fb2 lg2 fb3 lg3 fb4 lg4 fb5 lg5 fbs lgs fbr lgr fbt lgt majlad_core

* the loop numbered 'loop' is opened: DC through the inductor, AC injected through the capacitor
* (1..5 integrator nodes, 6 summer, 7 servo replica cmfb, 8 the servo itself)
vinj inj 0 dc 0 ac 1
l1 fb1 lg1 {loop == 1 ? 1T : 1p}
c1 lg1 inj {loop == 1 ? 1T : 1e-21}
l2 fb2 lg2 {loop == 2 ? 1T : 1p}
c2 lg2 inj {loop == 2 ? 1T : 1e-21}
l3 fb3 lg3 {loop == 3 ? 1T : 1p}
c3 lg3 inj {loop == 3 ? 1T : 1e-21}
l4 fb4 lg4 {loop == 4 ? 1T : 1p}
c4 lg4 inj {loop == 4 ? 1T : 1e-21}
l5 fb5 lg5 {loop == 5 ? 1T : 1p}
c5 lg5 inj {loop == 5 ? 1T : 1e-21}
ls fbs lgs {loop == 6 ? 1T : 1p}
cs lgs inj {loop == 6 ? 1T : 1e-21}
lr fbr lgr {loop == 7 ? 1T : 1p}
cr lgr inj {loop == 7 ? 1T : 1e-21}
lt fbt lgt {loop == 8 ? 1T : 1p}
ct lgt inj {loop == 8 ? 1T : 1e-21}

.control
let cmfb_worst = 180
let servo_worst = 180
foreach code 0 16 31
  foreach loop 1 2 3 4 5 6 7 8
    alterparam code = $code
    alterparam loop = $loop
    reset
    save fb1 lg1 fb2 lg2 fb3 lg3 fb4 lg4 fb5 lg5 fbs lgs fbr lgr fbt lgt
    ac dec 20 1e2 1e9
    if $loop = 1
      let tl = -v(fb1)/v(lg1)
    end
    if $loop = 2
      let tl = -v(fb2)/v(lg2)
    end
    if $loop = 3
      let tl = -v(fb3)/v(lg3)
    end
    if $loop = 4
      let tl = -v(fb4)/v(lg4)
    end
    if $loop = 5
      let tl = -v(fb5)/v(lg5)
    end
    if $loop = 6
      let tl = -v(fbs)/v(lgs)
    end
    if $loop = 7
      let tl = -v(fbr)/v(lgr)
    end
    if $loop = 8
      let tl = -v(fbt)/v(lgt)
    end
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph when tdb=0 fall=1
    meas ac gdc find tdb at=100
    let pm = 180 + phu
    echo "loop $loop code $code dc_gain_db $&gdc ugf_hz $&ugf pm_deg $&pm"
    if $loop < 8
      let cmfb_worst = (pm lt cmfb_worst)*pm + (pm ge cmfb_worst)*cmfb_worst
    else
      let servo_worst = (pm lt servo_worst)*pm + (pm ge servo_worst)*servo_worst
    end

  end
end
let cmfb_pm_deg = cmfb_worst
let servo_pm_deg = servo_worst
print cmfb_pm_deg servo_pm_deg
.endc
.end
