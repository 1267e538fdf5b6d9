# Latch kickback

The latch input pair is large (pfet_01v8_lvt, 14/3 um each) because it carries most of the offset budget. While LATCH is low the pair leaks the tail node down to about one threshold above the inputs, so the pair is nearly off. When LATCH rises the tail goes to VDD and the pair fills with inversion charge, which it takes from X and Y. X and Y float at that moment, so they move together.

## What the first cut did

Without any compensation both inputs rose by about 155 mV at tt with a 0.45 V common mode and stayed there while LATCH was high. That is enough to push a node that sits at VRST into the high catch, and a node already near 0.6 V well past the 0.65 V limit of the clamp cascode. The same charge, drawn partly through the drains, also pulled the internal nodes px and py about 0.8 V below VSS for a few hundred picoseconds.

## Fix

Each input also drives the gate of a dummy pfet_01v8_lvt whose source, drain and well sit on db, a copy of the inverted clock with a slow falling edge. While LATCH is low the dummy is inverted and holds charge, and when LATCH rises db falls and the dummy hands that charge back just as the pair takes its own. A dummy of the pair's size overcompensates (down to -95 mV at ss with a 0.65 V common mode), because the pair is already partly on at high common mode. At 9.5/3 um (about 2/3 of the pair) the residue is what `tests/blocks/latch.sp` prints as `latch_kick_cm_mv`, 5 ns after the LATCH edge:

| Corner | Common-mode kick, worst of 0.3, 0.45 and 0.65 V (mV) | Differential kick after the decision (mV) |
|---|---|---|
| tt | 54 | 3.2 |
| ss | 52 | 7.3 |
| ff | 76 | 1.3 |

The kick is equal on X and Y to within the differential figure, which only appears after the decision has been made and is cleared by the following reset. The dummies add about 0.2 pF of gate capacitance to X and Y while LATCH is low, so the integration capacitance seen by the column current is about 1.2 pF rather than 1 pF plus the latch pair.
