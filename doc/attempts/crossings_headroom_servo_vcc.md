# crossings_headroom_servo_vcc

The headroom row (least vds - vdsat over the saturated devices, at least 50 mV) at the crossing ff,
1.62 V, 125 C, res and cap low (`ff_lv_hot_rclow`). Before: 49.2 mV on the servo's vcc source
`xservo.xmpcc` at code 0 (make crossings on commit 140c1e4). Best so far: met, 51.5 mV at that crossing on
commit c47d4de, where the least margin is now the replica's steering device at code 31 and the source
itself has 73 mV or more.

## What limits it

MPcc and MPcn copy the 5 uA of MNb0 into the vcc and vcn stacks from a local lvt PMOS diode (MPb0). At
1.62 V and 125 C the fast PMOS runs at 7.2 uA with a Vov of 236 mV, so its vdsat (237 mV) nearly fills the
346 mV between VDD and vcc. The room is VDD - vcc, which the level stacks set, so the source's vdsat is the
only part we can move without touching the cells' levels.

## Attempt 1: the sources and their diode at W/L 16 (kept)

MPb0, MPcn and MPcc go from W = 16 (two fingers) to W = 32 (four fingers) at L = 2, so the ratio and the
current stay and the Vov falls by about the square root of two.

Measured on commit 9886759 with
`signoff sim signoff/majlad.toml headroom --corner tt,slow,fast --samples 0 -j 2 --out build/hr-mp32/ci` and
`signoff sim crossings/crossings.toml headroom --corner CROSSINGS --samples 0 -j 2 --out build/hr-mp32/x`,
where CROSSINGS is the comma-separated list of all seven crossings.

| Run | tt (mV) | slow (mV) | fast (mV) | ff_lv_hot_rclow (mV) | least tune_servo device there |
|---|---|---|---|---|---|
| before (commit 425ce90) | 55.6 | 60.0 | 54.7 | 49.2 (xmpcc) | xmpcc 49.2 |
| W/L 16 (commit 9886759) | 55.7 | 59.8 | 52.3 | 51.2 (c5 M3) | xmpn2 73.2 |

The source now has 73 mV or more at every crossing. The mirror's slightly different channel-length
modulation raises vcc by a few millivolts, which is what takes 2.4 mV from the fast corner's least margin
(integ3's a2 cascode M5p at code 0).

Outcome: met and kept.

## Cost

On commit c47d4de, which carries this change, `signoff sim signoff/majlad.toml function stability startup
noise power headroom trimdac gmcell --corner tt,slow,fast --samples 0 -j 2 --out build/sim-check` met every
row that was met before. The gmcell bench's output resistance at fast, already far under its 40 MOhm row,
fell from 0.666 to 0.639 MOhm at code 0 and from 6.05 to 5.88 MOhm at code 31 (the same run with only this
change undone on the working tree, build/g-mp16), because vcc sits a few millivolts higher and the bench
holds the outputs at vcm. The trim and thd benches, run at tt only on commit 355fcde (the same circuit) with
`signoff sim signoff/majlad.toml trim thd --corner tt --samples 0 -j 2`, met their rows: fscale_trimmed
0.216 %, stopband 52.2 dB, thd -50.0 dBc. They were not run at slow and fast.
