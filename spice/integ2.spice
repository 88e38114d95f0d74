* integ2: node x2, fed by -a1 from x1 and a2 from x3
.subckt integ2 VDD VSS vcm vbn vcn vcc vtune vcp fb lg x2p x2n x1p x1n x3p x3n
xa1 VDD VSS x1n x1p x2p x2n vbn vcn vcc vtune vcp lg gm_cell k={k_a1} rsk=1
xa2 VDD VSS x3p x3n x2p x2n vbn vcn vcc vtune vcp lg gm_cell k={k_a2} rsk=1
xcm VDD VSS x2p x2n vcm vbn vcn vtune vcc fb cmfb_dda
xc1 x2p x2n sky130_fd_pr__cap_mim_m3_1 W={mim_x2} L={mim_x2} MF=1
xc2 x2n x2p sky130_fd_pr__cap_mim_m3_1 W={mim_x2} L={mim_x2} MF=1
* grounded halves hold the common-mode pole low, so the cmfb loop crosses well before its mirror pole
xg1 x2p VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x2} L={mimg_x2} MF=1
xg2 x2n VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x2} L={mimg_x2} MF=1
* estimated wiring, from spice/wireload.spice
cw1 x2p VSS {cw_x2_side}
cw2 x2n VSS {cw_x2_side}
cw3 x2p x2n {cw_x2_across}
.ends
