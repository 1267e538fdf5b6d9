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
flows through S_R into VRST for the whole 30 ns. Over a run of full-scale conversions of one sign
that is about 5 uA on average in the high range and 0.5 uA in the low range.

Two parts take it. The 40 pF of decoupling in five MIM plates takes each reset's charge as a step of
about 12 mV, because the charge arrives faster than any buffer of this current could follow. The VRST
buffer then returns it before the next reset. Its output stage is class AB, so a small error drives
many times its quiescent current (design note "VRST ran away over a run of full-scale conversions"),
and VRST starts every reset near its idle value whatever came before.

With the first 3.2 pF of decoupling and a class-A buffer, VRST ended the reset after one full-scale
conversion 54 mV high in the high range. That buffer could sink or source at most four times its
tail, about what a run of full-scale conversions returns, and such a run drove VRST to between 0.11
and 1.03 V.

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
| tt | 0.012 | 0.023 | 4.1 | 6.8 |
| ss | 0.010 | 0.021 | 4.6 | 6.8 |
| ff | 0.012 | 0.026 | 5.2 | 7.3 |

The integrator_run benches use the same fixture with a run of full-scale conversions of each sign,
200 in the high range and 50 in the low range, each run followed by five equal conversions. They judge
VRST after every reset, including those that carry the new full-scale difference, and X - Y after the
resets that end the equal conversions.

| Corner | X - Y low (mV) | X - Y high (mV) | VRST low (mV) | VRST high (mV) |
|---|---|---|---|---|
| tt | 0.012 | 0.023 | 12.4 | 13.9 |
| ss | 0.010 | 0.026 | 11.3 | 12.6 |
| ff | 0.013 | 0.024 | 15.2 | 17.6 |

Both tables come from `signoff sim signoff/blocks.toml integrator_reset_low integrator_reset_high
integrator_run_low integrator_run_high --corner tt,ss,ff`.

At the crossed corners of bench/records.toml (`make crossed_corners`) the worst VRST error after
one full-scale conversion is 8.2 mV, and over the runs 17.6 mV in the high range and 13.9 mV in the low
range. X - Y stays below 0.031 mV, and the buffer keeps 61.7 degrees of phase margin.

X carries the drains of the mirror's output cascode (nfet_01v8 W=20 L=0.5) and of clamp N's cascode
(pfet_01v8_lvt W=30 L=0.5, its well on the column). The integrator puts off devices of the same
sizes on Y, so that the latch's common-mode kick moves X and Y alike. The nfet copy has its gate at
VSS and its source at VRST, below its threshold at either end. The pfet copy has its source and well
at VREF, the potential of the column that the original's well sits on, and its gate at VDD. Both
drains see the same junction bias as the originals, and neither copy conducts.

## Runs of one sign

The channel benches sign_run_low and sign_run_high run 200 full-scale conversions of each sign and
then six 3% cases at the top, bottom and middle of the range, so the sign rows also see the state that
a saturated region of the array leaves. The runs decide right at tt, ss and ff in both ranges.
