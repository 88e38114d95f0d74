# The cmfb diode's cascode is in triode at the fast corner

At ff, 1.98 V, 125 C the cascode MQC of every cmfb_dda runs with its drain-source voltage 0.1 to 0.2 V
under its vdsat (headroom bench), and the integrator nodes sit 20 to 30 mV above vcm.

## Cause

MQ and MQC copy the cascoded load, so MQ's drain-source voltage equals the load's, V = VDD - vcp - Vsg(MC).
MQC's gate is at vcp and its drain at MQ's gate, so it keeps Vsg(MQ) - V. Both devices are saturated only if
Vsg(MQ) exceeds vdsat(ML) + vdsat(MQC) + the two margins. At fast the lvt PMOS reads about 0.46 V of Vsg with
vdsat near 0.28 V for the load and 0.2 V for the cascode, so the window is closed by the threshold itself.
The same stack at tt and slow has 0.2 to 0.5 V to spare.

## Attempts

1. Loads and diode at W/L 20 and L=1.5 in place of W/L 10 and L=1, and the vcp drop cut from 0.31 to about
   0.25 V (RP from 130 to 100 um): MQC went from -0.23 to -0.18 V at code 0, fast.
2. MQC at three times the load cascode's density, so that MQ's drain sits lower than the load's: MQC gained
   under 10 mV, and MQ's drain-source voltage then trailed the load's so far that MQ read -79 mV at code 31.

## Fix

The diode has no cascode. MQ alone sets vlg, so its drain-source voltage is its own Vsg, 0.2 to 0.4 V more
than the loads' own. At L = 1.5 um that costs the mirror about 1 %, and the loop takes it out as a few
millivolts of common mode. The headroom bench's least cmfb_dda margin went from -184 mV to 140 mV at fast
(99 mV at slow, 121 mV at tt), and the cmfb phase margin at fast rose from 62.6 to 75.0 degrees, because the
diode's cascode node is gone (stability bench; runs build/sf1 before and build/cm1 after, tt, slow and fast).
