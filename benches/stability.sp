majlad stability: each feedback loop's gain measured in place by double injection, codes 0, 16 and 31
.include benches/fixture.spice
.param loop=1 vinj=1 iinj=0
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn
+ fb1 lg1 fb2 lg2 fb3 lg3 fb4 lg4 fb5 lg5 fb6 lg6 fb7 lg7 fb8 lg8 majlad_core

* Every loop stays closed through a series source between the amplifier's output (fbN) and the gates it
* drives (lgN), with a current source on lgN beside it. The loop numbered 'loop' gets either the voltage
* or the current injection (1..5 integrator nodes, 6 summer, 7 servo replica cmfb, 8 the servo itself).
v1 lg1 fb1 dc 0 ac {loop == 1 ? vinj : 0}
i1 0 lg1 dc 0 ac {loop == 1 ? iinj : 0}
v2 lg2 fb2 dc 0 ac {loop == 2 ? vinj : 0}
i2 0 lg2 dc 0 ac {loop == 2 ? iinj : 0}
v3 lg3 fb3 dc 0 ac {loop == 3 ? vinj : 0}
i3 0 lg3 dc 0 ac {loop == 3 ? iinj : 0}
v4 lg4 fb4 dc 0 ac {loop == 4 ? vinj : 0}
i4 0 lg4 dc 0 ac {loop == 4 ? iinj : 0}
v5 lg5 fb5 dc 0 ac {loop == 5 ? vinj : 0}
i5 0 lg5 dc 0 ac {loop == 5 ? iinj : 0}
v6 lg6 fb6 dc 0 ac {loop == 6 ? vinj : 0}
i6 0 lg6 dc 0 ac {loop == 6 ? iinj : 0}
v7 lg7 fb7 dc 0 ac {loop == 7 ? vinj : 0}
i7 0 lg7 dc 0 ac {loop == 7 ? iinj : 0}
v8 lg8 fb8 dc 0 ac {loop == 8 ? vinj : 0}
i8 0 lg8 dc 0 ac {loop == 8 ? iinj : 0}

.control
set wr_singlescale
foreach code 0 16 31
  foreach loop 1 2 3 4 5 6 7 8
    alterparam code = $code
    alterparam loop = $loop
    set fb = "fb{$loop}"
    set lg = "lg{$loop}"
    set source = "v{$loop}#branch"

    * voltage injection: v(fb), v(lg)
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    save $fb $lg $source
    ac dec 20 0.1 1e9
    set file = "loop_{$code}_{$loop}_v"
    wrdata $file v($fb) v($lg)

    * current injection: the current from lg through the series source into the amplifier's output
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    save $fb $lg $source
    ac dec 20 0.1 1e9
    set file = "loop_{$code}_{$loop}_i"
    wrdata $file $source
  end
end
.endc
.end
