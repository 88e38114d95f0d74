# crossings_headroom_replica_tail

The headroom row (least vds - vdsat over the saturated devices, at least 50 mV) at ss, 125 C, res and cap
low, vcm 0.85 V, at 1.62 and 1.98 V (`ss_lv_hot_rclow_vcm085`, `ss_hv_hot_rclow_vcm085`). Before: 29.6 mV
on the replica's tail `xservo.xr2.xmt2` at code 0 (make crossings on commit 140c1e4, and 29.6 mV on commit
425ce90 with the new bench). Best so far: 29.6 mV (no attempt has improved it without breaking the
replica's input device).

## What limits it

We printed the replica and a ladder cell at the same node at code 0 (operating points of the
ss_lv_hot_rclow_vcm085 run on commit 425ce90):

| Device | Vgs (mV) | Vds (mV) | Vdsat (mV) | Margin (mV) | Id (uA) |
|---|---|---|---|---|---|
| replica xr2 tail MT2 (low side) | 711 | 230 | 200 | 29.6 | 20.1 |
| replica xr2 tail MT1 (high side) | 711 | 282 | 200 | 82.0 | 20.6 |
| replica xr2 input M1 (high side) | 631 | 246 | 134 | 111.9 | 28.5 |
| integ2 a2 tail MT1 | 711 | 299 | 200 | 99.0 | 10.3 |

The replica's inputs sit at vcm +- V_R/2 (0.913 and 0.794 V, so V_R is 120 mV at this corner), while the
ladder's cells read nodes that sit 60 to 75 mV above vcm at code 0. The low input is therefore 115 mV under
the ladder's inputs. At ss and 125 C the tail's Vov is 239 mV (standard-Vt, W/L 6 at 20 uA), so its vdsat
of 200 mV leaves nothing for the drop.

Moving the replica's input common mode trades the low side's tail against the high side's input device one
for one. The tail's margin hardly moves with the code (29.6, 31.4 and 33.0 mV at codes 0, 16 and 31), but
the input device's falls from 111.9 to 53.8 mV, because vcn follows the nodes down as beta rises while the
replica's inputs stay at vcm. At code 31 the two margins add up to 87 mV, so no input common mode puts both
over 50 mV. The row needs about 15 mV more room in the replica's stack at code 31 (a lower tail vdsat, a
higher vcn at ss and 125 C only, or a smaller V_R), besides an upward shift of the inputs.

## Attempts

Figures from `signoff sim signoff/majlad.toml headroom --corner tt,slow,fast --samples 0 -j 1` and
`signoff sim crossings/crossings.toml headroom --corner CROSSINGS --samples 0 -j 1` (CROSSINGS is the
comma-separated list of the seven crossings), on the working tree of commit c47d4de with the change named.
Both changes were reverted.

| # | Change | tt | slow | fast | ss_lv_hot_rclow_vcm085 | ss_hv_hot_rclow_vcm085 | Outcome |
|---|---|---|---|---|---|---|---|
| - | c47d4de | 58.6 | 62.8 | 52.3 | 29.6 (tail, code 0) | 29.6 (tail, code 0) | |
| 1 | the input buffer (MF1, MF2) holds the low input at vcm instead of the midpoint, so the inputs sit at vcm and vcm + V_R | 50.6 | 49.4 | 47.3 | 3.3 (input M1, code 31) | 10.3 (input M1, code 31) | tail 78.5 mV, but M1 fails everywhere at code 31, reverted |
| 2 | Rr1 and Rr2 at 112.5 and 37.5 um (was 75 each), so V_R stays and the inputs move up by V_R/4 | 58.6 | 62.6 | 54.0 | 29.8 (input M1, code 31) | 37.7 (input M1, code 31) | tail 50.8 mV or more, M1 now the miss, reverted |

Both confirm the analysis above. Attempt 2 is the best split of the room that a shift of the inputs can
give, and it leaves M1 at code 31 with 30 to 38 mV. A third attempt that lowered vcn (the W = 4.2 vcn copy
of the c5 record, commit 7fbcf40) took a further 20 mV from M1 at this crossing, so the two records pull
against each other.

## What would meet it

The tail's vdsat is the largest term. Tails at twice their W/L would lose about 60 mV of vdsat at ss and
125 C (strong inversion), which alone meets the row without moving the inputs. The tails are in gm_cell,
which another worker owns, and they are copied into integ3's layout table. A smaller V_R would also help but
costs the servo's accuracy (the replica's offset is read against V_R), and the trim scale spread row already
fails.
