majlad supply power: idle input, from a transient after power-up at code 16
.include benches/fixture.spice
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
save vsup#branch vdd
tran 100n 150u 0 100n
meas tran isup avg vsup#branch from=130u to=150u
meas tran vsup_avg avg v(vdd) from=130u to=150u
let power_mw = -isup*vsup_avg*1e3
let supply_ua = -isup*1e6
print power_mw supply_ua
.endc
.end
