#!/bin/sh
# scripts/bench-two-lane-bus on library folders of tests/cases/two_lane_bus, one case per run
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/two_lane_bus
fixtures=$root/tests/fixtures/logic
corner=tt_025C_1v80
lane=fw_ebufn_2_serp2880
receiver=sky130_fd_sc_hd__inv_2
name=$1
out=$root/build/tests/two_lane_bus/$name
rm -rf "$out"
mkdir -p "$out"
cd "$root" || exit 1
unset SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_CORNER

fail() {
    echo "two_lane_bus: $name: $*" >&2
    exit 1
}

# folder LIBERTY CELL=NETLIST ...
folder() {
    dir=$1
    liberty=$2
    shift 2
    mkdir -p "$dir/lib/$corner" "$dir/netlists/$corner"
    cp "$liberty" "$dir/lib/$corner/"
    for cell in "$@"; do
        cp "${cell#*=}" "$dir/netlists/$corner/${cell%%=*}.sp"
    done
}
folder "$out/bus" "$cases/bus.lib" "$lane=$fixtures/$lane.sp"
folder "$out/plain" "$cases/plain.lib" "$receiver=$fixtures/$receiver.sp"

bench() {
    sh scripts/bench-two-lane-bus "$out/bus" "$out/plain" > "$out/stdout" 2> "$out/stderr"
}

# OpenSTA's lines from the case libraries, as sta/two_lane_bus.tcl prints them
good_sta="sta_rise_s = 3.5898496e-09
sta_fall_s = 1.7949248e-09
sta_net_load_F = 4.9898497e-13
sta_max_cap_violations = 2"

what=bench-two-lane-bus
. "$root/tests/expect_failure.sh"

case $name in
figures)
    # OpenSTA on the case tables, whose figures test_two_lane_bus.cpp works out, and ngspice on the fixture netlists
    bench || fail "exited non-zero: $(cat "$out/stderr")"
    cat "$out/stdout"
    ;;
missing)
    rm -rf "$out/bus"
    bench
    expect_failure $? "bench-two-lane-bus: $out/bus/netlists/$corner/$lane.sp: no such file"
    ;;
no_receiver)
    rm "$out/plain/netlists/$corner/$receiver.sp"
    bench
    expect_failure $? "bench-two-lane-bus: $out/plain/netlists/$corner/$receiver.sp: no such file"
    ;;
two_libraries)
    cp "$cases/plain.lib" "$out/plain/lib/$corner/second.lib"
    bench
    expect_failure $? "bench-two-lane-bus: $out/plain/lib/$corner: 2 Liberty files where one was expected"
    ;;
sta_warning)
    printf 'Warning: top.v line 9, module fw_ebufn_2_serp2880 not found.\n%s\n' "$good_sta" > "$out/sta_lines"
    FAKE_STA_OUTPUT=$out/sta_lines STA=$cases/fake_sta bench
    expect_failure $? "farwire two-lane-bus: .*/sta.txt:1: unexpected line 'Warning: top.v line 9"
    ;;
sta_garbled)
    printf '%s\n' "$good_sta" | sed 's/^sta_fall_s = .*/sta_fall_s = 1.79ns/' > "$out/sta_lines"
    FAKE_STA_OUTPUT=$out/sta_lines STA=$cases/fake_sta bench
    expect_failure $? "farwire two-lane-bus: .*/sta.txt:2: sta_fall_s = '1.79ns' is not a number"
    ;;
sta_no_figure)
    printf '%s\n' "$good_sta" | grep -v sta_max_cap_violations > "$out/sta_lines"
    FAKE_STA_OUTPUT=$out/sta_lines STA=$cases/fake_sta bench
    expect_failure $? "farwire two-lane-bus: .*/sta.txt: no sta_max_cap_violations"
    ;;
sta_failed)
    printf 'Error: two_lane_bus.tcl, 40 no net bus\n' > "$out/sta_lines"
    FAKE_STA_OUTPUT=$out/sta_lines FAKE_STA_STATUS=1 STA=$cases/fake_sta bench
    expect_failure $? "bench-two-lane-bus: sta failed (exit 1)"
    ;;
ngspice_failed)
    # the lane's driver instanced under a subckt name that no netlist defines
    sed 's/ sky130_fd_sc_hd__ebufn_2$/ sky130_fd_sc_hd__ebufn_3/' "$fixtures/$lane.sp" > "$out/bus/netlists/$corner/$lane.sp"
    grep -q 'sky130_fd_sc_hd__ebufn_3$' "$out/bus/netlists/$corner/$lane.sp" || fail "the netlist was not changed"
    bench
    expect_failure $? "bench-two-lane-bus: farwire two-lane-bus failed"
    ;;
*)
    fail "no such case"
    ;;
esac
