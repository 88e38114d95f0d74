# A node that a cell reads itself gave the model a negative conductance

The model bench measures each node's admittance with its integrator in place and its input cells held at
vcm, and takes the node's capacitance and conductance from it. At x5 (a5 reads x5) and ys (gL reads ys) the
admittance also carries that cell's Gm, which the bench subtracts using the Gm of the same cell measured on
its own. At slow, 125 C, 1.98 V and code 28 the remainder at x5 came out at -31 nS, and the first version
of the bench stopped with an error there (signoff sim model with --at temp=125, vdd=1.98 and code=28 on
commit af42e4b).

## Cause

The probe holds a cell's outputs at vcm, while a5 in integ5 sees the node's own common mode, which sits
tens of millivolts higher. Its Gm in place is about 0.1 % lower than in the probe, which at 39 uS is larger
than x5's own loss of some tens of nS.

## Fix

The bench checks that the whole admittance has a positive real part, then lets the remainder at x5 and ys
be negative: it is the difference between a5 or gL in place and on its own, and the model's sum of the two
is the measured damping of the node. The model's g_x5 and g_ys have no lower bound for that reason.
