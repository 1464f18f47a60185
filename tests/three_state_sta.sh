#!/bin/sh
# OpenSTA reads the written three-state library with no warning or error.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
writer=${WRITE_THREE_STATE:-$root/build/cmake/farwire_three_state_files}
sta=${STA:-sta}

fail() {
    echo "three_state_sta: $*" >&2
    exit 1
}

# A missing tool is a failure, never a pass
command -v "$sta" > /dev/null || fail "$sta is not on PATH"
[ -x "$writer" ] || fail "$writer is not built"

out=$(mktemp -d "${TMPDIR:-/tmp}/farwire-three-state-sta.XXXXXX") || fail "no scratch folder"
"$writer" "$out" || fail "the library could not be written"
cat > "$out/read.tcl" << TCL
read_liberty {$out/fw_ebuf_test.lib}
puts "farwire: [llength [get_lib_cells */*]] cells"
report_lib_cell farwire_three_state/fw_ebuf_test
TCL

timeout 120 "$sta" -no_init -no_splash -exit "$out/read.tcl" < /dev/null > "$out/sta.log" 2>&1
status=$?
log=$(cat "$out/sta.log")
[ $status -ne 124 ] || fail "sta timed out after 120 s"
[ $status -eq 0 ] || fail "sta failed (exit $status): $log"
if grep -qi "warning\|error" "$out/sta.log"; then
    fail "sta complained: $log"
fi
grep -qx "farwire: 1 cells" "$out/sta.log" || fail "sta did not report the one cell: $log"

# Z drives while TE_B is low, and TE_B has an enable and a disable arc to it
grep -q "^ *Z tristate enable=!TE_B function=A " "$out/sta.log" || fail "sta does not see Z as three-state: $log"
for arc in "tristate enable" "tristate disable"; do
    grep -qx " *$arc" "$out/sta.log" || fail "sta found no $arc arc: $log"
done

rm -rf "$out"
echo "three_state_sta: OpenSTA read the library with no warning"
