#!/usr/bin/env bash
# Sequencer and stimulus tests: Icarus benches, synthesis check, and the cosimulation in ngspice
set -u
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=$ROOT/build/test-logic
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"

passed=0
failed=0

report() {
    if [ "$1" = 0 ]; then
        echo "PASS $2"
        passed=$((passed + 1))
    else
        echo "FAIL $2"
        failed=$((failed + 1))
    fi
}

# a bench passes when it prints RESULT PASS and nothing failed
bench() {
    local name=$1 log=$WORK/$1.log
    shift
    "$@" > "$log" 2>&1
    grep -q '^RESULT PASS' "$log" && ! grep -q '^FAIL' "$log"
    local status=$?
    [ $status = 0 ] || grep -E '^(FAIL|RESULT)' "$log" | head -5
    report $status "$name"
}

# sequencer
for mask in 200 0 35; do
    if iverilog -g2012 -Ptb_seq.MASK=$mask -o seq$mask.vvp "$ROOT/rtl/boas_seq.sv" "$ROOT/tests/logic/tb_seq.sv" > seq$mask.build.log 2>&1; then
        bench "tb_seq_mask$mask" vvp -n seq$mask.vvp
    else
        cat seq$mask.build.log
        report 1 "tb_seq_mask$mask"
    fi
done

# synthesis: no latches, no inferred memories
cat > synth.ys <<EOF
read_slang $ROOT/rtl/boas_seq.sv
synth -top boas_seq -flatten
select -assert-none t:\$dlatch t:\$_DLATCH_* t:\$mem* t:\$_SR_*
EOF
yosys -q -s synth.ys > synth.log 2>&1
report $? "boas_seq_synthesis"

verilator --lint-only -Wall "$ROOT/rtl/boas_seq.sv" > lint.log 2>&1
report $? "boas_seq_lint"

# stimulus, one run a scenario, with the parts in the order that make cosim reads them
stim_sources=()
for part in pkg watchdog trim_search threshold_search sign_cases function_cases column_cases power_cases run_cases \
        power_up_cases range runner offset sign function column power run power_up; do
    stim_sources+=("$ROOT/bench/lib/stim_$part.sv")
done
if iverilog -g2012 -o stim.vvp "$ROOT/rtl/boas_seq.sv" "$ROOT/bench/lib/boas_seq_vec.sv" "${stim_sources[@]}" \
        "$ROOT/tests/logic/tb_stim.sv" > stim.build.log 2>&1; then
    for scenario in $(grep -o 'scenario == "[a-z0-9_]*"' "$ROOT/tests/logic/tb_stim.sv" | cut -d'"' -f2); do
        bench "tb_stim_$scenario" vvp -n stim.vvp +scenario=$scenario
    done
else
    cat stim.build.log
    report 1 "tb_stim"
fi

# cosimulation: channel on an ideal comparator, the offset bench's trim search and then its threshold search
python3 "$ROOT/tests/logic/flatten_deck.py" "$ROOT/tests/logic/cosim_fake.sp" cosim_fake.sp
bench "cosim_fake_ngspice" ngspice -b cosim_fake.sp
grep -E '^(trim_code|threshold|trim_time|offset_time) ' cosim_fake_ngspice.log
awk '/^Transient analysis time/ { printf "CPU time of run %d (%s): %.2f s\n", ++run, run == 1 ? "10 us, trim search, high range" : "13 us, threshold search, low range", $5 - last; last = $5 }' cosim_fake_ngspice.log

echo "$passed passed, $failed failed"
[ $failed = 0 ]
