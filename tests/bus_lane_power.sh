#!/bin/sh
# scripts/bench-bus-lane-power on library folders made from tests/cases/bus_lane_power, one case per run
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/bus_lane_power
corner=tt_025C_1v80
cell=fw_ebufn_2_serp2880
name=$1
out=$root/build/tests/bus_lane_power/$name
rm -rf "$out"
mkdir -p "$out/lane/lib/$corner" "$out/lane/netlists/$corner" "$out/lane/verilog"
cd "$root" || exit 1
unset SIGNOFF_DIR

fail() {
    echo "bus_lane_power: $name: $*" >&2
    exit 1
}

cp "$cases/bus_lane.lib" "$out/lane/lib/$corner/"
cp "$root/tests/fixtures/logic/$cell.sp" "$out/lane/netlists/$corner/"
cp "$cases/$cell.v" "$out/lane/verilog/"

bench() {
    sh scripts/bench-bus-lane-power "$out/lane" > "$out/stdout" 2> "$out/stderr"
}

what=bench-bus-lane-power
. "$root/tests/expect_failure.sh"

case $name in
figures)
    # OpenSTA on the case tables, whose totals test_lane_power.cpp works out, and ngspice on the fixture netlist
    bench || fail "exited non-zero: $(cat "$out/stderr")"
    cat "$out/stdout"
    ;;
missing)
    rm -rf "$out/lane"
    bench
    expect_failure $? "bench-bus-lane-power: $out/lane/netlists/$corner/$cell.sp: no such file"
    ;;
no_model)
    rm "$out/lane/verilog/$cell.v"
    bench
    expect_failure $? "bench-bus-lane-power: $out/lane/verilog/$cell.v: no such file"
    ;;
garbled_model)
    sed 's/TE_B/EN/g' "$cases/$cell.v" > "$out/lane/verilog/$cell.v"
    bench
    expect_failure $? "bench-bus-lane-power: $out/lane/verilog/$cell.v: inputs 'A EN' declared, where TE_B and one data input were expected"
    ;;
no_hidden)
    rm "$out/lane/lib/$corner/bus_lane.lib"
    cp "$cases/no_hidden.lib" "$out/lane/lib/$corner/"
    bench
    expect_failure $? "no_hidden.lib: no hidden power of A for $cell while disabled"
    ;;
sta_garbled)
    printf 'sta_power_W = 1.5uW\nsta_internal_W = 1.5e-06\nsta_switching_W = 0\nsta_leakage_W = 1.6e-08\n' > "$out/sta_lines"
    FAKE_STA_OUTPUT=$out/sta_lines STA=$root/tests/cases/two_lane_bus/fake_sta bench
    expect_failure $? "bench-bus-lane-power: sta/bus_lane_power.tcl printed sta_power_W = '1.5uW', which is no number"
    ;;
ngspice_failed)
    # the lane's driver instanced under a subckt name that no netlist defines
    sed 's/ sky130_fd_sc_hd__ebufn_2$/ sky130_fd_sc_hd__ebufn_3/' "$root/tests/fixtures/logic/$cell.sp" \
        > "$out/lane/netlists/$corner/$cell.sp"
    grep -q 'sky130_fd_sc_hd__ebufn_3$' "$out/lane/netlists/$corner/$cell.sp" || fail "the netlist was not changed"
    bench
    expect_failure $? "bench-bus-lane-power: farwire lane-power failed on $cell (enabled)"
    ;;
*)
    fail "no such case"
    ;;
esac
