# integ3's odd finger counts broke the common centroid

The first integ3 script interleaved every matched pair as A B B A A B B A, which balances only an even
number of fingers a side. Magic's extraction of integ3 on commit 6c04cc9 put the a2 tails' sp and sn
centroids 1.197 um apart (three fingers a side, A B B A A B) and a3's load and cascode 0.440 um apart
(seven a side). The steering, cascode and cmfb rows were not interleaved at all: their two sides sat
2.08 to 12.48 um apart (`python -m majlad.extraction matching` on the folder of `signoff run
signoff/integ3.toml`).

## Cause

Two sides of m fingers each in 2m places have equal centroids only if the positions of one side add up
to m(2m - 1)/2, which is no whole number for an odd m. One finger a side can never share a centroid in a
row, and the script placed the steering and cascode fingers side by side.

## Fix

Each row is built from the cell's matched groups. An even count is a palindrome, and an odd one is laid
about a dummy in the middle (B A A - B B A, with palindromic fingers around it). A matched device of one
finger is drawn as two halves. Groups that share a row nest about its middle, so a2's M3 and M4 share one
centroid, as do the cmfb's four sense devices and its four tails. Every matched pair of the extraction on
commit 080db4c reads 0.000 um.

Halving a device changes its finger width, and at these widths the drain current follows it. At the same
bias in a scratch deck on the tt models, two halves give -7.7 % against one finger for the cmfb tails
(4 um to 2 x 2 um), -3.5 % for its sense devices (8 to 2 x 4 um), -1.1 % for a2's M3, M4 and M5 (14.95 to
2 x 7.47 um) and -0.8 % for the cmfb steering pair (20 to 2 x 10 um). The schematics of those devices
should carry nf = 2, so that they simulate what is drawn.
