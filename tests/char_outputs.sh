#!/bin/sh
# Reruns of farwire char into one output folder: left-out cells, a run that writes no cell and
# failed runs. The decks are those of runs/ci.toml, so after `make run` they come from the cache.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
farwire=${FARWIRE:-$root/build/cmake/farwire}
out=$root/build/tests/char_outputs
corner=tt_025C_1v80
inv=sky130_fd_sc_hd__inv_2
lane=fw_invw10_serp2880
rm -rf "$out"
mkdir -p "$out"
cd "$root" || exit 1

fail() {
    echo "char_outputs: $*" >&2
    exit 1
}

char() {
    "$farwire" char --kit sky130A --corner $corner --name outputs --out "$out/lib_folder" "$@" > "$out/char.out" 2>&1
}

status_of() {
    sed -n 's/^status = "\(.*\)"$/\1/p' "$out/lib_folder/char_$corner.toml"
}

# both cells written
char --cells $inv,$lane || fail "first run failed: $(cat "$out/char.out")"
for file in netlists/$corner/$inv.sp netlists/$corner/$lane.sp verilog/$inv.v verilog/$lane.v; do
    [ -f "$out/lib_folder/$file" ] || fail "first run wrote no $file"
done
[ "$(status_of)" = finished ] || fail "first run's summary is not finished"

# inv_2 left out: its netlist and model go, the lane stays
char --cells $inv,$lane --max-rounds 1 || fail "a run that leaves one cell out exited non-zero"
grep -q "1 of 2 cells left out" "$out/char.out" || fail "the left-out cell was not listed: $(cat "$out/char.out")"
grep -q "^  $inv: the centre check still misses by" "$out/char.out" || fail "no reason printed for $inv"
for file in netlists/$corner/$inv.sp verilog/$inv.v; do
    [ ! -e "$out/lib_folder/$file" ] || fail "$file of the left-out cell was left beside the new library"
done
grep -q "cell ($inv)" "$out/lib_folder/lib/$corner"/*.lib && fail "the library still holds $inv"
grep -q "cell ($lane)" "$out/lib_folder/lib/$corner"/*.lib || fail "the library lost $lane"
grep -A7 "name = \"$inv\"" "$out/lib_folder/char_$corner.toml" | grep -q 'left_out = "the centre check' ||
    fail "the summary does not record why $inv was left out"

# no cell settles: the run fails and the earlier result moves whole into earlier/
char --cells $inv --max-rounds 1 && fail "a run that writes no cell exited 0"
grep -q "no cell of the library settled, so nothing was written" "$out/char.out" || fail "no message: $(cat "$out/char.out")"
grep -q "$inv left out: the centre check still misses" "$out/char.out" || fail "the message gives no reason"
[ ! -e "$out/lib_folder/lib/$corner" ] || fail "lib/$corner of the earlier run still looks current"
[ ! -e "$out/lib_folder/verilog/$lane.v" ] || fail "the earlier run's Verilog still looks current"
[ "$(status_of)" = failed ] || fail "the summary does not say that the run failed"
grep -q '^error = "no cell of the library settled' "$out/lib_folder/char_$corner.toml" || fail "the summary holds no error"
earlier=$out/lib_folder/earlier/$corner
for file in lib netlists/$lane.sp verilog/$lane.v char_$corner.toml; do
    [ -e "$earlier/$file" ] || fail "the earlier result lost $file"
done

# a failed ngspice run after a failure loses nothing of the earlier result
mkdir -p "$out/fake"
printf '#!/bin/sh\necho "error: a planted simulator failure"\nexit 1\n' > "$out/fake/ngspice"
chmod +x "$out/fake/ngspice"
PATH=$out/fake:$PATH char --cells $lane --cache "$out/empty_cache" && fail "a run whose ngspice fails exited 0"
grep -q "ngspice" "$out/char.out" || fail "the failed ngspice run is not named: $(cat "$out/char.out")"
[ "$(status_of)" = failed ] || fail "the summary does not say that the second failure failed"
grep -q "cell ($lane)" "$earlier/lib"/*.lib || fail "a second failure lost the earlier library"

# a finished run replaces it all
char --cells $lane || fail "the last run failed: $(cat "$out/char.out")"
[ "$(status_of)" = finished ] || fail "the last run's summary is not finished"
[ ! -e "$earlier" ] || fail "earlier/$corner outlived a finished run"
[ -f "$out/lib_folder/verilog/$lane.v" ] || fail "the last run wrote no Verilog"
echo "char_outputs: every rerun left the folder as expected"
