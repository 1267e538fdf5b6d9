# Integrator layout

The integrator (boas_integrator) is drawn by layout/boas_integrator.tcl, a Magic script that places
the kit's generated cap_mim_m3_1, nfet_01v8, pfet_01v8 and pfet_01v8_lvt cells by coordinates and
joins them with straight metal. `make layout` runs it and writes build/layout/boas_integrator.gds.
The configuration signoff/boas_integrator.toml checks the GDS in the kit's KLayout deck and in
Magic's full rules, matches it against ip/boas_integrator.spice, and simulates one row on the
capacitance-only extracted netlist at tt, ss and ff. Its DRC check runs no antenna or density rules.
`signoff run signoff/boas_integrator.toml -j 2` ends SIGNOFF PASS.

The schematic keeps its devices and sizes. Only the two off devices on Y are split into the halves
that are drawn, two nfet_01v8 of 10/0.5 and two pfet_01v8_lvt of 15/0.5, so that the schematic and
the extracted netlist use the same model bins.

## Floorplan

The block is 52.2 by 47.5 um (2481 um2, the figure boas_integrator.area_um2). Its axis is at x = 0.

C_INT (X) and C_HOLD (Y) are two plates of 22.21 by 22.21 um, 28 um apart from centre to centre. They
are copies of one generated cell, shifted and not mirrored, so each has its bottom-plate contact on
its right side. A VSS metal3 frame runs along the top and the left side of each bottom plate, so both
plates have the same neighbours, and the frame of C_INT continues down to the VSS rail. Each top plate
leaves by a metal4 leg from its lower edge 5 um from the axis, X on the left and Y on the right, and
the X and Y buses run on metal3 below the plates as mirror images out to 17.8 um on either side.

The switch row sits on the axis below the plates. From the left it holds S_R of X, S_EQ and S_R of
Y, whose strips carry VRST, X, X, Y, Y and VRST, so the row is mirror-symmetric. One VSS tap ring
surrounds the row. The gates are contacted on their lower ends only and joined by one metal1 rstp
bar, so only X and Y leave the row upwards, and VRST leaves downwards to a metal3 bar.

The RST driver is a column under the switch row with the drains of both inverters on the axis. The
rstp inverter is on top, and rstp rises straight up the axis on metal2 to the middle of the rstp
bar. Each driver device has its own tap ring.

The off devices of Y stand below C_HOLD, at the mirror image of the place where X leaves the block
towards the mirror and clamp N in the core. The nfet copy is two halves of 10/0.5 with their drains
outside and their contacts on the middle 40% of the strips, as the mirror draws its output cascode.
The pfet copy is two halves of 15/0.5, drawn the same way, in one well with its sources at VREF.

| Port | Layer | Place |
|---|---|---|
| X | metal3 | left end of the X bus |
| Y | metal3 | right end of the Y bus |
| VRST | metal3 | bar under the switch row |
| RST | metal2 | bottom end of the line from the driver |
| VREF | metal2 | bottom end of the line from the off pfets |
| VDD | metal1 | rail at the bottom, right of the axis |
| VSS | metal1 | rail at the bottom, joined to the plate frame at the left |

## What matches what

| Matched items | How |
|---|---|
| C_INT and C_HOLD | one generated cell, shifted, each with the VSS frame along its top and left side |
| X and Y buses | mirror images, each with a metal4 leg 5 um from the axis |
| S_R of X and S_R of Y | mirror images about the axis, with S_EQ between them |
| rstp to X and to Y | one bar under the row, fed on the axis |
| Off devices on Y | drawn like the drains that X carries in the core, more than 8 um from rstp and rsta |

The wiring capacitance below is the sum of the Cw lines of each net in the netlist that `signoff
extract signoff/boas_integrator.toml boas_integrator` writes. Both plates come out as
cap_mim_m3_1 of 22.21 by 22.21 um.

| Wiring to | X (fF) | Y (fF) |
|---|---|---|
| VSS | 49.01 | 50.99 |
| VREF | | 2.89 |
| VRST | 0.38 | 1.47 |
| VDD | | 0.57 |
| rstp | 0.133 | 0.134 |
| the other node | 0.44 | 0.44 |
| Total | 49.96 | 56.50 |

Y carries 6.5 fF more than X, and all of it belongs to the off devices, whose drain strips couple to
their own gates, sources and rings as the originals' strips do on X in the core. We checked this on a
copy of the script without the four metal2 risers from the Y bus to the off-device drains, extracted
the same way. The match then fails, as it should, and Magic's node and coupling capacitances give
49.96 fF on X and 49.90 fF on Y, with 0.133 fF from rstp to each.

The first placement had the off devices 4 um closer to the axis, within the 8 um that Magic's
extraction reaches sideways. There rstp and rsta reached Y alone, with 0.030 and 0.021 fF, and their
net kick made |X - Y| after RST 0.019 mV smaller at tt. We moved the off devices out rather than lean
on a coupling that X does not have.

