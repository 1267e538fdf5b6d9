# Bias mirrors built from W ratios did not hold their ratio

The first VRST buffer mirrored a W=1 L=1 diode into a W=4 L=1 output to get a gain of four. In the
operating point (bench: a scratch deck of boas_bias alone at tt, printing each device's drain current)
the PMOS side gave 1.74 instead of 4 and the NMOS side 5.2, and VRST sat 62 mV below its reference.

Cause: the sky130 device models are binned by W and L, so a W=1 and a W=4 device of the same type
do not share one threshold. A ratio made by changing W crosses bins.

Fix: every ratio in boas_bias and the clamp is now a number of identical unit devices, and no unit
is narrower than 1 um. The same deck then gave VRST within 2 mV of its reference. The units were
first copies made with m, which share one mismatch draw, so a ratio of four got the sigma of one
device for all four. Each unit is now its own instance (XNPH1A to C, XNTH1A to D, XBSKA to D and
XBSRA to D). The first-cut bias also left the IBIAS pin
unconnected to the NMOS reference diode, so nothing but IBIAS itself drew current; the pin is now
that diode.
