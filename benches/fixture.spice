* majlad testbench fixture: the filter's levels above the leaf cells, supply ramp,
* 1 kOhm differential source at sp/sn, vcm through 10 kOhm with 10 pF, 2 pF loads, trim code
.include spice/majlad.spice
.param code=16 tramp=10u vstart=0

* input and reference common modes, each anywhere in 0.85..0.95 V
.param incm=0.9 vref=0.9

.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* supply: dc value for .op, .ac and .noise, a ramp in transients
vsup vdd 0 dc {vdd} pwl(0 {vstart*vdd} {tramp} {vdd})

* source impedance and loads
rsp inp sp 500
rsn inn sn 500
rvcm vcm vcm_src 10k
cvcm vcm 0 10p
clp outp 0 2p
cln outn 0 2p

* trim pins follow the supply through 1 kOhm
et0 t0 0 vdd 0 {bit0}
et1 t1 0 vdd 0 {bit1}
et2 t2 0 vdd 0 {bit2}
et3 t3 0 vdd 0 {bit3}
et4 t4 0 vdd 0 {bit4}
rt0 trim0 t0 1k
rt1 trim1 t1 1k
rt2 trim2 t2 1k
rt3 trim3 t3 1k
rt4 trim4 t4 1k
