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

The figures below are for the fourth drawing, whose sizes are given in the next section. Decision
time at X - Y = 1 mV, the slower of the two signs, from `signoff sim signoff/blocks.toml
latch_decision latch_offset --corner tt,ss,ff -j 2` (schematic) and `signoff run
signoff/boas_latch.toml` (extracted), in ns:

| Corner | 0.30 V schematic | 0.30 V extracted | 0.45 V schematic | 0.45 V extracted | 0.65 V schematic | 0.65 V extracted |
|---|---|---|---|---|---|---|
| tt | 1.65 | 2.26 | 1.68 | 2.33 | 1.80 | 2.55 |
| ss | 2.38 | 3.32 | 2.48 | 3.54 | 3.04 | 4.47 |
| ff | 1.32 | 1.77 | 1.33 | 1.79 | 1.37 | 1.88 |

The same runs give the kickback. The largest swing of X - Y while CMP settles is 12.3, 10.7 and
13.5 mV extracted at tt, ss and ff, against 10.4, 9.0 and 11.7 mV on the schematic. The supply
current of one latch in reset and latched is at most 432 nA on the schematic (ff, latched), against
384 nA before. The charge that one extracted latch draws from VDD over a decision and its reset
fell from 1.38 to 1.34 pC at tt and a 0.45 V common mode (the tt deck of the same extracted run,
run again with ngspice on the 0.45 V fixture alone, VDD current integrated over 1 us from 0.1 us
before a LATCH edge).

Offset at a 0.45 V common mode, from `signoff sim signoff/blocks.toml latch_offset --corner tt
--samples 100 -j 2` and the same command on signoff/boas_latch.toml, and with `--samples 0` at each
corner for the drawing's own offset (the bisection resolves about 0.05 mV):

| Figure | Schematic | Extracted |
|---|---|---|
| Offset without mismatch, tt / ss / ff | 0.02 / 0.02 / 0.02 mV | -0.12 / -0.12 / 0.12 mV |
| Sigma over 100 samples, tt | 2.14 mV (mean 0.08 mV) | 2.56 mV (mean -0.17 mV) |
| Sigma over 24 samples, tt / ss / ff (the `latch_offset` row) | 2.68 / 2.30 / 2.48 mV | |

The extracted netlist (`signoff run signoff/boas_latch.toml`, capacitors summed by net) puts
177 fF of wiring on the cell, 8.8 fF on each of px and py and 7.3 fF on each of outx and outy,
against 181.7, 9.6 and 8.6 fF in the third drawing. Every coupling of lb, db, X and Y to one side is
within 0.04 fF of its coupling to the other.

## Sizes

| Devices | Third drawing | Fourth drawing | Why |
|---|---|---|---|
| Regeneration PMOS (lpx, lpy), lvt | 8/0.5 | 4/0.45 | less load on px and the outputs; shorter channels leak too much at ff, see below |
| Regeneration NMOS (lnx, lny) | 2/0.35 | 1.5/0.35 | less load on the outputs |
| px and py resets (rpx, rpy) | 0.84/0.15 | 0.84/0.8 | matching, see below |
| Output buffers (sx, sy), NMOS / PMOS | 0.42 / 0.84 | 1 / 1 | setb and resetb fall sooner |

The outx and outy resets, the SR latch, the output inverter, the clock buffer, the tail and the
input pair keep their sizes. On the extracted latch the losing output peaks at 0.71 V at ss, and
the inverter it drives dips no lower than 1.55 V, so the lower trip point of the output buffers
never sets both halves of the SR latch. That was checked with ngspice on the 0.65 V fixture of the
`latch_decision` deck of the extracted latch at each corner and common mode.

## Where the decision time goes

The input pair carries only 10 to 20 uA per side at ss with a 0.65 V common mode, and everything
that px, py, outx and outy must charge is charged through it. On the third drawing's extracted
netlist at ss and 0.65 V (the ss deck of `signoff sim signoff/boas_latch.toml latch_decision
--corner ss -j 2`, run again with ngspice on the 0.65 V fixture alone with `trtol=1`), after the
LATCH edge:

| Time (ns) | Event |
|---|---|
| 0.35 | lb falls |
| 0.5 to 1.1 | the tail rises and the channel charge of the input pair pulls px and py to -0.50 V, where their resets clamp them |
| 1.8 | px and py are back at 0 V |
| 2.1 | px and py reach 0.4 V and the regeneration PMOS start to conduct |
| 3.1 | outx and outy reach 0.4 V together |
| 4.3 | they are 0.3 V apart |
| 5.1 | CMP crosses mid-supply |

So the regeneration is current-starved, and larger regeneration devices only add capacitance to
nodes that the input pair charges. The two levers are less capacitance on px and the outputs, and a
regeneration PMOS with a lower threshold (shorter channel), which begins to conduct earlier. The
latter is limited by leakage, because the losing PMOS sits at a gate-source voltage of 0 V while
the latch holds its decision.

A deck with one fixture needs a tighter time step to agree with the three-fixture deck: with
the default tolerances it gave 4.93 ns where `signoff sim` gives 5.10 ns, and with `trtol=1` it
gave 5.09 ns. The timeline above and the sweeps below use `trtol=1`.

