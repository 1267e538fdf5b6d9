# Overflow catches

The catches keep X between about 0.3 and 0.65 V, so that clamp N's cascode and the mirror's output
cascode stay in saturation during a full-scale conversion. One boas_catch holds the high and the low
catch of one node, and boas_core places one on X and a matched one on Y. Each catch watches its node
through a gate only. The sense gate is a floating node coupled to the node by a 0.34 pF MIM capacitor
and set during RST to the gate voltage of a replica in the bias (VGH, VGL) that carries a fixed
current from VBN or VBP. When RST falls the sense device therefore conducts a fixed fraction of its
dead-zone current, and the node's movement reaches its gate scaled by 0.88. Past a set excess the
sense current overcomes a dead-zone current and two small mirrors drive an output device on the node.
Nothing but off-state transistors and gates touches X or Y, so the leakage into X is set by the
switches, not by the catch threshold. Each boas_catch buffers RST for its own reset switches.

| Catch | Sense | Dead zones | Output |
|---|---|---|---|
| High (sinks) | nfet_01v8_lvt 8/1, about 17 nA at VRST | about 0.5 uA after a x2 pfet mirror | nfet 4.2/0.15, ten times its diode |
| Low (sources) | pfet_01v8_lvt 8/1, about 54 nA at VRST | about 0.12 uA at the sense drain, about 0.1 uA after a x4 nfet mirror | pfet 5/0.25, ten times its diode |

## Levels over the corners

The catch benches of signoff/blocks.toml release X from VRST with a difference current, fed through
copies of the two cascodes that X carries in the core. catch_levels applies 10 uA and reads X 198 ns
later and its extremes over that time; X ramps into the catch at about 7 mV/ns. catch_onset applies
1 uA and reads X at the end of a 600 ns low-range window, because a 1 uA ramp reaches a catch only
after about 150 ns and settles well after that (`signoff sim signoff/blocks.toml catch_levels
catch_onset --corner C`, schematic, no mismatch).

| Corner | X with +1 uA (V) | X with +10 uA (V) | Peak with +10 uA (V) | X with -1 uA (V) | X with -10 uA (V) | Lowest X with -10 uA (V) |
|---|---|---|---|---|---|---|
| tt | 0.553 | 0.590 | 0.627 | 0.379 | 0.323 | 0.225 |
| ss | 0.538 | 0.560 | 0.613 | 0.373 | 0.322 | 0.229 |
| ff | 0.570 | 0.619 | 0.646 | 0.384 | 0.321 | 0.219 |

The high catch moves up with temperature because its threshold is a ratio of currents, so its
distance from VRST scales with n kT/q, and the moderate-inversion part of the sense curve is flatter
at ff. The corners of blocks.toml carry their resistor and capacitor corners, and since VRST is a
ratio of VREF (design note "VRST from VREF by a ratio") the levels no longer follow the poly sheet
resistance.

The low catch dips to about 0.22 V for a few nanoseconds on a full-scale ramp before it holds X above
0.3 V, so its sense path is too slow for a 7 mV/ns ramp. A 1 uA ramp dips about 40 mV below its final
level in the same way. The full-scale dip is the stretch row catch_low_dip. It leaves the mirror's
output cascode briefly out of saturation in a P full-scale conversion, whose decision is not in
doubt, and the following reset restores X.

## Crossed corners

At the crossed corners of bench/records.toml (`signoff sim bench/records.toml catch_levels
catch_onset catch_leak --corner ss_cold_lowrc,ff_hot_lowvdd_highrc,tt_lowrc,tt_highrc --samples 0`)
every catch row but the stretch row holds. The low catch holds X lowest at ff with 1.62 V, 70 C and
high-resistance passives, at 0.308 V with 10 uA out of X. Its threshold is a ratio of currents, so
its distance from VRST grows with temperature like the high catch's.

| Corner | X with -1 uA (V) | X with -10 uA (V) | Lowest X with -10 uA (V) | Catch supply (nA) |
|---|---|---|---|---|
| ss_cold_lowrc | 0.371 | 0.320 | 0.216 | 199 |
| ff_hot_lowvdd_highrc | 0.376 | 0.308 | 0.227 | 246 |
| tt_lowrc | 0.378 | 0.322 | 0.218 | 216 |
| tt_highrc | 0.380 | 0.324 | 0.232 | 220 |

The low catch used to sit 10 mV lower, with a replica two sense devices wide and a first dead zone of
about 0.15 uA, and held only 0.298 V at ff_hot_lowvdd_highrc. We tried three ways to lift it. Each
was run with plain ngspice on copies of the decks that the two `signoff sim` commands above write
under build/, with the netlist edited and signoff's own .spiceinit, which reproduces signoff's figures
exactly. The table gives X with 10 uA out of X at ff_hot_lowvdd_highrc, X with 1 uA out of X at the
worst of tt, ss and ff, and the catch supply at tt.

