* A current that reverses at mid-supply has no DC solution on its node.
.subckt fw_noop A VGND VPWR Z
B1 VGND Z I = v(Z) < 0.9 ? 1m : -1m
.ends fw_noop
