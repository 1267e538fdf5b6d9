#!/usr/bin/env bash
# Sequencer reset test from unknown flip-flops
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/logic_reset}
source "$ROOT/bench/logic/icarus.sh"

SOURCES=("$ROOT/rtl/boas_seq.sv" "$ROOT/bench/logic/tb_reset.sv")

icarus_run logic_reset unknown_outputs "$WORK"
