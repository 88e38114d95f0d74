RC pair driven differentially, wrdata samples for the reader tests
vp inp 0 dc 0 ac 0.5
vn inn 0 dc 0 ac 0.5 180
rp inp outp 1k
cp outp 0 1n
rn inn outn 1k
cn outn 0 1n

.control
set num_threads=1
ac dec 5 1k 10meg
wrdata rc_pair_ac.txt v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata rc_pair_ac_names.txt v(outp) vdb(outn)
.endc
.end
