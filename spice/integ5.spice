* integ5: node x5, fed by -a4 from x4, -a5 from itself (the ladder's termination) and b from the input
.subckt integ5 VDD VSS vcm vbn vcn vcc vtune vcp fb lg x5p x5n x4p x4n up un
xa4 VDD VSS x4n x4p x5p x5n vbn vcn vcc vtune vcp lg gm_cell k={k_a4} rsk=1
xa5 VDD VSS x5n x5p x5p x5n vbn vcn vcc vtune vcp lg gm_cell k={k_a5} rsk=1
xb VDD VSS up un x5p x5n vbn vcn vcc vtune vcp lg gm_cell k={k_b} rsk=1
* two cmfb_dda: x5 carries 2.3 units of load gate, and a second diode keeps the loop's
* mirror pole high enough for 60 deg with the larger grounded halves
xcm VDD VSS x5p x5n vcm vbn vcn vtune vcc fb cmfb_dda
xcm2 VDD VSS x5p x5n vcm vbn vcn vtune vcc fb cmfb_dda
xc1 x5p x5n sky130_fd_pr__cap_mim_m3_1 W={mim_x5} L={mim_x5} MF=1
xc2 x5n x5p sky130_fd_pr__cap_mim_m3_1 W={mim_x5} L={mim_x5} MF=1
* grounded halves hold the common-mode pole low, so the cmfb loop crosses well before its mirror pole
xg1 x5p VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x5} L={mimg_x5} MF=1
xg2 x5n VSS sky130_fd_pr__cap_mim_m3_1 W={mimg_x5} L={mimg_x5} MF=1
* estimated wiring, from spice/wireload.spice
cw1 x5p VSS {cw_x5_side}
cw2 x5n VSS {cw_x5_side}
cw3 x5p x5n {cw_x5_across}
.ends
