# Trim DAC: settling after a RANGE change

The trim DAC (boas_trimdac) has 15 PMOS units of W=1, L=8 in binary groups. A diode made of the same
units sets their gate (REF): 3 units on a 0.20 uA sink in the high range, 33 in the low range, which
gives an LSB of 66.7 nA and 6.06 nA (design note "Trim DAC: 6.1 nA and 67 nA LSB"). Every unit always
conducts and its group is steered to COLP, COLN or a dump at VSS, so a code change settles within a
few nanoseconds. A RANGE change is slower, because REF has to move by a tenfold change of unit
current with only the 0.20 uA reference current to move it.

## What failed

In the first cut the extra low-range diode units were parked in the high range by opening their
drain switch. Their gates stayed on REF, so in the high range they sat in triode with a full channel
and roughly 3 pF of gate capacitance. After a change to the high range, REF was still 20 mV from its
final value 3 us later.

Two smaller faults showed up on the way:

- PMOS switches alone did not connect the low-range diode at ss, 0 C, where REF sits low. REF now
  runs from 0.52 V (ss, 1.62 V, 0 C, high range) to 1.18 V (ff, 1.98 V, 70 C, low range), and the
  switches around it are transmission gates.
- Currents through the ideal column sources rang for hundreds of nanoseconds under trapezoidal
  integration, which looked like a 0.5 uA glitch. The DAC benches use gear integration.

## What we did

In the high range the 30 low-range units stay diode-connected on their own node, biased by a second
sink of 30/33 of the reference (their share in the low range). Returning to the low range
reconnects them at about the right voltage. This costs 0.18 uA in the high range only.

Time for the DAC at code +15 to come within a quarter LSB of the settled current of its new range,
and for I_P - I_N to do the same after the code changes from +15 to -15, from
`signoff sim signoff/blocks.toml trimdac_settle --corner C -j 2` (bench/blocks/trimdac_settle.sp):

| Change | Limit | ss | tt | ff |
|---|---|---|---|---|
| Low to high range | 2 us | 1.36 us | 1.40 us | 1.48 us |
| High to low range | 2 us | 1.24 us | 1.32 us | 1.44 us |
| Code +15 to -15, low range | 300 ns | 2.1 ns | 4.9 ns | 2.9 ns |
| Code +15 to -15, high range | 30 ns | 2.5 ns | 1.1 ns | 0.9 ns |

A RANGE change takes longer than two high-range conversions, so the sequencer keeps VALID low for
2 us after it. A code change settles well within either reset.
