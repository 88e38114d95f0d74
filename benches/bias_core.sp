bias_core start-up, settling and unit current

* fast ramp
vdd1 vdd1 0 pwl(0 0 10u {vdd})
vsup1 vdd1 core1 0
xbias1 core1 0 vbn1 vbp1 vbpc1 bias_core
cn1 vbn1 0 3p
cp1 vbp1 vdd1 3p
cc1 vbpc1 vdd1 3p

* unit sink and cascoded unit source
xsink dsink vbn1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
vsink dsink 0 0.7
xsource mid vbp1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 W=3.5 L=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 mult=1
xcascode dsource vbpc1 mid vdd1 sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1
vsource dsource 0 1.0

* slow ramp
vdd2 vdd2 0 pwl(0 0 10m {vdd})
xbias2 vdd2 0 vbn2 vbp2 vbpc2 bias_core
cn2 vbn2 0 3p
cp2 vbp2 vdd2 3p
cc2 vbpc2 vdd2 3p

* held off for 20 us, then released
* The switch holds the core PMOS gate at VDD, which is the zero-current state.
vdd3 vdd3 0 {vdd}
xbias3 vdd3 0 vbn3 vbp3 vbpc3 bias_core
cn3 vbn3 0 3p
cp3 vbp3 vdd3 3p
cc3 vbpc3 vdd3 3p
vhold hold 0 pwl(0 1 20u 1 20.1u 0)
shold xbias3.pgate vdd3 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
tran 10n 60u 0 20n
let last = length(time) - 1
let tail = time ge 50u

* fast ramp
let vbn_end = v(vbn1)[last]
let vbp_end = v(vbp1)[last]
let tn = vecmax((abs(v(vbn1) / vbn_end - 1) gt 0.01) * time)
let tp = vecmax((abs(v(vbp1) / vbp_end - 1) gt 0.01) * time)
let i0 = -i(vsink)[last] * 1e6
let ip = i(vsource)[last] * 1e6
let supply = mean(tail * i(vsup1)) / mean(tail) * 1e6
let source_vsd = v(vdd1)[last] - v(mid)[last]
let start_end = v(xbias1.start)[last]
if vbn_end gt 0.3 and i0 gt 1
  let settle = (tn gt tp) * tn + (tn le tp) * tp - 10u
  let settle = (settle gt 0) * settle * 1e6 + 0
  echo "settle_us = $&settle"
  echo "i0_ua = $&i0"
  echo "ip_ua = $&ip"
  echo "source_vsd_v = $&source_vsd"
  echo "supply_ua = $&supply"
  echo "start_node_v = $&start_end"
end

* forced off, then released
let vbn_end = v(vbn3)[last]
let vbp_end = v(vbp3)[last]
let tn = vecmax((abs(v(vbn3) / vbn_end - 1) gt 0.01) * time)
let tp = vecmax((abs(v(vbp3) / vbp_end - 1) gt 0.01) * time)
if vbn_end gt 0.3 and tn gt 19u
  let settle = (tn gt tp) * tn + (tn le tp) * tp - 20.1u
  let settle = (settle gt 0) * settle * 1e6 + 0
  echo "settle_forced_us = $&settle"
end

* slow ramp
tran 100n 10.06m 0 200n
let last = length(time) - 1
let vbn_end = v(vbn2)[last]
let vbp_end = v(vbp2)[last]
let tn = vecmax((abs(v(vbn2) / vbn_end - 1) gt 0.01) * time)
let tp = vecmax((abs(v(vbp2) / vbp_end - 1) gt 0.01) * time)
if vbn_end gt 0.3
  let settle = (tn gt tp) * tn + (tn le tp) * tp - 10m
  let settle = (settle gt 0) * settle * 1e6 + 0
  echo "settle_slow_us = $&settle"
end
.endc

.end