## Extracted against schematic

The row's bench, bench/blocks/integrator_layout_reset.sp, runs the integrator alone with the
high-range timing. RST comes through the sequencer's 1 kOhm with 0.2 ns edges, VRST sits behind
10 kOhm with 40 pF, and X carries the two cascodes that sit on it in the core, fed by column currents.
Five conversions run, equal, 3 uA more into X, equal, 3 uA more out of X, and equal, which moves X by
about 0.2 V either way. The bench judges |X - Y| 1 ns after RST falls at the ends of the two resets
that follow a charged conversion, with the integrator reset check. It prints no figure if X has not
moved by 0.1 V both ways. The limit is the 0.1 mV that the reset rows hold X - Y to.

The extracted figures come from `signoff run signoff/boas_integrator.toml -j 2`, the schematic ones
from `signoff sim signoff/boas_integrator.toml integrator_layout_reset --corner tt,ss,ff --schematic
-j 2`, and the swings are the swing_up figures that both print.

| Figure | Corner | Schematic | Extracted | Limit |
|---|---|---|---|---|
| \|X - Y\| after RST | tt | 0.029 mV | 0.045 mV | 0.1 mV |
| \|X - Y\| after RST | ss | 0.020 mV | 0.030 mV | 0.1 mV |
| \|X - Y\| after RST | ff | 0.040 mV | 0.063 mV | 0.1 mV |
| X swing, 3 uA for 70 ns | tt | 202.8 mV | 193.2 mV | |

In both netlists X ends each reset slightly below Y. In the schematic this comes from the live
cascodes on X. With copies of Y's off devices in their place on X, and the feeds straight into X,
the schematic gives 0.0002 mV at tt and the extracted integrator 0.018 mV (a copy of the bench run
with the same two commands at tt). That 0.018 mV is the layout's own part. The switches release the
same charge into both nodes, and the extraction puts the 6.5 fF of the off devices' strips on Y
alone, since the cascodes on X are schematic devices without wiring. In the core, X carries the
wiring of the drawn mirror and of clamp N as well, so the bench is the harsher case.

We also ran the integrator_reset benches of signoff/blocks.toml, which add the catches, the latch and
the bias. The schematic figures come from `signoff sim signoff/blocks.toml integrator_reset_low
integrator_reset_high --corner tt,ss,ff -j 2`, and the extracted ones from the same command on a copy
of that configuration in which boas_integrator has its layout key.

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| X - Y after RST, low range | tt | 0.012 mV | 0.020 mV |
| X - Y after RST, low range | ss | 0.010 mV | 0.017 mV |
| X - Y after RST, low range | ff | 0.012 mV | 0.023 mV |
| X - Y after RST, high range | tt | 0.023 mV | 0.032 mV |
| X - Y after RST, high range | ss | 0.021 mV | 0.029 mV |
| X - Y after RST, high range | ff | 0.026 mV | 0.037 mV |
| VRST error, high range | tt | 6.8 mV | 6.9 mV |

## Plate capacitance that the extraction counts twice

Of the 49 fF from X to VSS, about 44 fF lie under the top plate. Magic's extraction of one
generated 22.21 um plate alone (`extract all` and `ext2spice cthresh 0` under the kit's magicrc)
gives the cap_mim_m3_1 device and, beside it, 43.9 fF between its two plates. That is the tech
file's metal4 over metal3 overlap, 84 aF/um2 over the 476 um2 of the top plate, with its edge. The
kit's MIM model already holds the whole capacitance between the plates, and the capm top plate
shields metal4 from metal3 there, so these 44 fF appear to be counted twice. They fall on X and Y
alike and do not unbalance them, but they make the extracted X swing about 5% smaller than the
schematic's (193.2 against 202.8 mV at tt). A channel bench on the extracted integrator thus puts
44 fF more on X and on Y than the silicon would, about 3% of what X carries in the core.

## DRC and LVS failures met

LVS matched from the first extraction. The parallel halves of the off devices merge into the
schematic's single devices, and they still match after the split.

| Rule | Cause | Fix |
|---|---|---|
| nwell.2a, hvi.5 | the generated wells of the two driver pfets and of the two off-pfet halves stood 0.09 and 0.34 um apart | one nwell rectangle painted over each pair |
| capm.2b_a, capm.11 | the X and Y buses ran 0.9 um below the bottom plates, where 1.2 um from the plate and 1.34 um from capm are needed | plates moved 0.5 um up |
| m1.2, met1.2 | via1 pads on gate bars reached 0.03 um past the bar, 0.13 um from the drain strips | via1 with its longer enclosure along the bar there |

## What was not run

The row has no mismatch samples, and the bench runs only the high-range timing. The channel
benches of signoff/boas.toml were not run on the extracted integrator, and no resistance was
extracted.
