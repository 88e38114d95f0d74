buffer gain, bandwidth and HD3 into 2 pF per side

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vbpc bias_core
vsupply vdd buffer_vdd 0
xbuffer buffer_vdd 0 vbn inp inn outp outn buffer
cload_p outp 0 2p
cload_n outn 0 2p

* 100 mVpp per side at 100 kHz, through the source resistance
vsig_p sig_p 0 dc 0.9 ac 0.5 sin(0.9 0.05 100k)
vsig_n sig_n 0 dc 0.9 ac -0.5 sin(0.9 -0.05 100k)
rsig_p sig_p inp 1k
rsig_n sig_n inn 1k

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let supply = i(vsupply) * 1e6
if out_cm gt 0.05
  echo "out_cm_v = $&out_cm"
  echo "supply_ua = $&supply"
end

ac dec 100 10k 1g
let gain = db(v(outp) - v(outn))
let freq = real(frequency)
let gain_100k = gain[100]
let below = gain lt (gain_100k - 3)
let index = vecmin(below * vector(length(freq)) + (1 - below) * 1e9)
if index lt length(freq) and index gt 100
  let fa = freq[index - 1]
  let ga = gain[index - 1]
  let gb = gain[index]
  let f3db = fa * (freq[index] / fa) ^ ((ga - gain_100k + 3) / (ga - gb)) / 1e6
  echo "gain_db = $&gain_100k"
  echo "f3db_mhz = $&f3db"
end

* ten periods after 20 us of settling
tran 5n 120u 20u 5n
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let phase1 = 2 * pi * 1e5 * time
let phase3 = 3 * phase1
let h1 = sqrt(mean(out * cos(phase1)) ^ 2 + mean(out * sin(phase1)) ^ 2)
let h3 = sqrt(mean(out * cos(phase3)) ^ 2 + mean(out * sin(phase3)) ^ 2)
if h1 gt 1e-3
  let hd3 = db(h3 / h1)
  echo "hd3_dbc = $&hd3"
end
.endc

.end
