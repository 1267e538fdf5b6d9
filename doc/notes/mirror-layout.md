# Mirror layout

The subtracting mirror (boas_mirror) is drawn by layout/boas_mirror.tcl, a Magic script that places
the kit's generated nfet_01v8 and pfet_01v8 devices by coordinates and joins them with straight metal.
`make layout` runs it and writes build/layout/boas_mirror.gds. The configuration
signoff/boas_mirror.toml checks the GDS in the kit's KLayout deck and in Magic's full rules, matches it
against ip/boas_mirror.spice, and simulates the gate time constant of the high pair (the mirror_tau
bench) on the capacitance-only extracted netlist at tt, ss and ff. Its DRC check runs no antenna or
density rules.

The schematic is unchanged. LVS merges the drawn fingers into the schematic's units (4 of 21/2 and
4 of 33/0.5 per side, one 20/0.5 cascode each), and drops the shorted dummies on both sides, four
units a pair in each.

## Floorplan

The block is 71.0 by 74.6 um (5299 um2, the figure boas_mirror.area_um2 of `signoff run
signoff/boas_mirror.toml -j 2`). The pairs and the cascodes sit on one vertical axis. The low pair is
at the bottom and the high pair above it. Each pair has a VSS tap ring of its own width, and the two
rings share the bar between the pairs. The cascodes sit above the rings, and the gate select, range
inverter and cascode bias form a column at the left.

Each pair is two rows of six units, dummy, in, out, out, in, dummy over dummy, out, in, in, out,
dummy. Both devices of a pair thus have their centroid on the axis, and each has two units in each
row, so the centroids also coincide in height. A low unit is two fingers of 10.5/2 and a high unit
two fingers of 16.5/0.5, with VSS on the outer strips. The two rows of a pair face each other with
their gate contacts, and one metal1 strap between the rows takes all the gates of the pair. The
dummies have a strap of their own, out to the ring.

Three metal2 tracks cross each row, the IN drains above the VSS sources and the OUT drains below
them. The IN and OUT tracks end on metal3 risers at 17 and 18 um on both sides of the axis, which
climb to the cascode row, and the VSS track ends on the pair's ring. The source and drain contacts
cover only the middle 40% of each finger, where the tracks are.

The cascodes are four fingers of 10/0.5 in the order MC1, MC2, MC2, MC1, mirrored about the axis
with their drains outside and their gates on one strap. The D and X tracks each cross the whole
cascode row and leave it on opposite sides, D to the left and X to the right, each 30.6 um long.
D ends on the drains of the two pass switches.

In the side column every device has its own tap ring. Its nets run on metal3 buses, CASC, GATE_HIGH
and GATE_LOW at the right, next to the array, and RANGE, RANGE_B, VBP and VDD at the left, each fed by
metal2 stubs. The nfet rings are tied to a metal1 VSS rail at the far left or to the pair rings.

| Port | Layer | Place |
|---|---|---|
| VDD | metal3 | left bus |
| VSS | metal1 | ring of the low pair |
| D | metal2 | left end of the D track, on the high pass switch |
| X | metal2 | right end of the X track |
| RANGE | metal3 | left bus |
| VBN | metal3 | a bare pin beside VBP, since no device of the mirror uses it |
| VBP | metal3 | left bus |

## What matches what

| Matched items | How | Wiring |
|---|---|---|
| In and out devices of each pair | common centroid in both axes, the same gate strap, dummies at both row ends | |
| IN and OUT drains | a track of the same length in every row and a riser on each side | 50.1 and 50.4 fF |
| MC1 and MC2 | interdigitated, mirrored about the axis, one gate strap | |
| D and X | tracks of equal length, each across the whole cascode row | 8.0 and 5.6 fF |

The wiring figures are the sums of the Cw lines on each net in build/extracted/boas_mirror.spice,
written by `signoff extract signoff/boas_mirror.toml boas_mirror`. D carries 2.4 fF more than X, and
2.1 fF of that is its coupling to the two gate lines, which run beside it to the pass switches. The same
extraction puts 21.3 fF of wiring on GATE_HIGH and 33.0 fF on GATE_LOW.

