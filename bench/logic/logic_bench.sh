#!/usr/bin/env bash
# Sequencer bench around the channel model
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/logic_bench}
source "$ROOT/bench/logic/icarus.sh"

SOURCES=("$ROOT/rtl/boas_seq.sv" "$ROOT/model/boas_channel.sv" "$ROOT/bench/logic/tb_logic.sv")

# The reset step and the latch offset are set well above the block runs' figures, so that the decision
# threshold depends on the length of the integration window. The front-end offsets and the DAC's zero
# currents are set so that their signs are tested too.
FIGURES=(+xy_reset=2.0e-3 +latch_offset=-1.5e-3 +offset_low=9.0e-9 +offset_high=-20.0e-9
         +trim_zero_low=-1.0e-9 +trim_zero_high=5.0e-9)

icarus_run logic_bench failures "$WORK" "${FIGURES[@]}"