The px and py resets were found to set much of the offset. Because they clamp px and py below VSS
while the tail rises, their threshold mismatch becomes a difference of the starting points of px and
py. With resets of 0.42/0.15 the schematic's sigma rose from 3.0 to 4.8 mV, and with 0.84/0.5 it
fell to 2.0 mV (100 samples at tt, the decks of `signoff sim signoff/blocks.toml latch_offset
--corner tt --samples 100 -j 2` run again with ngspice with the sizes changed in their netlist,
regeneration PMOS 6/0.45). That is how the smaller regeneration devices keep the offset below the
third drawing's.

## Decision time of the third drawing

The third drawing needed 5.10 ns at ss and a 0.65 V common mode, against the 5 ns of the
`latch_decision` row of signoff/boas_latch.toml, where the schematic took 3.54 ns. Deleting the
extracted capacitors of one group of nets at a time from the ss deck of that run and running
ngspice on it again gave the share of each group:

| Nets | Extracted capacitance (fF) | Decision time without it (ns) |
|---|---|---|
| px, py | 9.6 each | 4.62 |
| outx, outy | 8.6 each | 4.58 |
| setb, resetb | 3.6 each | 4.83 |
| q, qb | 4.1, 5.4 | 4.91 |
| tail | 38, of which 23 is its well | 4.91 |
| lb | 27 | 5.01 |

About half of the capacitance on px and outx sits inside the generated devices and stays whatever
the wiring. What was tried on the wiring and did not help, each drawing run through `signoff
extract signoff/boas_latch.toml boas_latch` and `signoff sim signoff/boas_latch.toml latch_decision
--corner ss -j 2`:

- Two fingers for the input halves and the regeneration PMOS and NMOS, so that no drain faces a
  guard ring, gave 5.51 ns, slower than the one-finger drawing.
- setb and resetb on metal4 kept their capacitance (3.8 fF), since the vias added what the
  shorter coupling saved.
- Without the VSS shields outx and outy lose 0.6 fF each, but the offset without mismatch moved
  to -1.7 mV.

Its offset was 3.71 mV sigma over 100 samples at tt (mean -0.30 mV) extracted, against 2.88 mV
(mean 0.11 mV) on the schematic.

## Fourth drawing: what failed on the way

Sizes were first tried in the extracted netlist of the third drawing, on its ss deck with the
0.65 V fixture alone, where it takes 5.09 ns:

| Change | Decision time (ns) |
|---|---|
| regeneration PMOS 16/0.5 | 5.77 |
| regeneration NMOS 4/0.35 | 5.31 |
| every SR latch device 1.68 wide | 5.08 |
| regeneration PMOS 4/0.5 | 4.83 |
| output buffers 1 / 1 | 4.90 |

Larger regeneration devices, which the third drawing seemed to call for, are slower. Other steps
that failed:

- Regeneration PMOS of 8/0.35 with the output buffers and SR latch made larger gave 3.15 ns on the
  schematic at ss, but 1279 nA of supply current at ff against the 500 nA of the `latch_static` row
  (`signoff sim signoff/blocks.toml latch_decision --corner tt,ss,ff -j 2`), from the losing PMOS
  while the latch holds.
- Regeneration NMOS in nfet_01v8_lvt, 2/0.35, saved 0.09 ns but raised the schematic's offset from
  2.83 to 3.20 mV (100 samples, decks run again as above).
- Regeneration NMOS of 2/0.15 with PMOS of 4/0.45 gave 4.38 ns extracted, but the `latch_offset`
  row read 3.36 mV at ff against 3.5 mV (`signoff sim signoff/blocks.toml latch_decision
  latch_offset --corner tt,ss,ff -j 2`). 1.5/0.35, with the px and py resets at 0.84/0.8 instead
  of 0.84/0.5, brought it to 2.48 mV for 0.09 ns.
- With the regeneration PMOS at 4/0.45 their generated wells no longer met, and both decks reported
  nwell.2a (well spacing below 1.27 um) between lpx and lpy and between lpx and sxp, and Magic also
  hvi.5. One nwell rectangle over the regeneration and output-buffer PMOS of both halves, all on
  VDD, removed them.

Two changes outside these devices would also help and were not made. On the fourth drawing's
extracted netlist at ss and 0.65 V (4.46 ns on the one-fixture deck), a tail switch of 10/0.15 gave
4.23 ns, but the kickback dummies are matched to the present tail edge. Releasing the px and py
resets 0.6 ns after lb falls (an ideal delay in the netlist) gave 4.25 ns, but needs a delayed copy
of lb.

## DRC and LVS failures met

| Failure | Cause | Fix |
|---|---|---|
| Magic met1.6, metal1 area, 87 places | the unused gate bar of a 0.15 um device is below the minimum area | every gate bar gets a pad of 0.34 by 0.26 um |
| LVS, px shorted to py | the metal2 stub of the py reset ran over the span of the px track on the x of a px stub | the px and py resets moved out to their own x |
| LVS, VDD shorted to outx and outy | the regeneration VDD rail, lowered to 38.0 um, overlapped the top gate bars of the regeneration PMOS | the rail went back to 38.6 um |
| LVS, port Y without a label | the Y track moved and its label stayed | labels take the track heights from the same table |
| Magic met2.2, metal2 spacing | the output inverter's gate via sat 0.05 um from the CMP wire | the via moved 0.6 um off the device centre |
| nwell.2a in both decks, hvi.5 in Magic | the smaller regeneration PMOS left gaps between the generated wells | one nwell rectangle over the regeneration and output-buffer PMOS |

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
