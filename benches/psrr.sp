majlad psrr: differential gain, and rejection of the supply and the input common mode, at 100 kHz and 1 MHz, code 16
.include benches/fixture.spice
vvcm vcm_src 0 {vref}
vsp sp 0 dc {incm} ac 0.5
vsn sn 0 dc {incm} ac -0.5
xdut vdd 0 inp inn vcm trim4 trim3 trim2 trim1 trim0 outp outn majlad

.control
save outp outn
let dm = vector(2)
let cm = vector(2)
let sup = vector(2)

* one run a source; dec 1 gives exactly the points 100 kHz and 1 MHz
ac dec 1 100k 1Meg
let dm = vm(outp,outn)

alter vsp acmag = 1
alter vsn acmag = 1
ac dec 1 100k 1Meg
let cm = vm(outp,outn)

alter vsp acmag = 0
alter vsn acmag = 0
alter vsup acmag = 1
ac dec 1 100k 1Meg
let sup = vm(outp,outn)

let gain_100k_db = db(dm[0])
let gain_1m_db = db(dm[1])
let psrr_100k_db = db(dm[0]/sup[0])
let psrr_1m_db = db(dm[1]/sup[1])
let cmrr_100k_db = db(dm[0]/cm[0])
let cmrr_1m_db = db(dm[1]/cm[1])
print gain_100k_db gain_1m_db psrr_100k_db psrr_1m_db cmrr_100k_db cmrr_1m_db
.endc
.end
