# Trim DAC: 6.1 nA and 67 nA LSB

The trim DAC (boas_trimdac) steers 15 binary PMOS units of W=1, L=8 to COLP, COLN or a dump at VSS.
Their gate REF comes from a diode of the same units on a reference sink of five VBN units in
series, which sinks 0.20 uA. The diode has 3 units in the high range and 33 in the low range, so a
unit carries 66.7 nA or 6.06 nA. With the 4-bit magnitude that gives a span of ±1000 nA and ±91 nA.

## Sizing

The LSB is set by the untrimmed offset that the channel measured on 20 mismatch samples at tt
(design note "Untrimmed offset and the trim span"). The final circuit gave a mean of -0.3 nA and a
sigma of 25.3 nA in the low range, and +35 nA and 258 nA in the high range. The span has to reach the
mean plus 3.5 sigma, which is 89 nA and 938 nA, so the LSB must be at least 5.93 nA and 62.5 nA. The
ratio between the ranges is therefore about 11, not 10.

We kept the reference at 0.20 uA and changed only the diode. 3 and 33 units give 66.7 nA and 6.06 nA,
spans of 3.74 and 3.58 sigma, and the low-range supply current grows only by the 16 nA of larger
units. A larger reference on 4 and 44 units would have given the same LSBs for 70 nA more in the low
range, where the power row has little left. We kept the low range's LSB as small as the span allows,
because half an LSB is part of the 15 nA after trim. A first step to 34 units (5.88 nA) was set from
an earlier 20-sample run (sigma 23.7 nA) and covered the final circuit's 25.3 nA to only 3.47 sigma.

The first circuit had a 37 nA and 3.7 nA LSB from a 0.186 uA reference on 5 and 50 units, and a
span of ±56 nA and ±555 nA. The next one had 4 and 40 units on 0.20 uA, 50 nA and 5 nA, chosen from a
sigma of 13.8 nA and 135 nA that a half-finished tree gave. On the final circuit those spans reached
only 3.1 and 2.65 sigma.

Each diode unit is its own instance. A diode of m=5 and m=45 copies, as the first circuit had,
shares one mismatch draw, so it matched like one unit. Separate instances brought the LSB's spread
over 20 samples at tt from 4.5% to 3.6% with 4 and 40 units. With 3 units the high range's spread is
4.1%, because there are fewer units to average.

The search in the channel benches runs with I_P 3.0 nA (low) or 30 nA (high) below I_N, six codes
of the bench columns on each side. The code it ends on leaves at most 3.06 nA of the low range's
6.06 nA, and 37 nA of the high range's 66.7 nA.

## Results

All figures come from `signoff sim signoff/blocks.toml trimdac_codes trimdac_settle --corner C -j 2`,
with nominal devices for the single figures and 20 fixed-seed mismatch samples for the spreads.

| Row (bench trimdac_codes) | Limit | tt | ss | ff |
|---|---|---|---|---|
| LSB, low range | 5.76 to 6.36 nA | 6.070 nA | 6.019 nA | 6.133 nA |
| LSB, high range | 63.3 to 70.0 nA | 66.33 nA | 65.89 nA | 66.92 nA |
| Smallest step, low | at least 0.5 LSB | 0.999 | 0.995 | 0.999 |
| Smallest step, high | at least 0.5 LSB | 0.998 | 0.996 | 0.999 |
| LSB spread (sigma/mean), low | at most 0.05 | 0.039 | 0.041 | 0.035 |
| LSB spread (sigma/mean), high | at most 0.05 | 0.041 | 0.043 | 0.037 |
| Smallest step over 20 samples, low | at least 0.5 LSB | 0.71 | 0.68 | 0.74 |
| Smallest step over 20 samples, high | at least 0.5 LSB | 0.79 | 0.77 | 0.81 |
| Supply current, low range | at most 300 nA | 291.4 nA | 289.8 nA | 293.8 nA |

The LSB is taken from codes +15 and -15, each on its own column with the column held at VREF, and
every code is read at the end of a 300 ns hold, the low-range reset. The LSB rows hold it within 5%
of 6.06 nA and 66.7 nA. A spread of 5% would cost the span about 0.05 sigma of untrimmed offset.

The LSB is flat over temperature, as IBIAS is. With the earlier 4 and 40 units at tt
(`signoff sim signoff/blocks.toml trimdac_codes --corner tt --samples 0 --at temp=0,70`) the
low-range LSB was 5.012 nA at 0 C, 5.010 nA at 27 C and 5.025 nA at 70 C, and it moved by 1.6%
between 1.62 V and 1.98 V through the units' output conductance (`--at vdd=1.62,1.98`). That run was
not repeated with 3 and 33 units, whose units are the same devices.

## Power

In the low range the DAC draws 291.4 nA at tt, against 241.7 nA for the first circuit's DAC in the
same bench, so it adds 50 nA or 0.09 uW.
