* integ4: node x4, fed by -a3 from x3 and a4 from x5
.subckt integ4 VDD VSS vcm vbn vcn vcc vtune vcp fb lg x4p x4n x3p x3n x5p x5n
xa3 VDD VSS x3n x3p x4p x4n vbn vcn vcc vtune vcp lg gm_cell k={k_a3} rsk=1
xa4 VDD VSS x5p x5n x4p x4n vbn vcn vcc vtune vcp lg gm_cell k={k_a4} rsk=1
xcm VDD VSS x4p x4n vcm vbn vcn vtune vcc fb cmfb_dda
xc1 x4p x4n sky130_fd_pr__cap_mim_m3_1 W={mim_x4} L={mim_x4} MF=1
xc2 x4n x4p sky130_fd_pr__cap_mim_m3_1 W={mim_x4} L={mim_x4} MF=1
* grounded halves hold the common-mode pole low, so the cmfb loop crosses well before its mirror pole
xg1 x4p VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x4} L={mimg_x4} MF=1
xg2 x4n VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x4} L={mimg_x4} MF=1
* estimated wiring, from spice/wireload.spice
cw1 x4p VSS {cw_x4_side}
cw2 x4n VSS {cw_x4_side}
cw3 x4p x4n {cw_x4_across}
.ends
