majlad output noise: differential, 10 kHz to 2 MHz, 1 kOhm source, worst of codes 0, 16 and 31
.include benches/fixture.spice
vvcm vcm_src 0 {vref}
vsp sp 0 dc {incm} ac 1
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
let worst = 0
* each noise run makes two plots, the density and the total, so the densities are noise1, noise3, noise5
set density = 1
foreach code 0 16 31
  alterparam code = $code
  reset
  noise v(outp,outn) vsp dec 20 10k 2Meg 0
  let total = onoise_total*1e6
  echo "code $code out_uvrms $&total"
  wrdata noise_$code noise{$density}.onoise_spectrum
  let next = $density + 2
  set density = "$&next"
  let worst = (total gt worst)*total + (total le worst)*worst
end
let out_uvrms = worst
print out_uvrms
.endc
.end
