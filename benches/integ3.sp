integ3 alone: integrator gain and phase at 500 kHz from x4, bias from the filter's own chain at code 16
* the bias chain and the cells of its replica
.include build/netlist/gm_cell.spice
.include build/netlist/cmfb_dda.spice
.include build/netlist/bias_core.spice
.include build/netlist/trim_dac.spice
.include build/netlist/tune_servo.spice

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

.control
save x3p x3n x4p x4n
op
print v(x3p) v(x3n)
ac lin 1 500k 500k
let h = (v(x3p) - v(x3n))/(v(x4p) - v(x4n))
let gain_500k_db = db(h)
let phase_500k_deg = 180/pi*cph(h)
print gain_500k_db phase_500k_deg
.endc
.end
