# Sequencer through the stock OpenROAD flow

The sequencer (rtl/boas_seq.sv) goes through the kit's stock OpenROAD-flow-scripts on sky130hd, from
synthesis to a routed layout, with `bash flow/run.sh`. That script is the command of the bench
logic_flow in signoff/boas.toml. It works in $SIGNOFF_DIR, or in build/flow when run by hand, and
keeps nothing from an earlier run. After the flow it times the routed layout at the slow and the fast
corner, one corner in each openroad session, and estimates the power in both ranges from a simulation
of the routed netlist. flow/figures.py reads the reports and prints the figures. If any step fails or
any report can't be read, the script prints no figure and exits with 1.

| File | Contents |
|---|---|
| flow/config.mk | the flow's settings |
| flow/constraint.sdc | clocks, exceptions and port budgets |
| flow/post_cts.tcl | the step after the clock tree, which creates the derived clocks and repairs timing |
| flow/report.tcl | timing or power of the routed layout at one corner |
| flow/power_tb.sv | testbench that dumps the activity of one range |
| flow/figures.py | the parser, tested by `python3 -m unittest discover -s tests/flow` |

## Clocks

The counter's clock phase_clk comes out of a glitch-free switch, (clk & fast_on) | (slow_clk &
~slow_off), where slow_clk is CLK divided by ten in a ripple prescaler. Synthesis maps the switch to a
nand2 and an o21ai, with an inverter on slow_clk. The SDC finds the clock pins from the nets div2,
div5[2] and phase_clk, because the instance names change with every synthesis.

| Clock | Pin | Period | Waveform |
|---|---|---|---|
| clk | port clk | 10 ns | high 5 ns |
| div2_clk | output of the div2 register | 20 ns | CLK divided by 2 |
| slow_clk | output of the div5[2] register | 100 ns | high 20 ns, edges 1, 3 and 11 of div2_clk |
| phase_fast | output of the switch | 10 ns | clk, combinational |
| phase_slow | output of the switch | 100 ns | slow_clk, combinational |

`signoff help closing` warns that the tree builder stops with CTS-0114 on two clocks at one pin and
crashes on a clock at a divider's own output. Before the tree the SDC therefore holds clk alone. CLK
reaches the 25 phase registers through the switch, so the tree builder still finds phase_clk and its
sinks. The other four clocks are created when `::clock_tree_built` is set. flow/post_cts.tcl sets it,
sources the SDC again and repairs setup and hold (SKIP_CTS_REPAIR_TIMING = 1), so every later step
reads the full set from 4_cts.sdc.

Both phase clocks are generated with -combinational, so that OpenSTA traces their latency through
the gate alone. Behind a gate, a plain generated clock can be traced through the enable's register
(slow_off here), which makes its latency too long (`signoff help closing`). The two clocks are
physically exclusive, since the switch passes one of them at a time. Every register behind the switch
therefore carries two clocks, and that is the one warning that check_setup may give.

OpenSTA infers a clock gating check on the nand2 (the fast side, enable fast_on) but not on the o21ai,
so the enable slow_off is not timed as a gate. It changes only a clock-to-output delay after a
falling edge of slow_clk, early in the 80 ns that slow_clk stays low, and so never while slow_clk is
high.

## Exceptions and ports

Every input is asynchronous to CLK, so the inputs have a setup bound (input delay 2.0 ns against CLK)
and no hold check. RANGE enters a two-stage synchronizer, RST_N is released through one, the trim codes
are static, and the core's latch holds CMP from the rising edge of LATCH until after the edge that
captures it.

Removal from run_n to the registers of the four derived clocks is false. The prescaler and the switch
stay cleared until run_n rises, so no derived clock rises at the CLK edge that releases run_n. Without
this exception the flow put six delay cells in series on the reset net. Recovery stays timed.

Input and output delays count from the mean clock arrival at CLK's registers (at_mean_arrival from
signoff's sdc.tcl): 2.0 ns maximum, 0.1 ns minimum on inputs and 0 ns on outputs. Inputs are driven by
sky130_fd_sc_hd__buf_4, outputs carry 10 fF, and the SDC holds the 5% derate (0.95 early, 1.05 late)
and a clock uncertainty of 0.2 ns for setup and 0.05 ns for hold.

The half-cycle path from range_q to fast_on is the worst setup path at the slow corner. Launched by
phase_slow it could wait longer, since slow_off is still low whenever phase_slow sets range_q, but it
keeps the stricter half-cycle check because it passes.

## Flow settings

