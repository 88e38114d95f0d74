trim_dac ratio, steps and floating-pin code over all 32 codes

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vbpc bias_core

* code k on the pins, one DC sweep point each
vcode code 0 0
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
xdac vdd 0 vbp vbpc t0 t1 t2 t3 t4 pin_n pin_d trim_dac

* diode loads as in tune_servo, with shifts for the output-voltage check
vmeas_n pin_n shift_n 0
vshift_n shift_n load_n 0
xload_n load_n load_n 0 0 sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 mult=1
vmeas_d pin_d shift_d 0
vshift_d shift_d load_d 0
xload_d load_d load_d 0 0 sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 mult=1

* trim pins left open
xfloat vdd 0 vbp vbpc open0 open1 open2 open3 open4 float_n float_d trim_dac
vfloat_n float_n float_load_n 0
xfload_n float_load_n float_load_n 0 0 sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 mult=1
vfloat_d float_d float_load_d 0
xfload_d float_load_d float_load_d 0 0 sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 mult=1

.control
dc vcode 0 31 1
let ratio = i(vmeas_n) / i(vmeas_d)
let step = (ratio[1,31] / ratio[0,30] - 1) * 100
let span_down = (1 - ratio[0] / ratio[16]) * 100
let span_up = (ratio[31] / ratio[16] - 1) * 100
let step_max = vecmax(step)
let step_min = vecmin(step)
let step_15_16 = step[15]
let nonmonotonic = mean(step le 0) * 31
let in16 = i(vmeas_n)[16] * 1e6
let id16 = i(vmeas_d)[16] * 1e6
let float_sum = i(vfloat_n)[0] + i(vfloat_d)[0]
let float_code = floor(215 * i(vfloat_n)[0] / float_sum - 92 + 0.5)
let pin_n16 = v(pin_n)[16]
let pin_d16 = v(pin_d)[16]
if id16 gt 0.1 and in16 gt 0.1
  echo "span_down_pct = $&span_down"
  echo "span_up_pct = $&span_up"
  echo "step_max_pct = $&step_max"
  echo "step_min_pct = $&step_min"
  echo "step_15_16_pct = $&step_15_16"
  echo "nonmonotonic_steps = $&nonmonotonic"
  echo "in_ua_16 = $&in16"
  echo "id_ua_16 = $&id16"
  echo "pin_n_v_16 = $&pin_n16"
  echo "pin_d_v_16 = $&pin_d16"
end
if float_sum gt 1e-7
  echo "float_code = $&float_code"
end

* code 16 with the pins at 0.4 and 0.9 V, then swapped
alter vshift_n dc = -0.3
alter vshift_d dc = 0.2
dc vcode 16 16 1
let ratio_a = i(vmeas_n) / i(vmeas_d)
set ratio_a = "$&ratio_a"
alter vshift_n dc = 0.2
alter vshift_d dc = -0.3
dc vcode 16 16 1
let ratio_b = i(vmeas_n) / i(vmeas_d)
let vout_shift = ($ratio_a / ratio_b - 1) * 100
if i(vmeas_d) gt 1e-7
  echo "ratio_vout_pct = $&vout_shift"
end
.endc

.end
