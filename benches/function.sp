majlad function: power-up at code 16, 200 mVpp differential at 100 kHz, then at 2 MHz
.include benches/fixture.spice
.param tswitch=120u
vvcm vcm_src 0 {vref}
bsp sp 0 v = incm + 0.05*(time < tswitch ? sin(2*pi*1e5*time) : sin(2*pi*2e6*time))
bsn sn 0 v = incm - 0.05*(time < tswitch ? sin(2*pi*1e5*time) : sin(2*pi*2e6*time))
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
save outp outn sp sn
tran 10n 180u 0 10n

* tone amplitudes by quadrature over whole periods: 100 kHz over 100..120 us, 2 MHz over 160..180 us
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
let os1 = vout*sin(2*pi*1e5*time)
let oc1 = vout*cos(2*pi*1e5*time)
let is1 = vin*sin(2*pi*1e5*time)
let ic1 = vin*cos(2*pi*1e5*time)
let os2 = vout*sin(2*pi*2e6*time)
let oc2 = vout*cos(2*pi*2e6*time)
let is2 = vin*sin(2*pi*2e6*time)
let ic2 = vin*cos(2*pi*2e6*time)
meas tran mos1 integ os1 from=100u to=120u
meas tran moc1 integ oc1 from=100u to=120u
meas tran mis1 integ is1 from=100u to=120u
meas tran mic1 integ ic1 from=100u to=120u
meas tran mos2 integ os2 from=160u to=180u
meas tran moc2 integ oc2 from=160u to=180u
meas tran mis2 integ is2 from=160u to=180u
meas tran mic2 integ ic2 from=160u to=180u
let pass_gain_db = 20*log10(sqrt(mos1^2 + moc1^2)/sqrt(mis1^2 + mic1^2))
let stop_atten_db = -20*log10(sqrt(mos2^2 + moc2^2)/sqrt(mis2^2 + mic2^2))
meas tran out_cm_v avg v(outp) from=100u to=120u
print pass_gain_db stop_atten_db
.endc
.end
