# Latch offset

The input pair (pfet_01v8_lvt, 14/3 um, 10.9 mV um per device) gives 2.4 mV sigma at the input. The regeneration pair adds to that. A 10 mV shift placed in series with one pfet_01v8_lvt of the cross-coupled pair moved the trip point by about 3 mV, so roughly a third of that pair's mismatch reaches the input. The input pair sits in strong inversion during the decision (the tail switch takes the common source to VDD), which keeps its gain before regeneration low.

## Monte Carlo

The `tt_mm` section of the SKY130 library was run with 24 latch instances in one transient, each with its own mismatch draw (seed 37), and a staircase of X - Y from -10 to +10 mV in 0.5 mV steps at a 0.45 V common mode. The trip points had a standard deviation of 3.2 mV. Two earlier 32-sample runs of intermediate sizes gave 3.0 and 3.5 mV, so the estimate is 3.2 mV with an uncertainty of about 0.4 mV, against a budget of 3 mV.

| Contribution (sigma at the input) | mV |
|---|---|
| Input pair, 42 um2 each | 2.4 |
| Everything else, the difference of the two other rows | about 2.1 |
| Monte Carlo, 24 samples | 3.2 |

## What did not work

Regular pfet_01v8 in the regeneration pair (5.86 mV um and a higher threshold, so more gain before regeneration) brought the referred share down to about 0.15, but the decision at ss with a 0.65 V input took 7.8 ns, against 5 ns. A current-limited tail (2/0.5 um) kept the pair in moderate inversion and lowered the referred share to 0.25, with 6 ns at ss. Meeting 3 mV with margin needs either a larger regeneration pair, which slows ss, or a short preamplifier phase.
