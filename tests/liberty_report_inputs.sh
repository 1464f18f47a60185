#!/bin/sh
# scripts/liberty-report in a scratch repository where every input is an empty placeholder but
# one, which must stop the script with that input's name before anything is written. With
# "none" every input is there, and the first empty report.json must stop it.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
missing=$1
corner=tt_025C_1v80
scratch=$root/build/tests/liberty_report_inputs/$(echo "$missing" | tr / _)
rm -rf "$scratch"
mkdir -p "$scratch/scripts"
cp "$root/scripts/liberty-report" "$scratch/scripts/"
cd "$scratch" || exit 1
git init -q . || exit 1
git add scripts
git -c user.name=farwire-tests -c user.email=farwire-tests@localhost commit -qm scripts || exit 1

for input in build/sky130A/release/char_$corner.toml build/sky130A/release/lib/$corner/farwire_sky130A_release_$corner.lib \
    build/sky130A/bus/char_$corner.toml build/sky130A/bus/lib/$corner/farwire_sky130A_bus_$corner.lib \
    build/signoff/sky130/report.json build/signoff/sky130/models/reference.$corner.csv \
    build/signoff/sky130_bus/report.json build/signoff/sky130_bus/models/reference.$corner.csv \
    build/signoff/sky130_study/report.json build/signoff/sky130_study/spec/study/$corner/study/placeholder; do
  case $input in
    "$missing"|"$missing"/*) continue ;;
  esac
  mkdir -p "$(dirname "$input")"
  : > "$input"
done

case $missing in
  none) expected="liberty-report: build/signoff/sky130/report.json: no verdict" ;;
  *.lib) expected="liberty-report: missing $(dirname "$missing")/*.lib" ;;
  *) expected="liberty-report: missing $missing" ;;
esac

sh scripts/liberty-report > stdout 2> stderr
status=$?
cat stderr
if [ $status -eq 0 ]; then
  echo "liberty_report_inputs: the script passed without $missing" >&2
  exit 1
fi
if ! grep -qF "$expected" stderr; then
  echo "liberty_report_inputs: expected '$expected'" >&2
  exit 1
fi
if [ -e doc ]; then
  echo "liberty_report_inputs: the script wrote doc/ without $missing" >&2
  exit 1
fi
echo "liberty_report_inputs: stopped as expected"
