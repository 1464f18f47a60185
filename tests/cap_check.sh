#!/bin/sh
# farwire cap-check on one library of tests/cases/cap_check: the figures of the good one, and a
# non-zero exit with its reason for every library it cannot check.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
farwire=${FARWIRE:-$root/build/cmake/farwire}
cases=$root/tests/cases/cap_check
corner=tt_025C_1v80
name=$1
out=$root/build/tests/cap_check/$name
rm -rf "$out"
mkdir -p "$out"
cd "$root" || exit 1

fail() {
    echo "cap_check: $name: $*" >&2
    exit 1
}

check() {
    "$farwire" cap-check --kit sky130A --corner $corner --library "$1" --wire tests/cases/wire/met1.toml \
        --out "$out/check" --jobs 2 > "$out/stdout" 2> "$out/stderr"
}

# A library folder around one of the single Liberty files, with the good netlists
folder_of() {
    mkdir -p "$out/library/lib/$corner"
    cp "$cases/$1.lib" "$out/library/lib/$corner/"
    cp -r "$cases/good/netlists" "$out/library/"
    echo "$out/library"
}

# Fails with the message expected, and leaves no summary
expect_failure() {
    status=$1
    message=$2
    [ "$status" -ne 0 ] || fail "exited 0: $(cat "$out/stdout" "$out/stderr")"
    grep -q "$message" "$out/stderr" || fail "no '$message' in: $(cat "$out/stderr")"
    [ ! -e "$out/check/cap_check.toml" ] || fail "a summary was written"
    [ ! -s "$out/stdout" ] || fail "figures were printed: $(cat "$out/stdout")"
    echo "cap-check failed as expected"
}

figure() {
    sed -n "s/^$1 = //p" "$out/stdout"
}

near() {
    awk -v value="$1" -v hand="$2" 'BEGIN { exit !(value != "" && value - hand < 1e-3 && hand - value < 1e-3) }'
}

case $name in
figures)
    # fw_tri Z falls 5.1% past the AC deck's 5 fF and A rises 4.9% inside its 2 fF; the lane's
    # written fall of 88 fF is 1.5871% above 81.370176 fF of line and the driver's 5.255 fF.
    check "$cases/good" || fail "exited non-zero: $(cat "$out/stderr")"
    near "$(figure output_cap_error_pct)" 5.1 || fail "output_cap_error_pct is not 5.1: $(cat "$out/stdout")"
    near "$(figure input_cap_error_pct)" 4.9 || fail "input_cap_error_pct is not 4.9: $(cat "$out/stdout")"
    near "$(figure lane_cap_hand_error_pct)" 1.5871 || fail "lane_cap_hand_error_pct is not 1.5871: $(cat "$out/stdout")"
    grep -q "output_cap_error_pct: 5.1% (outside 5%).*fw_tri Z (A=[01] TE_B=1) fall$" "$out/stderr" ||
        fail "the output's worst pin is not named: $(cat "$out/stderr")"
    grep -q "input_cap_error_pct: 4.9% (within 5%).*fw_tri A (TE_B=0) rise$" "$out/stderr" ||
        fail "the input's worst pin is not named: $(cat "$out/stderr")"
    summary=$out/check/cap_check.toml
    [ -f "$summary" ] || fail "no summary"
    grep -q '^where = "fw_tri_serp0960 fall, ' "$summary" || fail "the summary names no lane"
    [ "$(grep -c '^\[\[pin\]\]' "$summary")" -eq 8 ] || fail "the summary does not hold 8 pin states"
    [ "$(ls "$out/check/runs" | wc -l)" -eq 8 ] || fail "not 8 decks run"
    echo "every figure as by hand"
    ;;
plain)
    check "$cases/plain"
    expect_failure $? "no cell with a three-state output, so the capacitance check cannot run"
    ;;
missing_cap | garbled_cap | no_driver)
    library=$(folder_of $name)
    check "$library"
    case $name in
    missing_cap) expect_failure $? "$name.lib:43: cell fw_tri pin Z has no positive rise_capacitance" ;;
    garbled_cap) expect_failure $? "$name.lib:48: .*'5.0.1' is not a number" ;;
    no_driver) expect_failure $? "$name.lib:34: lane fw_tri_comb0960 has no driver in the library" ;;
    esac
    ;;
missing_netlist)
    cp -r "$cases/good" "$out/library"
    rm "$out/library/netlists/$corner/fw_tri_serp0960.sp"
    check "$out/library"
    expect_failure $? "netlists/$corner/fw_tri_serp0960.sp"
    ;;
no_out)
    "$farwire" cap-check --kit sky130A --corner $corner --library "$cases/good" > "$out/stdout" 2> "$out/stderr"
    expect_failure $? "cap-check needs --corner, --library and --out"
    ;;
*)
    fail "no such case"
    ;;
esac