The flow repairs timing at both corners (CORNERS = slow fast, ss_100C_1v60 and ff_n40C_1v95) with a
hold margin of 0.1 ns. In that two-corner session the divided clocks get the slow corner's latency up
to their divider at the fast corner too, so the flow sees hold misses that neither corner has alone.
After the tree it stopped at -0.34 ns on div5[1] ("unable to repair"), while the routed layout at the
fast corner alone has at least +0.23 ns in that register's clock group, and it put more delay cells
on the paths from range_sync than one corner needs. SETUP_SLACK_MARGIN = 1.0 keeps that repair from
eating the last nanosecond of setup slack at the slow corner.

Only phase_clk gets a clock tree (CTS_ARGS with -clk_nets phase_clk, clkbuf_1 to clkbuf_4). CLK drives
six registers and the switch, and is buffered by the resizer as any net. ABC maps for area
(ABC_AREA = 1) against a 10 ns target, the core is at 30% utilization (5075 um2), and openroad runs on
two threads.

## Judging

report.tcl loads 6_final.odb with one corner's Liberty, extracts the parasitics with OpenRCX (the kit's
max calibre rules at the slow corner and min at the fast corner), sources the SDC with
`::clock_tree_built` set, and reports the worst path of every path group. figures.py takes the worst
of them, requires the time unit of 1 ns and agreement between each slack's sign and its MET or
VIOLATED, rejects any check_setup warning other than the two clocks behind the switch, and rejects any
slew, capacitance, fanout or pulse width violator. route_violations is the detailed router's final
count in 5_2_route.log, which must equal the entries of its DRC report.

For power, Icarus simulates 6_final.v with the kit's functional cell models (0.1 ns clock-to-output on
the flip-flops, zero delay elsewhere). flow/power_tb.sv releases the reset with RANGE fixed, waits for
VALID and two more conversions, and dumps exactly 10 us (10 conversions in the low range, 100 in the
high range). CMP takes a new bit from a fixed-seed LFSR 3 ns after each rising edge of LATCH. OpenSTA
reads the dump at tt_025C_1v80 with nominal RC, every pin must be annotated from it, and the figure is
the total of report_power. Glitches are not simulated, so they are not in the figure.

## Figures

From `signoff sim signoff/boas.toml logic_flow --corner tt --out build/helper_flow/run1`:

| Figure | Value | Limit |
|---|---|---|
| setup_slack_slow_ns | 0.6122 | at least 0 |
| hold_slack_slow_ns | 0.6050 | at least 0 |
| setup_slack_fast_ns | 3.4759 | at least 0 |
| hold_slack_fast_ns | 0.1491 | at least 0 |
| route_violations | 0 | 0 |
| power_low_uw | 57.77 | none |
| power_high_uw | 216.70 | none |

The run took 2 min 14 s of wall time on this machine. The worst hold path at the fast corner is the
gating check of fast_on on the nand2.

In the low range, 38 uW of the 58 uW are registers. Of the six registers on CLK, five take about
4 uW each and div2, which toggles, 8 uW, whatever the range. In the high range the 25 phase registers
and the three buffers of phase_clk run at 100 MHz as well.

## Problems on the way

The figures below come from earlier settings of the flow, each measured with flow/report.tcl and the
power testbench as run.sh uses them.

The first run built the stock trees with clkbuf_16 on both clk and phase_clk, and balanced the CLK
registers against phase_clk with four delay buffers. The sequencer then drew 270 uW in the low range,
85% of it in the clock network. Limiting the tree to clkbuf_1, clkbuf_2 and clkbuf_4 brought it to
115 uW. The tree on CLK still held nine clkbuf_4, three of them delay buffers, for six registers and
the switch, and `-delay_buffer_derate 0` did not remove the delay buffers, so CLK now gets no tree
(58 uW).

Without the removal exception the flow saw removal misses of up to 3.6 ns from run_n to the phase
registers and filled the reset net with delay cells.

Without SETUP_SLACK_MARGIN the over-repaired hold left 0.47 ns of setup slack at the slow corner on
the path from range_sync to mask[3], through seven delay cells. With the margin that path has
1.03 ns.

The stock flow took ABC's target from the SDC's -period, 10, as 10 ps. ABC_CLOCK_PERIOD_IN_PS sets it
to 10000.

OpenSTA's report_units takes no redirection (STA-0564), so report.tcl captures it with
with_output_to_variable.

The flow's `make lvs` fails as installed and is not run here, and neither is a DRC of the GDS beyond
the detailed router's own.
