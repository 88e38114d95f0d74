* integ3: node x3, fed by -a2 from x2 and a3 from x4
.subckt integ3 VDD VSS vcm vbn vcn vcc vtune vcp fb lg x3p x3n x2p x2n x4p x4n
xa2 VDD VSS x2n x2p x3p x3n vbn vcn vcc vtune vcp lg gm_cell k={k_a2} rsk=1
xa3 VDD VSS x4p x4n x3p x3n vbn vcn vcc vtune vcp lg gm_cell k={k_a3} rsk=1
xcm VDD VSS x3p x3n vcm vbn vcn vtune vcc fb cmfb_dda
xc1 x3p x3n sky130_fd_pr__cap_mim_m3_1 W={mim_x3} L={mim_x3} MF=1
xc2 x3n x3p sky130_fd_pr__cap_mim_m3_1 W={mim_x3} L={mim_x3} MF=1
* grounded halves hold the common-mode pole low, so the cmfb loop crosses well before its mirror pole
xg1 x3p VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x3} L={mimg_x3} MF=1
xg2 x3n VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x3} L={mimg_x3} MF=1
.ends
