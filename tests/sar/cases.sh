#!/bin/bash
# ============================================================================
# cases.sh  Known-answer cases of the search logic's testbench script
# ============================================================================
# Each case runs scripts/sar.sh in its own copy of the logic's files under
# build/sar/cases/. Prints one line per case and exits non-zero on a miss.

set -u

root=$(pwd)
cases=build/sar/cases
passed=0
missed=0

# A fresh copy of the files that the script reads
copy() {
    local dir=$cases/$1
    rm -rf "$dir"
    mkdir -p "$dir/rtl" "$dir/tests/cases" "$dir/scripts"
    cp rtl/alc_sar.sv "$dir/rtl/"
    cp -r tests/sar tests/faults "$dir/tests/"
    cp -r tests/cases/sar "$dir/tests/cases/"
    cp scripts/sar.sh "$dir/scripts/"
    echo "$dir"
}

# run NAME BENCH EXPECT: EXPECT is zero, above_zero or error
run() {
    local name=$1 bench=$2 expect=$3 dir=$4
    local output status value verdict
    output=$(cd "$dir" && bash scripts/sar.sh "$bench" 2>/dev/null)
    status=$?
    value=$(echo "$output" | sed -n 's/^[a-z_]* = \([0-9]*\)$/\1/p')
    case $expect in
        zero)       [ $status -eq 0 ] && [ "$value" = 0 ] ;;
        above_zero) [ $status -eq 0 ] && [ -n "$value" ] && [ "$value" -gt 0 ] ;;
        error)      [ $status -ne 0 ] ;;
    esac
    if [ $? -eq 0 ]; then
        verdict=PASS
        passed=$((passed + 1))
    else
        verdict=MISS
        missed=$((missed + 1))
    fi
    printf '%-4s %-32s %-6s status %d, %s\n' "$verdict" "$name" "$bench" "$status" "${output:-no figure}"
}

# Correct design
dir=$(copy correct)
run correct bench zero "$dir"
run correct reset zero "$dir"

# Planted fault
dir=$(copy wrong_sense)
(cd "$dir" && patch -s -p1 < tests/faults/sar_keeps_bit_on_wrong_sense.patch)
run wrong_sense bench above_zero "$dir"

# DONE left out of reset
dir=$(copy done_without_reset)
(cd "$dir" && patch -s -p1 < tests/cases/sar/done_without_reset.patch)
run done_without_reset reset above_zero "$dir"

# Missing design
dir=$(copy missing_rtl)
rm "$dir/rtl/alc_sar.sv"
run missing_rtl bench error "$dir"
run missing_rtl reset error "$dir"

# Garbled design, cut off half-way
dir=$(copy garbled_rtl)
head -c 2000 rtl/alc_sar.sv > "$dir/rtl/alc_sar.sv"
run garbled_rtl bench error "$dir"

# Testbench that never prints its figure
dir=$(copy no_figure)
sed -i '/"failures = %0d"/d' "$dir/tests/sar/alc_sar_tb.sv"
run no_figure bench error "$dir"

echo "sar cases: $passed passed, $missed missed"
[ $missed -eq 0 ]
