#!/bin/bash
# ==============================================================================
# run.sh -- each block's shortest bench at the range crossings
# ==============================================================================

set -u

config=crossings/crossings.toml
out=build/crossings
record=doc/records/crossings.txt

# The supply splits only bear on decks that take the digital supply.
all_benches="tgsw_ron bootsw_ron bootsw_stress clkgen cmp cmfb_dc gain loop boostloop cmloop noise function"
split_benches="tgsw_ron bootsw_ron bootsw_stress clkgen cmp cmfb_dc cmloop noise function"
cases="ff_lv_hot ff_hv_hot ss_rc_low ff_rc_high vdda_high vdda_low"

declare -A about=(
    [ff_lv_hot]="ff devices, VDDA = VDDD = 1.62 V, 85 C, low passives"
    [ff_hv_hot]="ff devices, VDDA = VDDD = 1.98 V, 85 C, low passives"
    [ss_rc_low]="ss devices, VDDA = VDDD = 1.62 V, -40 C, low passives"
    [ff_rc_high]="ff devices, VDDA = VDDD = 1.98 V, -40 C, high passives"
    [vdda_high]="ff devices, VDDA = 1.98 V, VDDD = 1.62 V, 85 C, low passives"
    [vdda_low]="ff devices, VDDA = 1.62 V, VDDD = 1.98 V, 85 C, low passives"
)

benches_of() {
    case $1 in
        vdda_*) echo "$split_benches" ;;
        *)      echo "$all_benches" ;;
    esac
}

# ------------------------------------------------------------------------------
# Runs, two at a time
# ------------------------------------------------------------------------------

# With the argument "record" the runs already in build/crossings are only
# written up again.
if [ "${1:-}" != record ]; then
rm -rf "$out"
mkdir -p "$out"
for case in $cases; do
    for bench in $(benches_of "$case"); do
        while [ "$(jobs -rp | wc -l)" -ge 2 ]; do
            wait -n
        done
        { signoff sim "$config" "$bench" --corner "$case" --out "$out/$case-$bench" \
              > "$out/$case-$bench.txt" 2>&1
          echo "exit $?" > "$out/$case-$bench.rc"; } &
    done
done
wait
fi

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

{
    echo "# make crossings CONFIG=$config"
    echo
    echo "Schematic netlists, one run of each bench at each crossing."
    for case in $cases; do
        echo
        echo "## $case: ${about[$case]}"
        for bench in $(benches_of "$case"); do
            echo
            grep -v '^Not a sign-off' "$out/$case-$bench.txt"
            if ! grep -q '^row ' "$out/$case-$bench.txt"; then
                echo "$bench $case: did not run ($(cat "$out/$case-$bench.rc"))"
            fi
        done
    done
    echo
    echo "## Misses"
    echo
    misses=$(cat "$out"/*-*.txt | grep '^row [^,]*, \(missed\|not measured\)' \
             | sed 's/^row \([^,]*\), missed on the schematic: \(.*\) at \(.*\)$/\3: \1 missed, \2/
                    s/^row \([^,]*\), not measured: 1 of 1 runs gave no value: at \([^,]*\), \(.*\)$/\2: \1 not measured, \3/' | sort)
    failed=$(for file in "$out"/*-*.txt; do grep -q '^row ' "$file" || basename "$file" .txt; done)
    if [ -z "$misses$failed" ]; then
        echo "None: every row was met at every crossing."
    else
        [ -n "$misses" ] && echo "$misses"
        [ -n "$failed" ] && echo "$failed" | sed 's/$/: did not run, which counts as a miss/'
    fi
} > "$out.txt"

mkdir -p "$(dirname "$record")"
cp "$out.txt" "$record"
