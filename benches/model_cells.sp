majlad model: every coefficient cell's Gm and output resistance, and every node's loading, at the fixture's code
.include benches/fixture.spice
vvcm vcm_src 0 {vref}
vsp sp 0 {incm}
vsn sn 0 {incm}
rfp outp 0 1meg
rfn outn 0 1meg

* the filter's own bias chain sets vbn, vcn, vcc, vcp and vtune
xbias vdd 0 vbn vbp vbpc bias_core
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 iN iD trim_dac
xservo vdd 0 vcm vbn iN iD vtune vtune rfb rfb vcn vcc vcp tune_servo

* a cell with its outputs held by sources that read its current, and its own cmfb setting the loads
.subckt probe VDD inp inn vcm vbn vcn vcc vtune vcp outp outn k=1 rsk=1 rsw=2
xg VDD 0 inp inn op on vbn vcn vcc vtune vcp lg gm_cell k={k} rsk={rsk} rsw={rsw}
xc VDD 0 op on vcm vbn vcn vtune vcp lg cmfb_dda
vop op outp dc 0
von on outn dc 0
.ends
vc0 c0 0 dc {vref}

* Gm: a 1 V differential input, outputs held at vcm
vip tip 0 dc {incm} ac 0.5
vin tin 0 dc {incm} ac -0.5
xga1 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a1}
xga2 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a2}
xga3 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a3}
xga4 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a4}
xga5 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a5}
xgb vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_b_cell} rsk={rsk_b}
xgc1 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c1}
xgc3 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c3}
xgc5 vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c5_cell} rsk={rsk_c5} rsw={rsw_c5}
xggl vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_gl_cell} rsk={rsk_gl}
xgu vdd tip tin vcm vbn vcn vcc vtune vcp c0 c0 probe k=1

* output resistance: inputs still, outputs driven 1 V differential
vrp rp 0 dc {vref} ac 0.5
vrn rn 0 dc {vref} ac -0.5
xra1 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_a1}
xra2 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_a2}
xra3 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_a3}
xra4 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_a4}
xra5 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_a5}
xrb vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_b_cell} rsk={rsk_b}
xrc1 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_c1}
xrc3 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_c3}
xrc5 vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_c5_cell} rsk={rsk_c5} rsw={rsw_c5}
xrgl vdd sp sn vcm vbn vcn vcc vtune vcp rp rn probe k={k_gl_cell} rsk={rsk_gl}

* node loading: each integrator with its inputs held at vcm, the cells that read its node, and a
* differential test current; its own cmfb holds the node's common mode as in the filter
xn1 vdd 0 vcm vbn vcn vcc vtune vcp f1 f1 n1p n1n c0 c0 integ1
xn1a vdd n1p n1n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a1}
xn1c vdd n1p n1n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c1}
in1p 0 n1p dc 0 ac 0.5
in1n 0 n1n dc 0 ac -0.5

xn2 vdd 0 vcm vbn vcn vcc vtune vcp f2 f2 n2p n2n c0 c0 c0 c0 integ2
xn2a vdd n2p n2n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a1}
xn2b vdd n2p n2n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a2}
in2p 0 n2p dc 0 ac 0.5
in2n 0 n2n dc 0 ac -0.5

xn3 vdd 0 vcm vbn vcn vcc vtune vcp f3 f3 n3p n3n c0 c0 c0 c0 integ3
xn3a vdd n3p n3n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a2}
xn3b vdd n3p n3n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a3}
xn3c vdd n3p n3n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c3}
in3p 0 n3p dc 0 ac 0.5
in3n 0 n3n dc 0 ac -0.5

xn4 vdd 0 vcm vbn vcn vcc vtune vcp f4 f4 n4p n4n c0 c0 c0 c0 integ4
xn4a vdd n4p n4n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a3}
xn4b vdd n4p n4n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a4}
in4p 0 n4p dc 0 ac 0.5
in4n 0 n4n dc 0 ac -0.5

* x5 also carries a5, which reads the node itself
xn5 vdd 0 vcm vbn vcn vcc vtune vcp f5 f5 n5p n5n c0 c0 c0 c0 integ5
xn5a vdd n5p n5n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_a4}
xn5c vdd n5p n5n vcm vbn vcn vcc vtune vcp c0 c0 probe k={k_c5_cell} rsk={rsk_c5} rsw={rsw_c5}
in5p 0 n5p dc 0 ac 0.5
in5n 0 n5n dc 0 ac -0.5

* ys carries gL, which reads it crossed, and the buffer with its 2 pF loads
xns vdd 0 vcm vbn vcn vcc vtune vcp fs fs nsp nsn c0 c0 c0 c0 c0 c0 summer
xnsb vdd 0 vbn nsp nsn bop bon buffer
cbp bop 0 2p
cbn bon 0 2p
insp 0 nsp dc 0 ac 0.5
insn 0 nsn dc 0 ac -0.5

.control
op
ac dec 1 10k 1Meg
let gm_a1 = (i(v.xga1.vop) - i(v.xga1.von))/2
let gm_a2 = (i(v.xga2.vop) - i(v.xga2.von))/2
let gm_a3 = (i(v.xga3.vop) - i(v.xga3.von))/2
let gm_a4 = (i(v.xga4.vop) - i(v.xga4.von))/2
let gm_a5 = (i(v.xga5.vop) - i(v.xga5.von))/2
let gm_b = (i(v.xgb.vop) - i(v.xgb.von))/2
let gm_c1 = (i(v.xgc1.vop) - i(v.xgc1.von))/2
let gm_c3 = (i(v.xgc3.vop) - i(v.xgc3.von))/2
let gm_c5 = (i(v.xgc5.vop) - i(v.xgc5.von))/2
let gm_gl = (i(v.xggl.vop) - i(v.xggl.von))/2
let gm_unit = (i(v.xgu.vop) - i(v.xgu.von))/2
let go_a1 = (i(v.xra1.vop) - i(v.xra1.von))/2
let go_a2 = (i(v.xra2.vop) - i(v.xra2.von))/2
let go_a3 = (i(v.xra3.vop) - i(v.xra3.von))/2
let go_a4 = (i(v.xra4.vop) - i(v.xra4.von))/2
let go_a5 = (i(v.xra5.vop) - i(v.xra5.von))/2
let go_b = (i(v.xrb.vop) - i(v.xrb.von))/2
let go_c1 = (i(v.xrc1.vop) - i(v.xrc1.von))/2
let go_c3 = (i(v.xrc3.vop) - i(v.xrc3.von))/2
let go_c5 = (i(v.xrc5.vop) - i(v.xrc5.von))/2
let go_gl = (i(v.xrgl.vop) - i(v.xrgl.von))/2
let vx1 = v(n1p) - v(n1n)
let vx2 = v(n2p) - v(n2n)
let vx3 = v(n3p) - v(n3n)
let vx4 = v(n4p) - v(n4n)
let vx5 = v(n5p) - v(n5n)
let vys = v(nsp) - v(nsn)
let vbuf = v(bop) - v(bon)
wrdata model_cells.txt gm_a1 gm_a2 gm_a3 gm_a4 gm_a5 gm_b gm_c1 gm_c3 gm_c5 gm_gl gm_unit go_a1 go_a2 go_a3 go_a4 go_a5 go_b go_c1 go_c3 go_c5 go_gl vx1 vx2 vx3 vx4 vx5 vys vbuf
.endc
.end
