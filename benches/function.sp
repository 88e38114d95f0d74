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
let out_sine_100k = vout*sin(2*pi*1e5*time)
let out_cosine_100k = vout*cos(2*pi*1e5*time)
let in_sine_100k = vin*sin(2*pi*1e5*time)
let in_cosine_100k = vin*cos(2*pi*1e5*time)
let out_sine_2meg = vout*sin(2*pi*2e6*time)
let out_cosine_2meg = vout*cos(2*pi*2e6*time)
let in_sine_2meg = vin*sin(2*pi*2e6*time)
let in_cosine_2meg = vin*cos(2*pi*2e6*time)
meas tran out_sine_100khz_vs integ out_sine_100k from=100u to=120u
meas tran out_cosine_100khz_vs integ out_cosine_100k from=100u to=120u
meas tran in_sine_100khz_vs integ in_sine_100k from=100u to=120u
meas tran in_cosine_100khz_vs integ in_cosine_100k from=100u to=120u
meas tran out_sine_2mhz_vs integ out_sine_2meg from=160u to=180u
meas tran out_cosine_2mhz_vs integ out_cosine_2meg from=160u to=180u
meas tran in_sine_2mhz_vs integ in_sine_2meg from=160u to=180u
meas tran in_cosine_2mhz_vs integ in_cosine_2meg from=160u to=180u
let pass_gain_db = 20*log10(sqrt(out_sine_100khz_vs^2 + out_cosine_100khz_vs^2)/sqrt(in_sine_100khz_vs^2 + in_cosine_100khz_vs^2))
let stop_atten_db = -20*log10(sqrt(out_sine_2mhz_vs^2 + out_cosine_2mhz_vs^2)/sqrt(in_sine_2mhz_vs^2 + in_cosine_2mhz_vs^2))
meas tran out_cm_v avg v(outp) from=100u to=120u
print pass_gain_db stop_atten_db
.endc
.end
