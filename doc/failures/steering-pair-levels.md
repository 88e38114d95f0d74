# Longer steering pairs took the steering device's room and two loops' margin

With the steering pairs at three times W and L (L = 1.5 um) and nothing else changed, the headroom bench
read 14.6, 14.7 and 17.2 mV at tt, slow and fast, all on c5's M3n at code 31 (integ3's a3 M3p 24.2 mV at
tt), against 57.1, 60.7 and 54.5 mV on commit e4bfb8b (`signoff sim ... headroom --schematic`, build/v2
and build/basetree). The stability bench then read 55.5 deg at fast on ys at code 31, and the replica's
loop 53.5 deg at slow, code 0, against 61.9 and 77.9 deg on e4bfb8b.

## Causes

An lvt device at L = 1.5 um needs 41 to 48 mV less Vgs than one at L = 0.5 at the same current density
(diode op points at tt, slow and fast). vcn did not move, so dp rose by that much and M3's vds fell from
0.123 to 0.089 V in a1 at tt, code 31, while the input device gained the same.

The cmfb_dda's steering copy had followed the cells to L = 1.5 at their density. Its nine times larger
gate capacitance sits on q0, inside every common-mode loop, and cost 6 to 9 deg at fast. Against the
cells' pair at L = 1.5, a copy at L = 0.5 held the node levels over the codes as well: at tt the x1 common
mode moves 34 mV from code 0 to 31 with the short copy, 36 mV with the long one and 48 mV on e4bfb8b (op
points of the stability deck).

The replica's loop has a second path at low frequency, through the filtered replica outputs into vcn and
from vcn into the replica's own steering devices. With the longer pairs that path is stronger, and the
notch it makes near 0.4 MHz at slow, code 0 lost its depth, so the loop gain crossed 0 dB there with 53.5
deg (scratch runs of the stability deck with one change at a time: the old pairs gave 67.9 deg, the old
vcn copy 60.4 deg).

## Fixes

- The vcn copy MN3r moves to the cells' L: std Vt W = 8 L = 1.5 (was W = 3 L = 0.5). Its Vgs falls by 51,
  54 and 51 mV at tt, slow and fast, a few mV more than the cells' pair, which gives c5's narrower M3 its
  room back.
- The filter capacitors Ctp and Ctn double (W = 20 L = 20, about 3.4 pF), which puts the filter's pole near
  100 kHz. In the scratch runs the replica's loop at slow, code 0 went to 75.0 deg, and the servo at fast,
  code 0 from 81.5 to 75.9 deg.
- The cmfb_dda's copy MS1, MS2 first stayed at W = 20 L = 0.5. With the cmfb's output cascode copy MK in
  place (commit c49515e), the lower vcn took q0 down with it, and the sense device MA2 on q0 read 48.1 mV at
  slow, code 31 (`headroom --schematic`, build/e in a scratch worktree). The copy is now W = 30 L = 0.75,
  still at the cells' density, which raises q0 by about 20 mV for 2.25 times the gate capacitance.

On the cells of commit c49515e with these changes, the headroom bench reads 55.4, 57.5 and 52.5 mV at tt,
slow and fast (the replica's M5p at fast, code 0), the cmfb loops' worst margin is 60.6 deg at fast and the
servo's 71.0 deg (`headroom` and `stability --schematic`, build/e2 in the same scratch worktree). The
first figures of this note come from a scratch worktree on commit e4bfb8b with the cells edited.
