# ==============================================================================
# icarus.sh -- compile and run helpers for the Icarus benches
# ==============================================================================

# compile OUTPUT SOURCE...
compile() {
    local output=$1
    shift
    iverilog -g2012 -Wall -o "$output" "$@" > "$output.log" 2>&1 || {
        cat "$output.log" >&2
        echo "error: $output does not compile" >&2
        exit 1
    }
}

# simulate LOG PROGRAM [PLUSARG...]
# vvp reports some run-time errors and carries on with exit status 0, so
# any error in the log stops the bench too.
simulate() {
    local log=$1
    shift
    if ! vvp -n "$@" > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "error: $log: the simulation ended early" >&2
        exit 1
    fi
    if grep -q -i "error" "$log"; then
        grep -i "error" "$log" >&2
        echo "error: $log: the simulator reported an error" >&2
        exit 1
    fi
}

# count LOG NAME: the one "NAME = N" line of the log
count() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
    if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
        echo "error: $1 holds no single $2 count" >&2
        exit 1
    fi
    echo "$value"
}
