# Trim DAC: settling after a RANGE change

The trim DAC (boas_trimdac) has 15 PMOS units of W=1, L=8 in binary groups. A diode made of the same
units sets their gate (REF): 5 units on a 0.19 uA sink in the high range, 50 in the low range, which
gives an LSB of 37 nA and 3.7 nA. Every unit always conducts and its group is steered to COLP, COLN or
a dump at VSS, so a code change settles to a quarter LSB within 31 ns in the low range and 5 ns in
the high range.
A RANGE change is slower, because REF has to move by about 140 mV with only the 0.19 uA reference
current to move it.

## What failed

In the first cut the 45 extra low-range diode units were parked in the high range by opening their
drain switch. Their gates stayed on REF, so in the high range they sat in triode with a full channel
and roughly 3 pF of gate capacitance. After a change to the high range, REF was still 20 mV from its
final value 3 us later.

Two smaller faults showed up on the way:

- PMOS switches alone did not connect the low-range diode at ss, 0 C, where REF sits at 0.66 V.
  The switches around REF are transmission gates now.
- Currents through the ideal column sources rang for hundreds of nanoseconds under trapezoidal
  integration, which looked like a 0.5 uA glitch. The block decks use gear integration.

## What we did

In the high range the 45 low-range units now stay diode-connected on their own node, biased by a
second sink of 0.9 times the reference (their share in the low range). Returning to the low range
reconnects them at about the right voltage. This costs 0.17 uA in the high range only, where the DAC
then draws 0.89 to 0.92 uA against its 1 uA budget.

Time for the DAC at code +15 to come within a quarter LSB of its new value (tests/blocks/trimdac.sp):

| Change | ss | tt | ff |
|---|---|---|---|
| Low to high range | 1.34 us | 1.39 us | 1.48 us |
| High to low range | 1.58 us | 1.71 us | 1.86 us |

This is still longer than two high-range conversions (200 ns), the time for which VALID stays low
after a RANGE change. The sequencer has to keep VALID low for at least 2 us after any RANGE change,
or the DAC needs more reference current in the high range, which its budget does not leave room for.
The mirror itself settles to 0.1% within 0.17 us (to high) and 0.45 us (to low).
