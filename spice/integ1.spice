* integ1: node x1, fed by a1 from x2
.subckt integ1 VDD VSS vcm vbn vcn vcc vtune vcp fb lg x1p x1n x2p x2n
xa1 VDD VSS x2p x2n x1p x1n vbn vcn vcc vtune vcp lg gm_cell k={k_a1} rsk=1
xcm VDD VSS x1p x1n vcm vbn vcn vtune vcc fb cmfb_dda
* Cd as two anti-parallel halves, so each side carries one bottom plate
xc1 x1p x1n sky130_fd_pr__cap_mim_m3_1 W={mim_x1} L={mim_x1} MF=1
xc2 x1n x1p sky130_fd_pr__cap_mim_m3_1 W={mim_x1} L={mim_x1} MF=1
* grounded halves hold the common-mode pole low, so the cmfb loop crosses well before its mirror pole
xg1 x1p VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x1} L={mimg_x1} MF=1
xg2 x1n VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x1} L={mimg_x1} MF=1
* estimated wiring, from spice/wireload.spice
cw1 x1p VSS {cw_x1_side}
cw2 x1n VSS {cw_x1_side}
cw3 x1p x1n {cw_x1_across}
.ends
