buffer in place: driven by its summer on the filter's bias chain at code 16, gain, bandwidth and HD3 into 2 pF per side
.include spice/coefficients.spice
.include spice/wireload.spice
.include spice/summer.spice
.param vref=0.9

* each summer input carries the ac stimulus in its own run; x1 carries the tone
.param ax1=0 ax3=0 ax5=0 tone=0

vdd vdd 0 {vdd}

* code 16 on the trim pins, vcm through 10 kOhm with 10 pF as in the filter's testbench
rt4 trim4 vdd 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
vvcm vcm_src 0 {vref}
rvcm vcm vcm_src 10k
cvcm vcm 0 10p

xbias vdd 0 vbn vbp vbpc bias_core
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 iN iD trim_dac
xservo vdd 0 vcm vbn iN iD vtune vtune rfb rfb vcn vcc vcp tune_servo

* x1, x3 and x5 at the nodes' level through 500 Ohm per side
vx1p sx1p 0 dc {vref} ac {ax1/2} sin({vref} {tone} 100k)
vx1n sx1n 0 dc {vref} ac {-ax1/2} sin({vref} {-tone} 100k)
vx3p sx3p 0 dc {vref} ac {ax3/2}
vx3n sx3n 0 dc {vref} ac {-ax3/2}
vx5p sx5p 0 dc {vref} ac {ax5/2}
vx5n sx5n 0 dc {vref} ac {-ax5/2}
rx1p x1p sx1p 500
rx1n x1n sx1n 500
rx3p x3p sx3p 500
rx3n x3n sx3n 500
rx5p x5p sx5p 500
rx5n x5n sx5n 500

xsum vdd 0 vcm vbn vcn vcc vtune vcp lgs lgs ysp ysn x1p x1n x3p x3n x5p x5n summer
vsupply vdd buffer_vdd 0
xbuffer buffer_vdd 0 vbn ysp ysn outp outn buffer
cload_p outp 0 2p
cload_n outn 0 2p

.control
* these live in the constants plot, because every analysis below opens a plot of its own
let f3db_inputs = 0*vector(3)
let found = 0
let k = 0
let tone_peak = 0
let buffer_300k = 0*vector(2)

save outp outn ysp ysn x1p x1n x3p x3n x5p x5n vsupply#branch
op
let out_cm = (v(outp) + v(outn)) / 2
let ys_cm = (v(ysp) + v(ysn)) / 2
let supply = i(vsupply) * 1e6
if out_cm gt 0.05
  echo "out_cm_v = $&out_cm"
  echo "ys_cm_v = $&ys_cm"
  echo "supply_ua = $&supply"
end

* -3 dB from each summer input to out and to ys; the x1 run also gives the buffer alone, from ys to out
foreach input x1 x3 x5
  alterparam ax1 = 0
  alterparam ax3 = 0
  alterparam ax5 = 0
  alterparam a$input = 1
  reset
  ac dec 100 10k 1g
  let freq = real(frequency)
  let chain = (v(outp) - v(outn)) / (v({$input}p) - v({$input}n))
  let summer = (v(ysp) - v(ysn)) / (v({$input}p) - v({$input}n))
  let buffer = (v(outp) - v(outn)) / (v(ysp) - v(ysn))
  strcmp first $input x1
  foreach transfer chain summer buffer
    strcmp own $transfer buffer
    if $own ne 0 or $first eq 0
      let gain = db($transfer)
      let gain_100k = gain[100]
      let below = gain lt (gain_100k - 3)
      let index = vecmin(below * vector(length(freq)) + (1 - below) * 1e9)
      if index lt length(freq) and index gt 100
        let fa = freq[index - 1]
        let ga = gain[index - 1]
        let gb = gain[index]
        let f3db = fa * (freq[index] / fa) ^ ((ga - gain_100k + 3) / (ga - gb)) / 1e6
        echo "{$transfer}_f3db_{$input}_mhz = $&f3db"
        strcmp row $transfer chain
        if $row eq 0
          let f3db_inputs[k] = f3db
          let found = found + 1
        end
      end
    end
  end
  if $first eq 0
    let buffer_gain = db(buffer[100])
    echo "gain_db = $&buffer_gain"
    let tone_peak = 0.05 / abs(summer[100])
  end
  let k = k + 1
end

* the buffer alone at the third harmonic, for the HD3 below
alterparam ax1 = 1
alterparam ax3 = 0
alterparam ax5 = 0
reset
ac lin 1 300k 300k
let buffer = (v(outp) - v(outn)) / (v(ysp) - v(ysn))
let buffer_300k[0] = real(buffer)
let buffer_300k[1] = imag(buffer)

* The row takes the least of the three, so it is printed only when every input gave its figure.
if found eq 3
  let f3db_mhz = vecmin(f3db_inputs)
  echo "f3db_mhz = $&f3db_mhz"
end

* 100 mVpp per side at ys from the summer, ten periods after 20 us of settling
alterparam ax1 = 0
alterparam ax3 = 0
alterparam ax5 = 0
alterparam tone = $&tone_peak
reset
tran 5n 120u 20u 5n
linearize v(outp) v(outn) v(ysp) v(ysn)
let out = v(outp) - v(outn)
let ys = v(ysp) - v(ysn)
let phase1 = 2 * pi * 1e5 * time
let phase3 = 3 * phase1

* phasors c - j s of each harmonic, then the buffer's own third harmonic: out's less the buffer's
* linear gain at 300 kHz times the summer's
let oc1 = 2 * mean(out * cos(phase1))
let os1 = 2 * mean(out * sin(phase1))
let oc3 = 2 * mean(out * cos(phase3))
let os3 = 2 * mean(out * sin(phase3))
let yc1 = 2 * mean(ys * cos(phase1))
let ys1 = 2 * mean(ys * sin(phase1))
let yc3 = 2 * mean(ys * cos(phase3))
let ys3 = 2 * mean(ys * sin(phase3))
let gr = buffer_300k[0]
let gi = buffer_300k[1]
let rc3 = oc3 - (gr * yc3 + gi * ys3)
let rs3 = os3 - (gr * ys3 - gi * yc3)
let h1 = sqrt(oc1 ^ 2 + os1 ^ 2)
let y1 = sqrt(yc1 ^ 2 + ys1 ^ 2)
let ys_peak_mv = y1 / 2 * 1000
echo "ys_peak_mv = $&ys_peak_mv"
if h1 gt 1e-3 and y1 gt 1e-3
  let hd3_out = db(sqrt(oc3 ^ 2 + os3 ^ 2) / h1)
  let hd3_ys = db(sqrt(yc3 ^ 2 + ys3 ^ 2) / y1)
  let hd3 = db(sqrt(rc3 ^ 2 + rs3 ^ 2) / h1)
  echo "hd3_out_dbc = $&hd3_out"
  echo "hd3_ys_dbc = $&hd3_ys"
  echo "hd3_dbc = $&hd3"
end
.endc

.end
