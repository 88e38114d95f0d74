# The model's bare cubic stalled the transient at large inputs

The first model gave each coefficient cell a current gm (v - k3 v^3). With k3 = 3 /V^2 (the k = 1 cell's
HD3 of -39 dBc at 240 mVpp gives 3.1 at tt) a 400 mVpp input stopped ngspice with "timestep too small" at
the summing node ys (model test deck on commit af42e4b, ideal coefficients, no ys capacitance).

## Cause

A bare cubic has its largest current at v = 1/sqrt(3 k3), 0.33 V here, and falls beyond it, so the diode
connected gL cell turns into a negative conductance once ys swings that far. The node then has no
solution. A differential pair saturates instead, at its tail current.

## Fix

Every cell now gives gm v_lin tanh(v / v_lin) with v_lin = 1/sqrt(3 k3). Its Taylor series starts with
v - k3 v^3, so the cubic term and the HD3 fit are unchanged, and the current saturates and never turns
back. A tone of 800 mVpp on the ideal coefficients with k3 = 3 now runs to the end (THD -7 dBc), and
tests/test_model.py checks that HD3 falls by 12 dB, within 0.5 dB, from 200 to 100 mVpp, as a cubic term
must.
