majlad common-mode steps: 0.5 uA into each cmfb loop's gates in turn and 50 nA into vtune, every loop closed, codes 0, 16 and 31
.include benches/fixture.spice
.param istep=0.5u iservo=50n
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn
+ g1 g1 g2 g2 g3 g3 g4 g4 g5 g5 g6 g6 g7 g7 g8 g8 majlad_core

* Loop n's step comes at t_n with 1 ns edges, each through a 0 V source that reads it for the post script.
* The ladder and summer loops settle within a microsecond and the replica cmfb within 12 us. The servo's
* step has a run of its own, because at slow its vtune takes tens of microseconds to settle, and it is
* 50 nA, because the error amplifier's 1 uA tail drives vtune and a larger step slews it.
.param t1=2u t2=6u t3=10u t4=14u t5=18u t6=22u t7=26u t8=1
i1 0 j1 pwl(0 0 {t1} 0 {t1 + 1n} {istep})
i2 0 j2 pwl(0 0 {t2} 0 {t2 + 1n} {istep})
i3 0 j3 pwl(0 0 {t3} 0 {t3 + 1n} {istep})
i4 0 j4 pwl(0 0 {t4} 0 {t4 + 1n} {istep})
i5 0 j5 pwl(0 0 {t5} 0 {t5 + 1n} {istep})
i6 0 j6 pwl(0 0 {t6} 0 {t6 + 1n} {istep})
i7 0 j7 pwl(0 0 {t7} 0 {t7 + 1n} {istep})
i8 0 j8 pwl(0 0 {t8} 0 {t8 + 1n} {iservo})
vj1 j1 g1 0
vj2 j2 g2 0
vj3 j3 g3 0
vj4 j4 g4 0
vj5 j5 g5 0
vj6 j6 g6 0
vj7 j7 g7 0
vj8 j8 g8 0

.control
set wr_singlescale
* start from the operating point, with the supply flat
alterparam vstart = 1
foreach code 0 16 31
  alterparam code = $code
  alterparam t8 = 1
  reset
  save vj1#branch vj2#branch vj3#branch vj4#branch vj5#branch vj6#branch vj7#branch vj8#branch xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.x3p xdut.x3n xdut.x4p xdut.x4n xdut.x5p xdut.x5n xdut.ysp xdut.ysn xdut.xservo.rop xdut.xservo.ron g8
  tran 2n 38u 0 2n
  linearize
  let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
  let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
  let cm3 = (v(xdut.x3p) + v(xdut.x3n))/2
  let cm4 = (v(xdut.x4p) + v(xdut.x4n))/2
  let cm5 = (v(xdut.x5p) + v(xdut.x5n))/2
  let cm6 = (v(xdut.ysp) + v(xdut.ysn))/2
  let cm7 = (v(xdut.xservo.rop) + v(xdut.xservo.ron))/2
  let vtune = v(g8)
  set file = "cmstep_{$code}"
  wrdata $file cm1 cm2 cm3 cm4 cm5 cm6 cm7 vtune vj1#branch vj2#branch vj3#branch vj4#branch vj5#branch vj6#branch vj7#branch

  * the servo alone
  alterparam t1 = 1
  alterparam t2 = 1
  alterparam t3 = 1
  alterparam t4 = 1
  alterparam t5 = 1
  alterparam t6 = 1
  alterparam t7 = 1
  alterparam t8 = 2u
  reset
  save vj8#branch xdut.xservo.rop xdut.xservo.ron g8
  tran 20n 100u 0 20n
  linearize
  let cm7 = (v(xdut.xservo.rop) + v(xdut.xservo.ron))/2
  let vtune = v(g8)
  set file = "cmstep_servo_{$code}"
  wrdata $file cm7 vtune vj8#branch
  alterparam t1 = 2u
  alterparam t2 = 6u
  alterparam t3 = 10u
  alterparam t4 = 14u
  alterparam t5 = 18u
  alterparam t6 = 22u
  alterparam t7 = 26u
end
.endc
.end
