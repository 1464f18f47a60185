#!/bin/sh
# farwire disable-check on the bus library of `make run`, or a copy with one Liberty change
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
farwire=${FARWIRE:-$root/build/cmake/farwire}
corner=tt_025C_1v80
written=${DISABLE_LIBRARY:-$root/build/sky130A/ci_bus}
deck=$root/tests/cases/disable/disable.sp
points=sky130_fd_sc_hd__ebufn_2:first,fw_ebufn_2_serp2880:top
name=$1
out=$root/build/tests/disable_check/$name
rm -rf "$out"
mkdir -p "$out"
cd "$root" || exit 1

fail() {
    echo "disable_check: $name: $*" >&2
    exit 1
}

command -v ngspice > /dev/null || fail "ngspice is not on PATH"
[ -d "$written/lib/$corner" ] ||
    fail "no library at $written/lib/$corner: run \`make run\` (farwire all runs/ci.toml) first"
liberty=$(ls "$written/lib/$corner"/*.lib 2> /dev/null | head -n 1)
[ -n "$liberty" ] || fail "no Liberty file in $written/lib/$corner: run \`make run\` first"
[ -d "$written/netlists/$corner" ] || fail "no netlists at $written/netlists/$corner: run \`make run\` first"
lib_name=$(basename "$liberty")

check() {
    "$farwire" disable-check --kit sky130A --corner $corner --library "$1" --deck "${2:-$deck}" --points "$points" \
        --out "$out/check" --jobs 4 > "$out/stdout" 2> "$out/stderr"
}

figure() {
    sed -n "s/^$1 = //p" "$out/stdout"
}

# A library folder in $out/library: the written netlists and the Liberty from stdin
library_of() {
    mkdir -p "$out/library/lib/$corner" "$out/library/netlists"
    cat > "$out/library/lib/$corner/$lib_name"
    cp -r "$written/netlists/$corner" "$out/library/netlists/"
    echo "$out/library"
}

# The written Liberty with the disable group of cell $2 changed by $1: swap (cell_rise's values
# for cell_fall's), double (every value of both tables), garble (the first value of cell_rise
# made '0.5.1') or drop (cell_fall removed). Fails unless the change was made.
edit_disable() {
    awk -v mode="$1" -v cell="$2" '
        function emit(k) { if (!(k in dropped)) print line[k] }
        { line[NR] = $0 }
        /^ *cell \(/ { inside = ($0 ~ "cell \\(" cell "\\)") }
        inside && /^ *timing \(\)/ { timing = 1; disable = 0 }
        inside && timing && /timing_type : three_state_disable;/ { disable = 1 }
        inside && disable && /^ *cell_(rise|fall) \(/ { table = ($0 ~ /cell_rise/) ? "rise" : "fall"; group_start[table] = NR }
        inside && disable && table != "" && /values \(/ { in_values = 1; start[table] = NR }
        in_values { stop[table] = NR; if ($0 ~ /\);/) in_values = 0 }
        inside && disable && table != "" && /^ *}/ && !in_values { group_stop[table] = NR; table = "" }
        END {
            if (!start["rise"] || !start["fall"]) { print "no disable tables of " cell > "/dev/stderr"; exit 2 }
            if (mode == "swap") {
                if (stop["rise"] - start["rise"] != stop["fall"] - start["fall"]) { print "tables of unequal rows" > "/dev/stderr"; exit 2 }
                for (r = 0; r <= stop["rise"] - start["rise"]; r++) {
                    rise_at = start["rise"] + r; fall_at = start["fall"] + r
                    if (!match(line[rise_at], /".*"/)) { print "no row at line " rise_at > "/dev/stderr"; exit 2 }
                    rise_row = substr(line[rise_at], RSTART, RLENGTH)
                    rise_head = substr(line[rise_at], 1, RSTART - 1)
                    rise_tail = substr(line[rise_at], RSTART + RLENGTH)
                    if (!match(line[fall_at], /".*"/)) { print "no row at line " fall_at > "/dev/stderr"; exit 2 }
                    fall_row = substr(line[fall_at], RSTART, RLENGTH)
                    fall_head = substr(line[fall_at], 1, RSTART - 1)
                    fall_tail = substr(line[fall_at], RSTART + RLENGTH)
                    line[rise_at] = rise_head fall_row rise_tail; line[fall_at] = fall_head rise_row fall_tail
                }
            } else if (mode == "double") {
                for (which in start)
                    for (k = start[which]; k <= stop[which]; k++) {
                        pieces = split(line[k], part, "\"")
                        text = part[1]
                        for (p = 2; p <= pieces; p++) {
                            if (p % 2 == 0) {
                                count = split(part[p], value, ",")
                                doubled = ""
                                for (v = 1; v <= count; v++) doubled = doubled (v > 1 ? ", " : "") sprintf("%.7g", 2 * value[v])
                                text = text "\"" doubled
                            } else text = text "\"" part[p]
                        }
                        line[k] = text
                    }
            } else if (mode == "garble") {
                if (!sub(/values \("[-0-9.e+]+/, "values (\"0.5.1", line[start["rise"]])) { print "no value to garble" > "/dev/stderr"; exit 2 }
                print start["rise"] > "/dev/stderr"
            } else if (mode == "drop") {
                if (!group_stop["fall"]) { print "no end of cell_fall" > "/dev/stderr"; exit 2 }
                for (k = group_start["fall"]; k <= group_stop["fall"]; k++) dropped[k] = 1
            } else { print "no such change " mode > "/dev/stderr"; exit 2 }
            for (k = 1; k <= NR; k++) emit(k)
        }' "$liberty"
}

# The written Liberty with every other interior row of the disable tables of cell $1 replaced by
# the linear value of its two neighbours at its slew, as a table on half the slews would read
# there. The index and the template stay.
thin_disable() {
    python3 - "$1" "$liberty" <<'END'
import re, sys
cell, path = sys.argv[1], sys.argv[2]
text = open(path).read()
start = text.find("cell (" + cell + ")")
if start < 0:
    sys.exit("no cell " + cell)
at = text.find("timing_type : three_state_disable;", start)
if at < 0:
    sys.exit("no disable group of " + cell)
for name in ("cell_rise", "cell_fall"):
    group = text.find(name + " (", at)
    index = re.compile(r'index_1 \("([^"]*)"\);').search(text, group)
    values = re.compile(r'values \((.*?)\);', re.S).search(text, group)
    if not index or not values:
        sys.exit("no index or values in " + name + " of " + cell)
    slews = [float(item) for item in index.group(1).split(",")]
    rows = [[float(item) for item in row.split(",")] for row in re.findall(r'"([^"]*)"', values.group(1))]
    if len(rows) != len(slews) or len(slews) < 4:
        sys.exit(name + " of " + cell + ": " + str(len(rows)) + " rows for " + str(len(slews)) + " slews")
    for k in range(1, len(slews) - 1, 2):
        share = (slews[k] - slews[k - 1]) / (slews[k + 1] - slews[k - 1])
        rows[k] = [a + share * (b - a) for a, b in zip(rows[k - 1], rows[k + 1])]
    text = text[:values.start()] + "values (" + ", ".join(
        '"' + ", ".join("%.7g" % value for value in row) + '"' for row in rows) + ");" + text[values.end():]
sys.stdout.write(text)
END
}

what=disable-check
. "$root/tests/expect_failure.sh"

# The worst point past its bound, on the cell changed
expect_caught() {
    cell=$1
    status=$2
    [ "$status" -eq 0 ] || fail "exited $status: $(cat "$out/stderr")"
    worst=$(figure disable_error_of_bound)
    [ -n "$worst" ] || fail "no disable_error_of_bound: $(cat "$out/stdout")"
    awk -v worst="$worst" 'BEGIN { exit !(worst > 1) }' || fail "disable_error_of_bound $worst is within 1: $(cat "$out/stderr")"
    grep -q "disable_error_of_bound: .* (outside 1), $cell " "$out/stderr" ||
        fail "the worst point is not on $cell: $(cat "$out/stderr")"
    echo "the change to $cell is caught: disable_error_of_bound = $worst"
}

case $name in
written)
    check "$written"
    status=$?
    cat "$out/stderr"
    [ $status -eq 0 ] || fail "exited $status"
    worst=$(figure disable_error_of_bound)
    awk -v worst="$worst" 'BEGIN { exit !(worst != "" && worst >= 0 && worst <= 1) }' ||
        fail "disable_error_of_bound '$worst' is not within 1"
    for cell in sky130_fd_sc_hd__ebufn_2 fw_ebufn_2_serp2880; do
        for edge in 0_to_z 1_to_z; do
            for kind in measured written; do
                [ -n "$(figure ${cell}_${edge}_${kind}_ps)" ] || fail "no ${cell}_${edge}_${kind}_ps"
            done
        done
    done
    [ -f "$out/check/disable_check.toml" ] || fail "no summary"
    echo "the written library holds every disable point: disable_error_of_bound = $worst"
    ;;
swapped_ebufn | doubled_ebufn | swapped_lane | doubled_lane)
    case $name in
    *_ebufn) cell=sky130_fd_sc_hd__ebufn_2 ;;
    *) cell=fw_ebufn_2_serp2880 ;;
    esac
    case $name in
    swapped_*) mode=swap ;;
    *) mode=double ;;
    esac
    edit_disable $mode $cell > "$out/edited.lib" || fail "could not $mode the disable tables of $cell"
    cmp -s "$out/edited.lib" "$liberty" && fail "the $mode left the Liberty as it was"
    library=$(library_of < "$out/edited.lib")
    check "$library"
    expect_caught $cell $?
    ;;
garbled)
    line=$(edit_disable garble sky130_fd_sc_hd__ebufn_2 2>&1 > "$out/edited.lib") || fail "could not garble: $line"
    library=$(library_of < "$out/edited.lib")
    check "$library"
    expect_failure $? "$lib_name:$line: .*'0.5.1'"
    ;;
no_liberty)
    library=$(library_of < /dev/null)
    rm "$library/lib/$corner/$lib_name"
    check "$library"
    expect_failure $? "lib/$corner"
    ;;
no_entry)
    edit_disable drop fw_ebufn_2_serp2880 > "$out/edited.lib" || fail "could not drop cell_fall"
    library=$(library_of < "$out/edited.lib")
    check "$library"
    expect_failure $? "cell fw_ebufn_2_serp2880 pin Z timing from TE_B has no cell_fall"
    ;;
no_netlist)
    library=$(library_of < "$liberty")
    rm "$library/netlists/$corner/fw_ebufn_2_serp2880.sp"
    check "$library"
    expect_failure $? "netlists/$corner/fw_ebufn_2_serp2880.sp: no such netlist"
    ;;
between_written)
    points=sky130_fd_sc_hd__ebufn_2:between,fw_ebufn_2_serp2880:between
    check "$written"
    status=$?
    [ $status -eq 0 ] || fail "exited $status: $(cat "$out/stderr")"
    worst=$(figure disable_error_of_bound)
    count=$(figure disable_points)
    awk -v worst="$worst" 'BEGIN { exit !(worst != "" && worst >= 0 && worst <= 1) }' ||
        fail "disable_error_of_bound '$worst' is not within 1: $(cat "$out/stderr")"
    grep -q "(between)" "$out/stderr" || fail "no point between slews: $(cat "$out/stderr")"
    echo "the written library holds between its slews: $count points, disable_error_of_bound = $worst"
    ;;
between_thinned_lane)
    points=fw_ebufn_2_serp2880:between
    thin_disable fw_ebufn_2_serp2880 > "$out/edited.lib" || fail "could not thin the disable tables"
    cmp -s "$out/edited.lib" "$liberty" && fail "the thinning left the Liberty as it was"
    library=$(library_of < "$out/edited.lib")
    check "$library"
    expect_caught fw_ebufn_2_serp2880 $?
    ;;
no_deck)
    check "$written" "$out/missing.sp"
    expect_failure $? "missing.sp: no such deck"
    ;;
no_written_library)
    # reached only where DISABLE_LIBRARY names a library, which this case is run without
    fail "a library was found at $written"
    ;;
no_measurement)
    # a deck whose run stops before the edge starts, so there is no current before it to read
    check "$written" "$root/tests/cases/disable/short_run.sp"
    expect_failure $? "the waves do not reach the start of the edge"
    ;;
*)
    fail "no such case"
    ;;
esac
