integ3 alone: integrator gain and phase at 500 kHz from x4, bias from the filter's own chain at code 16, x3 loaded by its next stages
* the bias chain and the cells of its replica
.include build/netlist/gm_cell.spice
.include build/netlist/cmfb_dda.spice
.include build/netlist/bias_core.spice
.include build/netlist/trim_dac.spice
.include build/netlist/tune_servo.spice
.include spice/coefficients.spice

vsup vdd 0 {vdd}

* code 16 on the trim pins, vcm through 10 kOhm with 10 pF as in the filter's testbench
rt4 trim4 vdd 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
vvcm vcm_src 0 0.9
rvcm vcm vcm_src 10k
cvcm vcm 0 10p

xbias vdd 0 vbn vbp vbpc bias_core
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 iN iD trim_dac
xservo vdd 0 vcm vbn iN iD vtune vtune rfb rfb vcn vcc vcp tune_servo

* x4 driven differentially through 500 Ohm per side, x2 held at the common mode the same way
vx4p sx4p 0 dc 0.9 ac 0.5
vx4n sx4n 0 dc 0.9 ac -0.5
rx4p x4p sx4p 500
rx4n x4n sx4n 500
vx2 sx2 0 dc 0.9
rx2p x2p sx2 500
rx2n x2n sx2 500
xdut vdd 0 vcm vbn vcn vcc vtune vcp lg lg x3p x3n x2p x2n x4p x4n integ3

* x3's next stages: integ2's a2, integ4's a3 (crossed) and the summer's c3
* Their load gates sit at VDD and each output is held at 0.9 V through 500 Ohm per side, so x3 sees
* the input devices with their tails, Rs and steering drains working as in the filter.
vhold shold 0 dc 0.9
xla2 vdd 0 x3p x3n la2p la2n vbn vcn vcc vtune vcp vdd gm_cell k={k_a2} rsk=1
xla3 vdd 0 x3n x3p la3p la3n vbn vcn vcc vtune vcp vdd gm_cell k={k_a3} rsk=1
xlc3 vdd 0 x3p x3n lc3p lc3n vbn vcn vcc vtune vcp vdd gm_cell k={k_c3} rsk=1
rla2p la2p shold 500
rla2n la2n shold 500
rla3p la3p shold 500
rla3n la3n shold 500
rlc3p lc3p shold 500
rlc3n lc3n shold 500

.control
save x3p x3n x4p x4n la2p la2n la3p la3n lc3p lc3n
op
print v(x3p) v(x3n)
print v(la2p) v(la2n) v(la3p) v(la3n) v(lc3p) v(lc3n)
ac lin 1 500k 500k
let h = (v(x3p) - v(x3n))/(v(x4p) - v(x4n))
let gain_500k_db = db(h)
let phase_500k_deg = 180/pi*cph(h)
print gain_500k_db phase_500k_deg
.endc
.end