## Extracted against schematic

At tt the extracted mirror is within 2.5% of the schematic in its time constants and within 0.5 mV
in every node voltage. The time constants come from `signoff sim signoff/boas_mirror.toml mirror_tau
--corner tt -j 2`, and the rest from `signoff sim signoff/boas_mirror.toml mirror_dc --corner tt -j 2`.
Each command was run once as it stands (extracted) and once with `--schematic`.

| Figure | Schematic | Extracted |
|---|---|---|
| Gate time constant, low, 1.52 uA | 46.80 ns | 47.96 ns |
| Gate time constant, high, 8.2 uA | 5.177 ns | 5.214 ns |
| Gain error, low | -0.123% | -0.124% |
| Gain error, high | -0.296% | -0.298% |
| D, low | 0.4785 to 0.5011 V | 0.4789 to 0.5015 V |
| D, high | 0.5237 to 0.5607 V | 0.5240 to 0.5610 V |
| Drains under the cascodes, low | 0.1231 to 0.1453 V | 0.1227 to 0.1449 V |
| Drains under the cascodes, high | 0.1104 to 0.1473 V | 0.1100 to 0.1469 V |

The time constants grow by the wiring on the gate lines and on D, which the pass switch joins to the
gate line of the selected pair. The DC figures move because the kit's nfet depends on the width of
each finger (see below).

`signoff run signoff/boas_mirror.toml -j 2` ends SIGNOFF PASS. Its row, the high pair's time
constant against 6 ns, gives 4.979 ns at ss, 5.214 ns at tt and 5.664 ns at ff. The row has no
mismatch samples.

At ss, `signoff sim signoff/boas_mirror.toml mirror_dc --corner ss -j 2` puts the top of D in the
high range at 0.5993 V extracted and 0.5988 V on the schematic, and the lowest drain under the high
pair at 0.1055 V and 0.1062 V. Both stay inside the 0.6 V and 0.1 V that signoff/blocks.toml holds
the schematic to.

## Problems met on the way

**Narrow fingers raised D at ss.** The first drawing used fingers of 5.5 um in the high pair and 5 um
in the cascodes. The kit bins nfet_01v8 at 5 and 7 um of finger width and scales its parameters with
1/W inside a bin, so these fingers behaved unlike the schematic's 33 and 20 um units. With them the
mirror_dc command above at ss gave 0.6021 V at the top of D, over the 0.6 V limit. A copy of the
schematic split into the drawn fingers reproduced the extracted figures to the last digit, so the
wiring played no part in it. Fingers of 8.25 and 10 um, all in the widest bin, still gave 0.6003 V. We now
draw the high units as two fingers of 16.5 um and the cascodes as fingers of 10 um, which gives the
0.5993 V above.

**Contact fringe on the gate lines.** With contacts over the whole finger and five tracks a row, the
first extraction (`signoff extract signoff/boas_mirror.toml boas_mirror`) put 40.6 fF of wiring on
GATE_HIGH and 51.5 fF on GATE_LOW, most of it the fringe of the source and drain strips onto the
gates. The high pair's time constant at ff came out at
5.86 ns against 6 ns (`signoff sim signoff/boas_mirror.toml mirror_tau --corner ff -j 2` on that
drawing). Three tracks a row and contacts over the middle 40% of each finger took the same drawing to
24.4 fF and 30.1 fF, and the time constant at ff to 5.66 ns.

**Taps too far from the high pair (DRC).** Once the high rows were narrowed to two wide fingers a
unit, they sat inside the wide ring of the low pair, and Magic reported 24 errors of LU.2 (N-diffusion
more than 15 um from a P-tap) in the middle of the high rows. The high pair now has a ring of its own
width.

**A port label off its bus (LVS).** After the side column moved up, the RANGE label stayed at its old
height and missed its bus, and the LVS check failed with "the port RANGE has no label on a drawn shape
of the top cell". The label is now placed from the bus's own coordinates.

**Equal generated cells.** Magic refuses to put a generated cell on an equal cell at the same place,
which happened when several devices of one size were generated at the same box. The script moves the
box to each device's place before generating it.
