# Integrator catches

Each catch watches its node through a gate only. The sense gate is a floating node coupled to X (or Y) by a 0.34 pF MIM capacitor and set during RST to the gate voltage of a replica device that carries a fixed current from VBN or VBP. When RST falls the sense device therefore conducts a fixed fraction of its dead-zone current, and X - VRST reaches its gate scaled by 0.88. Past a set excess the sense current overcomes a dead-zone current and two small mirrors drive an output device on the node. Nothing but off-state transistors and gates touches X or Y, so the leakage into X is set by the switches, not by the catch threshold.

| Catch | Sense | Dead zones | Output |
|---|---|---|---|
| High (sinks) | nfet_01v8_lvt 8/1, about 17 nA at VRST | about 0.5 uA after a x2 pfet mirror | nfet 4.2/0.15, ten times its diode |
| Low (sources) | pfet_01v8_lvt 8/1, about 45 nA at VRST | about 0.15 uA at the sense drain, about 0.1 uA after a x4 nfet mirror | pfet 5/0.25, ten times its diode |

## Catch levels over the corners

Figures from `tests/blocks/integrator.sp` (schematic, no mismatch). The levels are read 200 ns after the current is applied, the peaks over the whole window. The current steps in at the start of integration with X at VRST, so X ramps into the catch at 10 mV/ns.

| Corner | X with +1 uA (V) | X with +10 uA (V) | Peak with +10 uA (V) | X with -1 uA (V) | X with -10 uA (V) | Lowest X with -10 uA (V) |
|---|---|---|---|---|---|---|
| tt | 0.551 | 0.590 | 0.636 | 0.360 | 0.311 | 0.202 |
| ss | 0.521 | 0.560 | 0.628 | 0.356 | 0.311 | 0.200 |
| ff | 0.566 | 0.616 | 0.649 | 0.366 | 0.309 | 0.203 |

The high catch moves up with temperature because its threshold is a ratio of currents, so its distance from VRST scales with n kT/q, and the moderate-inversion part of the sense curve is flatter at ff. The low catch hardly moves. The low catch undershoots to about 0.2 V for roughly 5 ns on a full-scale ramp before it holds X above 0.3 V.

## What failed on the way

A plain source-follower catch cannot meet the leakage limit. A follower that carries 10 uA at 0.65 V is only about two decades of subthreshold current away at 0.47 V (85 to 100 mV per decade), so it leaks about 100 nA there, and its slope turns a 20 mV step into a 50 nA difference between X and Y.

The first active version took its sense source from a flipped voltage follower sitting one replica Vgs below VRST. That node was near 0.1 V, the follower could not hold it when the sense current rose, and the catch loop oscillated with a period of about 40 ns.

Short devices broke the replica ratio. The low sense pfet_01v8_lvt at L = 0.5 um drew three times the replica's current at the same gate voltage because its drain sits 1.8 V away (DIBL), so the low catch held X at 0.43 V with 1 uA. A pfet_01v8 mirror at L = 0.15 um copied its 17 nA diode current as 317 nA, which added 0.6 uA of idle current. Both now use L of 0.5 um or more where the ratio matters.

A pfet_01v8_lvt first mirror leaked more than the second dead-zone current at ff and 70 C with its gate at VDD, which turned the high catch on at VRST and pulled 0.43 uA out of X. That mirror is a regular pfet_01v8.

Leakage read 90 ns after a 20 mV step of X showed 0.1 to 0.18 nA between X and Y. That is a settling tail after the step, which decays over a few hundred nanoseconds. Averaged over the last 100 ns of a 600 ns hold, as long as a low-range window, the difference is below 5 pA at every corner. The sense-gate reset switches are 0.5 um long because any leakage into a floating sense gate reaches X through the coupling capacitor as the gate drifts.

## Idle current

About 0.37 uA at tt (0.35 uA at ss, 0.46 uA at ff): the two replicas take 0.1 and 0.055 uA, each high catch 0.05 uA (its sense device and the first mirror's copy), each low catch 0.05 uA.
