#!/usr/bin/env bash
# Tests of icarus.sh: reports of finished and broken runs, and runs that fail to compile or to finish
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=$ROOT/build/logic_tests
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
source "$ROOT/bench/logic/icarus.sh"

passed=0
failed=0

# expect NAME STATUS STDOUT COMMAND...: the exit status and the exact standard output
expect() {
    local name=$1 status=$2 wanted=$3
    shift 3
    local got rc
    got=$("$@" 2> "$name.err")
    rc=$?
    if [ "$rc" = "$status" ] && [ "$got" = "$wanted" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL $name: exit $rc, expected $status; output:"
        printf '%s\n' "$got"
    fi
}

# reports
printf 'model: 1 2 3\nfailures = 0\ntb.sv:9: $finish called\nbench done\n' > clean.log
expect clean 0 "failures = 0" icarus_report clean.log bench failures

printf 'FAIL period at 5 ns: period 99\nchecks = 7\nFAIL valid at 9 ns: VALID 1\nfailures = 2\nbench done\n' > failed.log
expect failed 0 "$(printf 'FAIL period at 5 ns: period 99\nchecks = 7\nFAIL valid at 9 ns: VALID 1\nfailures = 2')" \
    icarus_report failed.log bench failures

printf 'failures = 0\n' > unfinished.log
expect unfinished 1 "" icarus_report unfinished.log bench failures

printf 'failures = 0\nbench done\n' > other_name.log
expect other_name 1 "" icarus_report other_name.log logic_bench failures

printf 'failures = 1x\nbench done\n' > garbled.log
expect garbled 1 "" icarus_report garbled.log bench failures

printf 'failures = -1\nbench done\n' > negative.log
expect negative 1 "" icarus_report negative.log bench failures

printf 'failures = 0\nfailures = 3\nbench done\n' > twice.log
expect twice 1 "" icarus_report twice.log bench failures

printf 'checks = 4\nbench done\n' > missing.log
expect missing 1 "" icarus_report missing.log bench failures

expect no_log 1 "" icarus_report absent.log bench failures

# runs
cat > finishes.sv <<'SV'
module finishes;
    initial begin
        $display("failures = 0");
        $display("finishes done");
        $finish;
    end
endmodule
SV
SOURCES=("$WORK/finishes.sv")
expect run_finishes 0 "failures = 0" icarus_run finishes failures "$WORK/run_finishes"

cat > fatal.sv <<'SV'
module fatal;
    initial begin
        $display("failures = 0");
        $fatal(1);
    end
endmodule
SV
SOURCES=("$WORK/fatal.sv")
expect run_fatal 1 "" icarus_run fatal failures "$WORK/run_fatal"

printf 'module broken;\n    initial $display("failures = 0")\nendmodule\n' > broken.sv
SOURCES=("$WORK/broken.sv")
expect run_broken 1 "" icarus_run broken failures "$WORK/run_broken"

SOURCES=("$WORK/absent.sv")
expect run_no_source 1 "" icarus_run absent failures "$WORK/run_no_source"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
