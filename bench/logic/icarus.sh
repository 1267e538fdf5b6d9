# Icarus runs of the sequencer benches, sourced by their scripts

# icarus_report LOG NAME FIGURE
# Passes on the failure and figure lines of a run that finished, or fails with nothing on stdout.
icarus_report() {
    local log=$1 name=$2 figure=$3
    if [ ! -f "$log" ]; then
        echo "$name: no log $log" >&2
        return 1
    fi
    if ! grep -qx "$name done" "$log"; then
        echo "$name: the run did not finish" >&2
        return 1
    fi
    if [ "$(grep -c "^$figure = " "$log")" != 1 ] || ! grep -qE "^$figure = [0-9]+\$" "$log"; then
        echo "$name: no single line \"$figure = N\"" >&2
        return 1
    fi
    grep -E '^(FAIL |[a-z_]+ = )' "$log"
}

# icarus_run NAME FIGURE WORK PLUSARGS..., with the sources in the array SOURCES
icarus_run() {
    local name=$1 figure=$2 work=$3
    shift 3
    mkdir -p "$work" || return 1
    rm -f "$work/$name.vvp" "$work/$name.log"

    if ! iverilog -g2012 -o "$work/$name.vvp" "${SOURCES[@]}" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "$name: compilation failed" >&2
        return 1
    fi

    if ! (cd "$work" && vvp -n "$name.vvp" "$@" > "$name.log" 2>&1); then
        tail -n 20 "$work/$name.log" >&2
        echo "$name: simulation failed" >&2
        return 1
    fi

    icarus_report "$work/$name.log" "$name" "$figure"
}
