# Latch layout

The latch is drawn by layout/boas_latch.tcl, which places the kit's generated devices by
coordinates and joins them with straight metal. `make layout` runs it with Magic and writes
build/layout/boas_latch.gds. signoff/boas_latch.toml checks that layout (DRC in both decks, LVS
against ip/boas_latch.spice, capacitance-only extraction) and simulates the extracted latch with
the decision-time bench of the block benches.

## Floorplan

The cell is mirror-symmetric about a vertical axis, with the X side on the left and the Y side on
the right, and measures about 34 by 66 um (2244 um2 by its bounding box). From the top:

| Row | Devices | Notes |
|---|---|---|
| Tail | tail switch | on the axis, its drain on a tail rail over the input row |
| Input | dummy X, input halves X Y Y X, dummy Y | the halves share one well on the tail, the dummies have wells of their own on db |
| Channel | tracks X, px, py, Y | |
| Regeneration P | resets of px and py, output-buffer PMOS, regeneration PMOS | the regeneration PMOS meet on the axis |
| Channel | VSS shield, outx, outy, VSS shield | |
| Regeneration N | resets of outx and outy, output-buffer NMOS, regeneration NMOS | |
| SR latch | NAND of q on the left, NAND of qb on the right, output inverter on the axis | PMOS row over NMOS row |
| Clock buffer | three inverters to lb, one to db | PMOS row over NMOS row |

Every device carries its own guard ring from the generator, which is its well or substrate tap.
Supplies run on metal1 rails between the rows, fed from a VDD bar at the left edge and a VSS bar at
the right edge. Signals run vertically on metal2 and horizontally on metal3. All ports are labelled
in the top cell: VDD and VSS on the bars, X and Y on their tracks, LATCH and CMP on metal2.

## What was matched

The input pair is split into halves of 7/3 um, X outside and Y inside, and each half is an
instance of its own in the subcircuit, so each draws its own mismatch. In each half of the cell
the px and py drains face each other, so both see a drain of the other side and a gate of their
own, and the channel tracks run X, px, py, Y from the top for the same reason. outx and outy cross
the axis on two tracks of equal length between two VSS shields, so each sees the other and one
shield.

The extracted latch turned out to be very sensitive to capacitance that one side of px, py, outx or
outy has and the other lacks. lb falls by the whole supply as a decision starts, and a 0.1 fF
imbalance of its coupling to px against py moved the offset by about 1.3 mV (that capacitor made
equal by hand in the extracted netlist of an earlier drawing, and its offset deck run again with
ngspice). lb therefore leaves
the clock buffer towards two spines beyond the dummies, which feed the tail from above and the
resets from below the regeneration rows, and nothing of lb runs near px, py, outx or outy. db leaves
the dummies above the X track so that it crosses X and Y alike, and the regeneration VDD rail spans
the resets of both sides.

## Extracted against the schematic

Decision time at X - Y = 1 mV, the slower of the two signs, from `signoff sim signoff/blocks.toml
latch_decision --corner C -j 2` (schematic) and `signoff sim signoff/boas_latch.toml latch_decision
--corner C -j 2` (extracted), in ns:

| Corner | 0.30 V schematic | 0.30 V extracted | 0.45 V schematic | 0.45 V extracted | 0.65 V schematic | 0.65 V extracted |
|---|---|---|---|---|---|---|
| tt | 1.79 | 2.41 | 1.83 | 2.50 | 2.01 | 2.80 |
| ss | 2.59 | 3.57 | 2.76 | 3.88 | 3.54 | 5.10 |
| ff | 1.44 | 1.89 | 1.45 | 1.93 | 1.52 | 2.05 |

The same runs give the kickback. The largest swing of X - Y while CMP settles is 17.5, 14.6 and
19.8 mV extracted at tt, ss and ff, against 15.9, 13.1 and 18.4 mV on the schematic.

Offset at a 0.45 V common mode, from `signoff sim signoff/blocks.toml latch_offset --corner tt
--samples 100 -j 2` and the same command on signoff/boas_latch.toml, and with `--samples 0` at each
corner for the drawing's own offset:

| Figure | Schematic | Extracted |
|---|---|---|
| Offset without mismatch, tt / ss / ff | -0.02 / 0.02 / 0.32 mV | -0.12 / -0.27 / 0.02 mV |
| Sigma over 100 samples, tt | 2.88 mV (mean 0.11 mV) | 3.71 mV (mean -0.30 mV) |

The capacitance on px and py raises the offset. The extracted netlist
(`signoff extract signoff/boas_latch.toml boas_latch`, capacitors summed by net) puts 9.6 fF on
each, about half of it inside the generated devices (Magic's extraction of each device alone). With
the capacitors on px and py deleted from the netlist of the 100-sample run, and ngspice run again on
its decks for the first 50 seeds, the sigma fell from 3.67 to 2.93 mV, close to the schematic's. The
likely reason is that a slower rise of px and py gives the input pair less gain in front of the
regeneration PMOS, whose sources they are, so more of that pair's mismatch reaches the input.

## Decision time at ss and a 0.65 V common mode

The extracted latch needs 5.10 ns at ss and a 0.65 V common mode, against the 5 ns of the
`latch_decision` row of signoff/boas_latch.toml, so `signoff run signoff/boas_latch.toml` fails that
row. The schematic needs 3.54 ns there. Deleting the extracted capacitors of one group of nets at a
time from the ss deck of that run and running ngspice on it again gave the share of each group:

| Nets | Extracted capacitance (fF) | Decision time without it (ns) |
|---|---|---|
| px, py | 9.6 each | 4.62 |
| outx, outy | 8.6 each | 4.58 |
| setb, resetb | 3.6 each | 4.83 |
| q, qb | 4.1, 5.4 | 4.91 |
| tail | 38, of which 23 is its well | 4.91 |
| lb | 27 | 5.01 |

About half of the capacitance on px and outx sits inside the generated devices and stays whatever
the wiring. What was tried and did not help, each drawing run through `signoff extract
signoff/boas_latch.toml boas_latch` and `signoff sim signoff/boas_latch.toml latch_decision
--corner ss -j 2`:

- Two fingers for the input halves and the regeneration PMOS and NMOS, so that no drain faces a
  guard ring, gave 5.51 ns, slower than the one-finger drawing.
- setb and resetb on metal4 kept their capacitance (3.8 fF), since the vias added what the
  shorter coupling saved.
- Without the VSS shields outx and outy lose 0.6 fF each, but the offset without mismatch moved
  to -1.7 mV.

Meeting 5 ns there takes larger regeneration and SR devices than the schematic's, which this
drawing keeps.

## DRC and LVS failures met

| Failure | Cause | Fix |
|---|---|---|
| Magic met1.6, metal1 area, 87 places | the unused gate bar of a 0.15 um device is below the minimum area | every gate bar gets a pad of 0.34 by 0.26 um |
| LVS, px shorted to py | the metal2 stub of the py reset ran over the span of the px track on the x of a px stub | the px and py resets moved out to their own x |
| LVS, VDD shorted to outx and outy | the regeneration VDD rail, lowered to 38.0 um, overlapped the top gate bars of the regeneration PMOS | the rail went back to 38.6 um |
| LVS, port Y without a label | the Y track moved and its label stayed | labels take the track heights from the same table |
| Magic met2.2, metal2 spacing | the output inverter's gate via sat 0.05 um from the CMP wire | the via moved 0.6 um off the device centre |

## Systematic offset of the first drawing

The first drawing that passed LVS had an offset of +3.8 mV without mismatch (`signoff sim
signoff/boas_latch.toml latch_offset --corner tt --samples 0 -j 2`), and the couplings below are
summed from its `signoff extract` netlist. lb ran up the axis beside the
inner (Y) input halves and the py drains, and its reset track lay next to outy only, so it coupled
1.2 fF more to py than to px and 0.8 fF more to outy than to outx. The px track lay next to the Y
track, and the px drains faced the inner halves' sources. Moving lb out to the spines, ordering the
tracks X, px, py, Y, turning the drains to face each other, extending the VDD rail over both resets
and placing the resets so that neither stub sits between an X stub and a drain stub of the other net
took the offset to -0.12 mV at tt.
