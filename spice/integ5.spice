* integ5: node x5, fed by -a4 from x4, -a5 from itself (the ladder's termination) and b from the input

* b reads the full input swing, so it runs at 1.5 times its k with a longer Rs, as gL does in the summer:
* the same Gm with more current to steer. Its Rs is a little shorter than gL's, which lifts the passband
* gain by 0.12 dB, because the common-mode ends of the input range take it near -1 dB at slow. The gmcell
* and model benches read the same parameters.
.param k_b_cell={1.5*k_b} rsk_b=1.96

.subckt integ5 VDD VSS vcm vbn vcn vcc vtune vcp fb lg x5p x5n x4p x4n up un
xa4 VDD VSS x4n x4p x5p x5n vbn vcn vcc vtune vcp lg gm_cell k={k_a4} rsk=1
xa5 VDD VSS x5n x5p x5p x5n vbn vcn vcc vtune vcp lg gm_cell k={k_a5} rsk=1
xb VDD VSS up un x5p x5n vbn vcn vcc vtune vcp lg gm_cell k={k_b_cell} rsk={rsk_b}
* two cmfb_dda: x5 carries 2.5 units of load gate, and a second diode keeps the loop's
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
