# Latch kickback

The latch input pair is large (pfet_01v8_lvt, 42 um2 a side) because it carries most of the offset budget. While LATCH is low the pair leaks the tail node down to about one threshold above the inputs, so the pair is nearly off. When LATCH rises the tail goes to VDD and the pair fills with inversion charge, which it takes from X and Y. X and Y float at that moment, so they move together.

## What the first cut did

Without any compensation both inputs rose by about 155 mV at tt with a 0.45 V common mode and stayed there while LATCH was high. That is enough to push a node that sits at VRST into the high catch, and a node already near 0.6 V well past the 0.65 V limit of the clamp cascode. The same charge, drawn partly through the drains, also pulled the internal nodes px and py about 0.8 V below VSS for a few hundred picoseconds.

## Fix

Each input also drives the gate of a dummy pfet_01v8_lvt whose source, drain and well sit on db, a copy of the inverted clock with a slow falling edge. While LATCH is low the dummy is inverted and holds charge, and when LATCH rises db falls and the dummy hands that charge back just as the pair takes its own. A dummy of the pair's size overcompensates (down to -95 mV at ss with a 0.65 V common mode), because the pair is already partly on at high common mode. At 9.5/3 um (about 2/3 of the pair) the residue is a few tens of mV.

## Figures

The block bench latch_decision holds X and Y on 1 pF through 200 kOhm and makes a decision of each sign at X - Y = 1 mV and common modes of 0.30, 0.45 and 0.65 V. It reports the largest change of the common mode 9 ns after the LATCH edge, the largest excursion of X - Y while CMP settles, and the change of X - Y left 9 ns after the edge, each the worst of the six decisions. Figures from `signoff sim signoff/blocks.toml latch_decision --corner C -j 2` (schematic) and `signoff sim signoff/boas_latch.toml latch_decision --corner C -j 2` (extracted):

| Corner | Common mode (mV) | X - Y excursion (mV) | X - Y left (mV) | Common mode, extracted | Excursion, extracted | Left, extracted |
|---|---|---|---|---|---|---|
| tt | 48 | 15.9 | 0.15 | 50 | 17.5 | 0.41 |
| ss | 31 | 13.1 | 1.17 | 32 | 14.6 | 3.43 |
| ff | 74 | 18.4 | 0.19 | 76 | 19.8 | 0.45 |

The excursion of X - Y comes from the regenerating nodes through the pair's gate-drain capacitance, after the decision has been made, and goes in the direction of the decision. Most of it has gone 9 ns after the edge, and the following reset clears the rest. The row `latch_kick` of signoff/blocks.toml holds the excursion below 25 mV, so that a change to the pair, the dummies or their clock that makes the kick grow shows up.

The dummies add about 0.2 pF of gate capacitance to X and Y while LATCH is low, so the integration capacitance seen by the column current is about 1.2 pF rather than 1 pF plus the latch pair.
