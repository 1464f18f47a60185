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

# The figures awk on made-up powers, each NAME=VALUE given overriding one
figures() {
    set -- vdd=1.8 low=0 high=1.8 period=20e-9 sta_enabled=45e-6 spice_enabled=44e-6 sta_disabled=0.52e-6 \
        spice_disabled_low=0.50e-6 spice_disabled_high=0.55e-6 "$@"
    arguments=
    for setting in "$@"; do
        arguments="$arguments -v $setting"
    done
    awk $arguments -f scripts/bus-lane-power-figures.awk > "$out/stdout" 2> "$out/stderr"
}

# The lane's farwire lane-power on the case folder, disabled, with further options
lane_power() {
    "$FARWIRE" lane-power --kit sky130A --corner $corner --library "$out/lane" --cell $cell --period 20e-9 \
        --slew 0.2e-9 --load 20e-15 --out "$out/spice" "$@" > "$out/stdout" 2> "$out/stderr"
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
larger_high)
    figures spice_disabled_low=0.50e-6 spice_disabled_high=0.55e-6 || fail "exited non-zero: $(cat "$out/stderr")"
    grep -qx 'spice_disabled_power_uW = 0.55' "$out/stdout" || fail "not the bus at 1: $(cat "$out/stdout")"
    grep -qx 'bus_lane_power_disabled_error_pct = 5.45455' "$out/stdout" || fail "$(cat "$out/stdout")"
    cat "$out/stdout"
    ;;
larger_low)
    figures spice_disabled_low=0.55e-6 spice_disabled_high=0.50e-6 || fail "exited non-zero: $(cat "$out/stderr")"
    grep -qx 'spice_disabled_power_uW = 0.55' "$out/stdout" || fail "not the bus at 0: $(cat "$out/stdout")"
    grep -qx 'spice_disabled_low_power_uW = 0.55' "$out/stdout" || fail "$(cat "$out/stdout")"
    grep -qx 'spice_disabled_high_power_uW = 0.5' "$out/stdout" || fail "$(cat "$out/stdout")"
    cat "$out/stdout"
    ;;
swing_inside)
    # 2% of 1.8 V is 36 mV
    figures low=0.0359 high=1.7641 || fail "exited non-zero: $(cat "$out/stderr")"
    cat "$out/stdout"
    ;;
swing_low)
    figures low=0.0361 high=1.7641
    expect_failure $? "bench-bus-lane-power: Z swings from 0.0361 V to 1.764 V in the enabled run, short of 2% of each rail"
    ;;
swing_high)
    figures low=0.0359 high=1.7639
    expect_failure $? "bench-bus-lane-power: Z swings from 0.0359 V to 1.764 V in the enabled run, short of 2% of each rail"
    ;;
garbled_power)
    figures spice_disabled_high=0.55uW
    expect_failure $? "bench-bus-lane-power: spice_disabled_high = '0.55uW' is no number"
    ;;
swing_missing)
    figures low= high=1.8
    expect_failure $? "bench-bus-lane-power: low = '' is no number"
    ;;
bus_garbled)
    lane_power --hold TE_B=1 --bus-level high
    expect_failure $? "farwire lane-power: bus 'high': expected 0 or 1"
    ;;
bus_twice)
    lane_power --hold TE_B=1 --bus-level 0 --bus-level 1
    expect_failure $? "farwire lane-power: bus '1': the bus level is given twice"
    ;;
bus_driven)
    lane_power --hold TE_B=0 --bus-level 1
    expect_failure $? "bus_lane.lib: cell $cell: the bus can hold Z only where the holds turn its driver off"
    ;;
*)
    fail "no such case"
    ;;
esac
