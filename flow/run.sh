#!/usr/bin/env bash
# Sequencer through the kit's stock OpenROAD flow, then its slack, route violations and power
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
started=$SECONDS

fail() {
    echo "flow: $1" >&2
    [ -n "${2:-}" ] && [ -f "$2" ] && tail -n 30 "$2" >&2
    exit 1
}

for name in FLOW_HOME PDK_ROOT; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for tool in make openroad yosys iverilog vvp python3; do
    command -v $tool > /dev/null || fail "$tool is not installed"
done

REPORTS=$WORK/reports
SIM=$WORK/sim
rm -rf "$WORK/orfs" "$REPORTS" "$SIM" "$WORK/flow.log" "$WORK/figures.txt"
mkdir -p "$REPORTS" "$SIM"
RESULTS=$WORK/orfs/results/sky130hd/boas_seq/base
LOGS=$WORK/orfs/logs/sky130hd/boas_seq/base
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX=$PDK_ROOT/sky130A/libs.tech/openlane
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
export BOAS_RESULTS=$RESULTS BOAS_SDC_FILE=$ROOT/flow/constraint.sdc

# synthesis to routed layout
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK/orfs" finish \
    > "$WORK/flow.log" 2>&1 || fail "the stock flow failed" "$WORK/flow.log"
[ -f "$RESULTS/6_final.odb" ] && [ -f "$RESULTS/6_final.v" ] || fail "the flow left no routed design"
cp "$LOGS/5_2_route.log" "$REPORTS/route.log" || fail "no detailed routing log"
cp "$WORK/orfs/reports/sky130hd/boas_seq/base/5_route_drc.rpt" "$REPORTS/route_drc.rpt" || fail "no DRC report"

# timing, one corner a session: slow with maximum RC, fast with minimum RC
timing() {
    BOAS_LIB=$LIB/$2 BOAS_RCX=$RCX/$3 BOAS_OUT=$REPORTS/$1 openroad -exit -no_init "$ROOT/flow/report.tcl" \
        > "$REPORTS/$1.log" 2>&1 || fail "timing at the $1 corner failed" "$REPORTS/$1.log"
}
timing slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
timing fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# activity of the routed netlist in each range, then its power at typical
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o "$SIM/power_tb.vvp" "$CELLS/primitives.v" \
    "$CELLS/sky130_fd_sc_hd.v" "$RESULTS/6_final.v" "$ROOT/flow/power_tb.sv" > "$SIM/power_tb.build.log" 2>&1 \
    || fail "the power testbench did not build" "$SIM/power_tb.build.log"
power() {
    vvp -n "$SIM/power_tb.vvp" +range=$2 +vcd="$SIM/$1.vcd" > "$REPORTS/$1.sim.log" 2>&1 \
        && grep -q "^window " "$REPORTS/$1.sim.log" || fail "the $1 range simulation failed" "$REPORTS/$1.sim.log"
    BOAS_LIB=$LIB/sky130_fd_sc_hd__tt_025C_1v80.lib BOAS_RCX=$RCX/rules.openrcx.sky130A.nom.calibre \
        BOAS_VCD=$SIM/$1.vcd BOAS_OUT=$REPORTS/$1 openroad -exit -no_init "$ROOT/flow/report.tcl" \
        > "$REPORTS/$1.log" 2>&1 || fail "power in the $1 range failed" "$REPORTS/$1.log"
}
power low 0
power high 1

python3 "$ROOT/flow/figures.py" "$REPORTS" > "$WORK/figures.txt" || fail "the reports could not be read"
echo "flow: done in $((SECONDS - started)) s" >&2
cat "$WORK/figures.txt"
