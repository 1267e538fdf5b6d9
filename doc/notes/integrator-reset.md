# Reset of X, Y and VRST

During RST the equalize switch S_EQ shorts X to Y and the restore switches S_R tie both to VRST, so
no charge of the previous conversion survives into the next. Two things are judged at the end of
RST, after full-scale conversions of either sign: X - Y must be below 0.1 mV, and VRST must be within
20 mV of its idle value. A VRST error only moves the common mode of X and Y, but it also moves the
catch window, which is set relative to where X sits when RST ends.

## The charge that VRST takes back

A full-scale conversion ends with X held by a catch, near 0.6 V or 0.31 V, and Y at VRST. The next
reset returns about 0.25 pC from X to VRST. The full-scale conversion's own reset adds more, because
the new column currents arrive at the start of RST and their difference (9.8 uA in the high range)
flows through S_R into VRST for the whole 30 ns. The VRST buffer can sink or source at most four
times its tail current, 1 uA in the low range and 5 uA in the high range, so it cannot return that
charge within one reset. With the first 3.2 pF of decoupling VRST ended the following reset 54 mV
high in the high range.

The decoupling is now 32 pF in four MIM plates, which takes the charge as a small step and leaves
the buffer time to bring VRST back between resets. The buffer's quiescent current is unchanged.

| Decoupling | VRST error, low range (mV) | VRST error, high range (mV) |
|---|---|---|
| 3.2 pF (first circuit) | 27.3 | 54.4 |
| 12.8 pF | 17.6 | 28.6 |
| 32 pF | 10.2 | 14.2 |

Figures at tt from `signoff sim signoff/blocks.toml integrator_reset_low integrator_reset_high
--corner tt`, with the decoupling plates changed for the first two lines.

## Benches

The integrator_reset benches run the integrator with a catch on X and on Y and the latch as the load
of both, fed as the core feeds X: copies of clamp N's cascode and of the mirror's output cascode, each
driven by a column current with the pedestal, push and pull the current through their drains on X.
RST and LATCH come through the sequencer's 1 kOhm with 0.2 ns edges, and the bias makes VRST from a
0.8 V VREF behind 500 Ohm. Five conversions run in each range: equal inputs at the bottom of the
range, N full scale, equal, P full scale, equal. The resets that end the two equal conversions after
a full-scale one are judged, 1 ns after RST falls, so the release of the switches is included.

| Corner | X - Y low (mV) | X - Y high (mV) | VRST low (mV) | VRST high (mV) |
|---|---|---|---|---|
| tt | 0.011 | 0.023 | 10.2 | 14.2 |
| ss | 0.010 | 0.023 | 11.4 | 14.4 |
| ff | 0.012 | 0.026 | 9.4 | 14.3 |

At the crossed corners of bench/records.toml the worst case is ss at 0 C with low-capacitance
passives, where the smaller plates leave VRST 17.2 mV off in the high range and 13.2 mV in the low
range, and X - Y stays below 0.03 mV (`signoff sim bench/records.toml integrator_reset_low
integrator_reset_high --corner ss_cold_lowrc,ff_hot_lowvdd_highrc,tt_lowrc,tt_highrc --samples 0`).

X carries the drains of the mirror's output cascode (nfet_01v8 W=20 L=0.5) and of clamp N's cascode
(pfet_01v8_lvt W=30 L=0.5, its well on the column). The integrator puts off devices of the same
sizes on Y, so that the latch's common-mode kick moves X and Y alike. The nfet copy has its gate at
VSS and its source at VRST, below its threshold at either end. The pfet copy has its source and well
at VREF, the potential of the column that the original's well sits on, and its gate at VDD. Both
drains see the same junction bias as the originals, and neither copy conducts.

## What is not covered

A run of full-scale conversions of one sign returns charge to VRST in every reset. In the high range
that averages about 5 uA, the most that the buffer can sink, so over many such conversions VRST
creeps away by tens of millivolts and the decoupling only slows the creep. A scratch transient of
the same fixture with eleven N full-scale conversions in a row showed it. The benches judge single
full-scale conversions, as the sign benches apply them. A class-AB VRST buffer, whose peak current is
not tied to its quiescent current, is the fix that remains.
