majlad output offset: idle input, differential output after power-up at code 16
.include benches/fixture.spice
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
save outp outn
tran 100n 150u 0 100n
let vdiff = v(outp) - v(outn)
meas tran offset_v avg vdiff from=130u to=150u
let out_offset_mv = offset_v*1e3
print out_offset_mv
.endc
.end
