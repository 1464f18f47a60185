#!/bin/sh
# The three-state buffer's written model under Icarus: Z follows A while TE_B is low, floats
# while it is high, and each edge of TE_B moves Z after the delay its specify path gives.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
writer=${WRITE_THREE_STATE:-$root/build/cmake/farwire_three_state_files}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}

fail() {
    echo "three_state_icarus: $*" >&2
    exit 1
}

# A missing tool is a failure, never a pass
for tool in "$iverilog" "$vvp"; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -x "$writer" ] || fail "$writer is not built"

out=$(mktemp -d "${TMPDIR:-/tmp}/farwire-three-state-icarus.XXXXXX") || fail "no scratch folder"
"$writer" "$out" || fail "the model could not be written"
model=$out/fw_ebuf_test.v

"$iverilog" -g2012 -gspecify -o "$out/bench.vvp" "$root/tests/cases/three_state/bench.v" "$model" \
    > "$out/iverilog.log" 2>&1 || fail "iverilog failed: $(cat "$out/iverilog.log")"
[ ! -s "$out/iverilog.log" ] || fail "iverilog printed: $(cat "$out/iverilog.log")"
timeout 60 "$vvp" -n "$out/bench.vvp" > "$out/vvp.log" 2>&1 || fail "vvp failed: $(cat "$out/vvp.log")"
log=$(cat "$out/vvp.log")

grep -qx "steps 8 errors 0" "$out/vvp.log" || fail "Z does not follow A and TE_B: $log"

# Verilog's six delays: 0 to 1, 1 to 0, 0 to z, z to 1, 1 to z, z to 0
delays=$(sed -n 's/^ *(TE_B => Z) = (\(.*\));$/\1/p' "$model" | tr -d ' ')
[ -n "$delays" ] || fail "$model has no path from TE_B: $(cat "$model")"
count=$(echo "$delays" | awk -F, '{ print NF }')
[ "$count" = 6 ] || fail "the path from TE_B has $count delays where 6 belong: $delays"

# Each timed edge against its delay, to half the 1 ps precision
check() {
    edge=$1
    value=$2
    position=$3
    expected=$(echo "$delays" | cut -d, -f"$position")
    measured=$(sed -n "s/^$edge: Z $value after \([0-9.]*\)$/\1/p" "$out/vvp.log")
    [ -n "$measured" ] || fail "no $edge edge with Z at $value: $log"
    awk -v a="$measured" -v b="$expected" 'BEGIN { d = a - b; exit !(d < 0.0005 && d > -0.0005) }' \
        || fail "$edge took $measured ns where the specify path gives $expected ns"
    echo "$edge: $measured ns, specify $expected ns"
}
check "z to 1" 1 4
check "1 to z" z 5
check "z to 0" 0 6
check "0 to z" z 3

rm -rf "$out"
echo "three_state_icarus: the model follows its specify block"
