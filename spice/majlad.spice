* majlad: 5th-order elliptic gm-C orthonormal ladder, 1 MHz, trimmed by trim[4:0]
.include coefficients.spice
.include wireload.spice
.include integ1.spice
.include integ2.spice
.include integ3.spice
.include integ4.spice
.include integ5.spice
.include summer.spice
*
* majlad_core brings each feedback loop out as a pair of ports (the amplifier's output and the
* gates it drives), so the stability testbench can open one loop in place. majlad joins them.
.subckt majlad_core VDD VSS inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn
+ fb1 lg1 fb2 lg2 fb3 lg3 fb4 lg4 fb5 lg5 fbs lgs rfb rlg vtune vloop
xbias VDD VSS vbn vbp vbpc bias_core
xdac VDD VSS vbp vbpc trim0 trim1 trim2 trim3 trim4 iN iD trim_dac
xservo VDD VSS vcm vbn iN iD vtune vloop rfb rlg vcn vcc vcp tune_servo

* ladder
xi1 VDD VSS vcm vbn vcn vcc vtune vcp fb1 lg1 x1p x1n x2p x2n integ1
xi2 VDD VSS vcm vbn vcn vcc vtune vcp fb2 lg2 x2p x2n x1p x1n x3p x3n integ2
xi3 VDD VSS vcm vbn vcn vcc vtune vcp fb3 lg3 x3p x3n x2p x2n x4p x4n integ3
xi4 VDD VSS vcm vbn vcn vcc vtune vcp fb4 lg4 x4p x4n x3p x3n x5p x5n integ4
xi5 VDD VSS vcm vbn vcn vcc vtune vcp fb5 lg5 x5p x5n x4p x4n inp inn integ5

* output
xsum VDD VSS vcm vbn vcn vcc vtune vcp fbs lgs ysp ysn x1p x1n x3p x3n x5p x5n summer
xbuf VDD VSS vbn ysp ysn outp outn buffer

* estimated wiring between the blocks, from spice/wireload.spice: the inputs each node feeds in other
* blocks and the routes to them
cwt1 x1p VSS {cwt_x1_side}
cwt2 x1n VSS {cwt_x1_side}
cwt3 x1p x1n {cwt_x1_across}
cwt4 x2p VSS {cwt_x2_side}
cwt5 x2n VSS {cwt_x2_side}
cwt6 x2p x2n {cwt_x2_across}
cwt7 x3p VSS {cwt_x3_side}
cwt8 x3n VSS {cwt_x3_side}
cwt9 x3p x3n {cwt_x3_across}
cwt10 x4p VSS {cwt_x4_side}
cwt11 x4n VSS {cwt_x4_side}
cwt12 x4p x4n {cwt_x4_across}
cwt13 x5p VSS {cwt_x5_side}
cwt14 x5n VSS {cwt_x5_side}
cwt15 x5p x5n {cwt_x5_across}
cwt16 ysp VSS {cwt_ys_side}
cwt17 ysn VSS {cwt_ys_side}
cwt18 ysp ysn {cwt_ys_across}

* estimated wiring of the bias nets, which run the length of the macro
cwb1 vbn VSS 100f
cwb2 vcn VSS 100f
cwb3 vcc VSS 100f
cwb4 vcp VSS 100f
cwb5 vtune VSS 100f
.ends

.subckt majlad VDD VSS inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn
xcore VDD VSS inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn
+ l1 l1 l2 l2 l3 l3 l4 l4 l5 l5 ls ls lr lr lt lt majlad_core
.ends
