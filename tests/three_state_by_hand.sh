#!/bin/sh
# One enable and one disable arc of sky130_fd_sc_hd__ebufn_2 read by hand. The decks that
# farwire char ran at the fastest slew (the enable's for Z rising at the smallest load, the
# disable's for 0 to Z) run again with their waveforms written out, the crossings are
# interpolated from the samples, and their difference must be the delay that the deck printed
# and that the Liberty's first cell_rise entry of that group holds.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
farwire=${FARWIRE:-$root/build/cmake/farwire}
out=$root/build/tests/three_state_by_hand
corner=tt_025C_1v80
cell=sky130_fd_sc_hd__ebufn_2
rm -rf "$out"
mkdir -p "$out"
cd "$root" || exit 1

fail() {
    echo "three_state_by_hand: $*" >&2
    exit 1
}
command -v ngspice > /dev/null || fail "ngspice is not on PATH"

"$farwire" char --kit sky130A --corner $corner --cells $cell --name hand --grid 2 --no-refine \
    --out "$out/library" > "$out/char.out" 2>&1 || fail "farwire char failed: $(tail -n 3 "$out/char.out")"

sed -n 's/^spiceinit = \[\(.*\)\]$/\1/p' kits/sky130A.toml | tr ',' '\n' | sed 's/^ *"//; s/" *$//' > "$out/.spiceinit"
[ -s "$out/.spiceinit" ] || fail "kits/sky130A.toml has no spiceinit line"
library=$(ls "$out"/library/lib/$corner/*.lib)

# The deck whose first line starts with $2 and which holds the point line $3, run again with
# the waveforms $4 of its first point written to $1.txt; prints the delay the deck printed.
rerun() {
    found=
    for candidate in "$out"/library/runs/$corner/*/deck.sp; do
        head -n 1 "$candidate" | grep -q "^$2" || continue
        grep -q "^$3" "$candidate" && found=$candidate
    done
    [ -n "$found" ] || fail "no deck '$2' with '$3' under $out/library/runs"
    sed '0,/^tran /{/^tran /a\
wrdata '"$out/$1"'.txt '"$4"'
}' "$found" > "$out/$1.sp"
    grep -q '^wrdata ' "$out/$1.sp" || fail "could not add wrdata to $found"
    (cd "$out" && ngspice -b "$1.sp" > "$1.out" 2>&1) || fail "ngspice failed on $out/$1.sp"
    [ -s "$out/$1.txt" ] || fail "ngspice wrote no waveform for $1"
    value=$(sed -n 's/^farwire: d0 = \(.*\)$/\1/p' "$out/$1.out")
    [ -n "$value" ] || fail "the deck $1 printed no d0"
    echo "$value"
}

# The first cell_rise entry of the first group of timing_type $1, in ns
first_rise() {
    awk -v type="$1" '
        $0 ~ "timing_type : " type ";" { inside = 1 }
        inside && /cell_rise/ { rise = 1 }
        rise && /values \(/ { v = $0; sub(/.*values \("/, "", v); sub(/,.*/, "", v); print v; exit }' "$library"
}

# Fails unless the hand reading, the printed delay and the Liberty's entry agree
agree() {
    awk -v what="$1" -v hand="$2" -v printed="$3" -v table="$4" 'BEGIN {
        printf "%s: %.2f ps by hand, %.2f ps printed, %.2f ps in the Liberty\n", what, hand * 1e12, printed * 1e12, table * 1e3
        if (hand - printed > 0.2e-12 || printed - hand > 0.2e-12) exit 1
        tolerance = 0.001 * (printed < 0 ? -printed : printed)
        if (table * 1e-9 - printed > tolerance || printed - table * 1e-9 > tolerance) exit 2
    }'
    case $? in
        0) ;;
        1) fail "$1: the waveform read by hand differs from the printed delay by more than 0.2 ps" ;;
        *) fail "$1: the Liberty's entry differs from the printed delay by more than 0.1%" ;;
    esac
}

# enable, Z rising from 0 V (A=1) at 10 ps and 1 fF outside: TE_B falling, then Z rising, at
# half the supply
printed=$(rerun enable "\* farwire enable $cell: TE_B to Z, negative_unate, A=1" \
    '\* 0: input falling over 1e-11 s, Z from 0 V, 1e-15 F outside' 'v(TE_B) v(Z)') || exit 1
hand=$(awk '
    NF >= 4 {
        t = $1; te = $2; z = $4
        if (n > 0) {
            if (!t_in && last_te > 0.9 && te <= 0.9) t_in = last_t + (0.9 - last_te) * (t - last_t) / (te - last_te)
            if (t_in && !t_out && last_z < 0.9 && z >= 0.9) t_out = last_t + (0.9 - last_z) * (t - last_t) / (z - last_z)
        }
        last_t = t; last_te = te; last_z = z; n++
    }
    END { if (!t_in || !t_out) exit 1; printf "%.6e\n", t_out - t_in }' "$out/enable.txt") ||
    fail "no crossing of 0.9 V in the enable waveform"
table=$(first_rise three_state_enable)
[ -n "$table" ] || fail "$library has no cell_rise of a three_state_enable group"
agree "enable TE_B to Z rising at 10 ps and 1 fF outside" "$hand" "$printed" "$table"

# disable, 0 to Z (A=0) at 10 ps: TE_B rising through half the supply, then the current into Z
# (held at mid-swing) down to a tenth of its value when the ramp starts at 0.1 ns
printed=$(rerun disable "\* farwire disable $cell: TE_B to Z, positive_unate, A=0" \
    '\* 0: input rising over 1e-11 s, Z held at 0.9 V' 'v(TE_B) i(vmid)') || exit 1
hand=$(awk '
    NF >= 4 {
        t = $1; te = $2; i = $4
        if (n > 0) {
            if (!i_on && last_t <= 1e-10 && t >= 1e-10) i_on = last_i + (1e-10 - last_t) * (i - last_i) / (t - last_t)
            if (!t_in && last_te < 0.9 && te >= 0.9) t_in = last_t + (0.9 - last_te) * (t - last_t) / (te - last_te)
            if (i_on && t > 1e-10 && !t_off && (last_i - 0.1 * i_on) * (i - 0.1 * i_on) <= 0 && last_i != i)
                t_off = last_t + (0.1 * i_on - last_i) * (t - last_t) / (i - last_i)
        }
        last_t = t; last_te = te; last_i = i; n++
    }
    END { if (!i_on || !t_in || !t_off) exit 1; printf "%.6e\n", t_off - t_in }' "$out/disable.txt") ||
    fail "no turn-off in the disable waveform"
table=$(first_rise three_state_disable)
[ -n "$table" ] || fail "$library has no cell_rise of a three_state_disable group"
agree "disable TE_B to Z, 0 to Z at 10 ps" "$hand" "$printed" "$table"
echo "the three-state delays by hand agree"
