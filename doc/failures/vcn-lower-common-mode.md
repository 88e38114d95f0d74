# A lower vcn gave the steering devices their room at ff but broke the common-mode row at slow

To meet the headroom row at ff with res and cap high, the vcn copy in tune_servo (MN3r) was widened from
W = 3 to W = 4.2 in seven fingers. vcn fell 10 to 15 mV at every corner, which gave every cell's steering
device M3 the room it lacked at ff and -40 C (33.0 to 53.1 mV). At slow, incm 0.95 V and vref 0.85 V the
pass gain fell to -1.23 dB against the -1.0 dB of the common-mode row.

## Cause

The input cell reads the source, which sits 100 mV above the integrator nodes in that case, so its input
device M1 has the least room of any cell there, and vcn sets that room. At slow every millivolt of vcn is
spent (see the note "Cascode levels did not follow the integrator nodes over the codes"), so vcn may only
fall at ff, never at ss.

## Fix

The vcn copy is back at W = 3 in one finger. The attempts and what would meet both rows are recorded in
doc/attempts/crossings_headroom_c5.md.
