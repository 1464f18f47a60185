#!/bin/sh
# Makes a library folder for logic-check: logic_library.sh DIR LIBERTY CELL=NETLIST,MODEL ...
# An empty NETLIST or MODEL leaves that file out.
set -e
folder=$1
liberty=$2
corner=tt_025C_1v80
shift 2

rm -rf "$folder"
mkdir -p "$folder/lib/$corner" "$folder/netlists/$corner" "$folder/verilog"
cp "$liberty" "$folder/lib/$corner/"
for cell in "$@"; do
    name=${cell%%=*}
    files=${cell#*=}
    netlist=${files%%,*}
    model=${files#*,}
    if [ -n "$netlist" ]; then cp "$netlist" "$folder/netlists/$corner/$name.sp"; fi
    if [ -n "$model" ]; then cp "$model" "$folder/verilog/$name.v"; fi
done
