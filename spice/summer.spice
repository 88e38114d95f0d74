* summer: c1 x1 + c3 x3 + c5 x5 into the diode-connected gL cell at ys

* c5 is 1 uS. It runs at three times its k with an Rs scale of 4.85, so its steering and cascode devices come
* out at L = 0.5 and 2.2 um wide, with the other cells' vdsat and cascode levels; gm Rs/2 near 4.6 holds its Gm. Its Rs is
* 0.35 um wide so the resistor's capacitance to VSS puts no zero near the band. The gmcell bench reads
* the same parameters.
.param k_c5_cell={3*k_c5} rsk_c5=4.85 rsw_c5=0.35

* ys carries the output swing on top of the ladder's offsets, so gL runs at 1.5 times its k with Rs 2 times
* longer: the same Gm with 1.5 times the current to steer. b is sized nearly the same way, because b's
* distortion of the input is what gL's own curvature used to cancel, and alike the two track out of the
* passband gain.
.param k_gl_cell={1.5*k_gl} rsk_gl=2.003

.subckt summer VDD VSS vcm vbn vcn vcc vtune vcp fb lg ysp ysn x1p x1n x3p x3n x5p x5n
xc1 VDD VSS x1p x1n ysp ysn vbn vcn vcc vtune vcp lg gm_cell k={k_c1} rsk=1
xc3 VDD VSS x3p x3n ysp ysn vbn vcn vcc vtune vcp lg gm_cell k={k_c3} rsk=1
xc5 VDD VSS x5p x5n ysp ysn vbn vcn vcc vtune vcp lg gm_cell k={k_c5_cell} rsk={rsk_c5} rsw={rsw_c5}
* gL reads ys crossed, so it draws current like a resistor of 1/Gm
xgl VDD VSS ysn ysp ysp ysn vbn vcn vcc vtune vcp lg gm_cell k={k_gl_cell} rsk={rsk_gl}
* eight cmfb_dda: ys carries 3 units of load gate on a small grounded cap, because that cap
* also sets the summer's output pole; eight diodes keep the loop's mirror pole above its crossover
xcm VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xcm2 VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xcm3 VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xcm4 VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xcm5 VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xcm6 VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xcm7 VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xcm8 VDD VSS ysp ysn vcm vbn vcn vtune vcc fb cmfb_dda
xg1 ysp VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_ys} L={mimg_ys} MF=1
xg2 ysn VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_ys} L={mimg_ys} MF=1
* estimated wiring, from spice/wireload.spice
cw1 ysp VSS {cw_ys_side}
cw2 ysn VSS {cw_ys_side}
cw3 ysp ysn {cw_ys_across}
.ends
