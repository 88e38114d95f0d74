majlad overload: 400 mVpp differential at 100 kHz for four periods, then the rated 200 mVpp, codes 16 and 31
.include benches/fixture.spice
.param tdrop=40u
vvcm vcm_src 0 {vref}
bsp sp 0 v = incm + (time < tdrop ? 0.1 : 0.05)*sin(2*pi*1e5*time)
bsn sn 0 v = incm - (time < tdrop ? 0.1 : 0.05)*sin(2*pi*1e5*time)
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
* start from the operating point, with the supply flat, to skip the power-up
alterparam vstart = 1
foreach code 16 31
  alterparam code = $code
  reset
  save outp outn sp sn
  tran 20n 100u 0 20n
  set file = "overload_{$code}"
  wrdata $file v(sp,sn) v(outp,outn)
end
.endc
.end
