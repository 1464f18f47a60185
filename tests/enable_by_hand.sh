#!/bin/sh
# One enable arc of sky130_fd_sc_hd__ebufn_2 read by hand: the deck that farwire char ran for
# Z rising at the fastest slew and the smallest load is run again with its waveform written out,
# the two threshold crossings are interpolated from the samples, and their difference must be
# the delay that the deck printed and that the Liberty's first cell_rise entry holds.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
farwire=${FARWIRE:-$root/build/cmake/farwire}
out=$root/build/tests/enable_by_hand
corner=tt_025C_1v80
cell=sky130_fd_sc_hd__ebufn_2
rm -rf "$out"
mkdir -p "$out"
cd "$root" || exit 1

fail() {
    echo "enable_by_hand: $*" >&2
    exit 1
}
command -v ngspice > /dev/null || fail "ngspice is not on PATH"

"$farwire" char --kit sky130A --corner $corner --cells $cell --name hand --grid 2 --no-refine \
    --out "$out/library" > "$out/char.out" 2>&1 || fail "farwire char failed: $(tail -n 3 "$out/char.out")"

# the enable deck of the state that lets Z rise (A=1), at the fastest slew
deck=
for candidate in "$out"/library/runs/$corner/round0_*/deck.sp; do
    head -n 1 "$candidate" | grep -q "^\* farwire enable $cell: TE_B to Z, negative_unate, A=1" || continue
    grep -q '^\* 0: input falling over 1e-11 s, Z from 0 V, 1e-15 F outside' "$candidate" && deck=$candidate
done
[ -n "$deck" ] || fail "no enable deck of A=1 at 10 ps and 1 fF under $out/library/runs"

# the same deck, with the first point's waveform written out
sed '0,/^tran /{/^tran /a\
wrdata '"$out"'/wave.txt v(TE_B) v(Z)
}' "$deck" > "$out/deck.sp"
grep -q '^wrdata ' "$out/deck.sp" || fail "could not add wrdata to $deck"
sed -n 's/^spiceinit = \[\(.*\)\]$/\1/p' kits/sky130A.toml | tr ',' '\n' | sed 's/^ *"//; s/" *$//' > "$out/.spiceinit"
[ -s "$out/.spiceinit" ] || fail "kits/sky130A.toml has no spiceinit line"
(cd "$out" && ngspice -b deck.sp > ngspice.out 2>&1) || fail "ngspice failed on $out/deck.sp"
[ -s "$out/wave.txt" ] || fail "ngspice wrote no waveform"

printed=$(sed -n 's/^farwire: d0 = \(.*\)$/\1/p' "$out/ngspice.out")
[ -n "$printed" ] || fail "the deck printed no d0"

# the crossings at half the supply: TE_B falling, then Z rising
hand=$(awk '
    NF >= 4 {
        t = $1; te = $2; z = $4
        if (n > 0) {
            if (!t_in && last_te > 0.9 && te <= 0.9) t_in = last_t + (0.9 - last_te) * (t - last_t) / (te - last_te)
            if (t_in && !t_out && last_z < 0.9 && z >= 0.9) t_out = last_t + (0.9 - last_z) * (t - last_t) / (z - last_z)
        }
        last_t = t; last_te = te; last_z = z; n++
    }
    END { if (!t_in || !t_out) exit 1; printf "%.6e\n", t_out - t_in }' "$out/wave.txt") || fail "no crossing of 0.9 V in the waveform"

# the Liberty's first cell_rise entry of the enable group, in ns
library=$(ls "$out"/library/lib/$corner/*.lib)
table=$(awk '
    /timing_type : three_state_enable;/ { inside = 1 }
    inside && /cell_rise/ { rise = 1 }
    rise && /values \(/ { v = $0; sub(/.*values \("/, "", v); sub(/,.*/, "", v); print v; exit }' "$library")
[ -n "$table" ] || fail "$library has no cell_rise of a three_state_enable group"

awk -v hand="$hand" -v printed="$printed" -v table="$table" 'BEGIN {
    printf "enable TE_B to Z rising at 10 ps and 1 fF outside: %.2f ps by hand, %.2f ps printed, %.2f ps in the Liberty\n",
        hand * 1e12, printed * 1e12, table * 1e3
    if (hand - printed > 0.2e-12 || printed - hand > 0.2e-12) exit 1
    if (table * 1e-9 - printed > 0.001 * printed || printed - table * 1e-9 > 0.001 * printed) exit 2
}'
case $? in
    0) echo "the enable delay by hand agrees" ;;
    1) fail "the waveform read by hand differs from the printed delay by more than 0.2 ps" ;;
    *) fail "the Liberty's entry differs from the printed delay by more than 0.1%" ;;
esac
