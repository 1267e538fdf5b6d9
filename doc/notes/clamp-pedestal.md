# Pedestal: split by range instead of cascoded

The first design gave each clamp one cascoded pedestal source that carries 1.5 uA in the low range and 8 uA
in the high range. Two things break that.

Headroom. At ss, 1.62 V, the pedestal sits between VDD and the column at 0.8 V, so it has 0.82 V. A
pfet_01v8 of the 425 um^2 that pedestal matching needs at 1.5 uA (gm/I near 10) has about 0.45 V of
overdrive at 8 uA, which leaves nothing for a cascode.

Settling after a range change. With one gate line for both ranges, the line that feeds two 425 um^2
gates must slew from the low to the high value after every RANGE change. At a 1.5 uA diode current
that is a time constant near 0.6 us, so decisions shortly after the change carry a pedestal error.

Fix: each pedestal is a low part (four W=6.25 L=17 units, 1.5 uA, always on) and a high part (two
W=6 L=8 units, 6 uA more) whose gate line the bias parks at VDD in the low range. The large gate line
never moves. The high part is small because its mismatch budget is 100 nA, and its line settles in
about 0.1 us. Neither part is cascoded: the column is held at VREF, so the pedestal's drain voltage
moves only with VDD, and a 1.98 V supply shifts both pedestals alike. The sequencer keeps VALID low
for 2 us after a registered range change.
