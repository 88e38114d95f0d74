majlad trim DAC: differential gain by .ac at each of the 32 codes, scales fitted by the post script
.include benches/fixture.spice
vvcm vcm_src 0 {vref}
vsp sp 0 dc {incm} ac 0.5
vsn sn 0 dc {incm} ac -0.5
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  save outp outn
  * 400 points a decade: with fewer, the readings that cross the fit's -30 dB floor move
  * the fitted scale by up to 0.1 % from one code to the next
  ac dec 400 50k 2Meg
  let gain_db = db(v(outp) - v(outn))
  wrdata trimdac_$code gain_db
end
.endc
.end