| Change | X with -10 uA, ff_hot_lowvdd_highrc (V) | Worst X with -1 uA (V) | Supply at tt (nA) | In this design |
|---|---|---|---|---|
| None | 0.298 | 0.367 | 206 | |
| x6 nfet mirror in place of x4 (xml 6/0.35) | 0.320 | 0.374 | 206 | no |
| Replica 14/1, sense fraction 8/14 | 0.304 | 0.374 | 219 | part |
| First dead zone 1/10, about 0.12 uA | 0.302 | 0.377 | 205 | part |
| Both of the last two | 0.308 | 0.384 | 218 | yes |

The x6 mirror gives the highest level, but its 1 uA loop rings with a period of about 110 ns. At ff the
1 uA level still moves by 3.2 mV over the last 200 ns of the window, against 0.02 mV with the x4
mirror, so it was dropped. The narrower replica raises the sense current at VRST by 14%, which moves
both catch levels by about 7 mV and costs 13 nA for the two catches. A lower first dead zone is free,
but it moves the 1 uA level about twice as far as the 10 uA level. Together they give 8 mV of margin
at ff_hot_lowvdd_highrc and leave the 1 uA level 16 mV under its 0.4 V row at ff. The idle sense
current at VRST is then about half the first dead zone at ff (66 nA against 122 nA, from an operating
point of the two devices at VGL and VBN), and the leakage rows show the low catch still off with X
20 mV below VRST. With both changes the 1 uA level settles with no ringing (X of catch_onset at ff and
ff_hot_lowvdd_highrc moves less than 0.05 mV over the last 200 ns of its window).

## Leakage and supply current

The catch_leak bench holds X 20 mV above and then below VRST for 600 ns each while Y stays at VRST,
and takes the current into X less the current into Y over the last 100 ns of each hold. Both nodes
carry the same catches, switches and drains, so the difference is what the catch thresholds leak
(`signoff sim signoff/blocks.toml catch_leak --corner C`).

| Corner | X 20 mV above (pA) | X 20 mV below (pA) | Both catches integrating (nA) | Both catches in RST (nA) |
|---|---|---|---|---|
| tt | 0.7 | -0.1 | 218 | 241 |
| ss | 0.5 | 0.0 | 201 | 216 |
| ff | 6.8 | -0.8 | 282 | 359 |

The supply currents come from catch_levels. The two replicas in the bias take another 0.1 and
0.055 uA.

In the channel the narrower low replica adds about 13 nA at tt, the 14% more sense current of the two
low catches. We took this from copies of the power_low deck that `signoff sim signoff/boas.toml
power_low --corner tt` writes, run with gear integration before and after the change (19.343 and
19.365 uW), and from 0 V sources in series with the sense devices (52 and 59 nA for one catch). The
signoff figure itself reads 19.240 and 19.374 uW. That difference is mostly numerical, since the
trapezoidal supply current rings by about 50 uA from step to step, and two copies that differ only
by 0 V sources moved it by up to 0.13 uW.

## What failed on the way

A plain source-follower catch cannot meet the leakage limit. A follower that carries 10 uA at 0.65 V
is only about two decades of subthreshold current away at 0.47 V (85 to 100 mV per decade), so it
leaks about 100 nA there, and its slope turns a 20 mV step into a 50 nA difference between X and Y.

The first active version took its sense source from a flipped voltage follower sitting one replica
Vgs below VRST. That node was near 0.1 V, the follower could not hold it when the sense current
rose, and the catch loop oscillated with a period of about 40 ns.

Short devices broke the replica ratio. The low sense pfet_01v8_lvt at L = 0.5 um drew three times the
replica's current at the same gate voltage because its drain sits 1.8 V away (DIBL), so the low
catch held X at 0.43 V with 1 uA. A pfet_01v8 mirror at L = 0.15 um copied its 17 nA diode current as
317 nA, which added 0.6 uA of idle current. Both now use L of 0.5 um or more where the ratio matters.

A pfet_01v8_lvt first mirror leaked more than the second dead-zone current at ff and 70 C with its
gate at VDD, which turned the high catch on at VRST and pulled 0.43 uA out of X. That mirror is a
regular pfet_01v8.

A leakage bench with the cascodes on X left unfed read 0.4 nA into X at +20 mV: the cascodes'
floating source nodes were still charging through subthreshold current. With the pedestal on both
feeds, as in the channel, the difference is a few pA. The sense-gate reset switches are 0.5 um long
because any leakage into a floating sense gate reaches the node through the coupling capacitor as
the gate drifts.
