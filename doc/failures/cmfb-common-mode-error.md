# Integrator nodes sat 100 mV under vcm

With the servo setting beta, the integrator nodes settled at 0.79 to 0.81 V instead of vcm = 0.9 V (tt).

## Cause

The loads need beta times the tail current, and beta moves with the code and the corner, while the cmfb
diode carried a fixed current, so the amplifier had to absorb the difference as a common-mode error. The
load fingers (about 10 um) and the cmfb diode (4.6 um) also fell in different width bins.

## Fix

The cmfb's sensed current passes through a steering copy (gates vcn and vtune), so its diode current scales
by beta as the loads do, and the load fingers were brought to about 3.3 um, close to the 2.94 um diode. The
nodes now sit at 0.883 to 0.887 V.
