* two made-up cells in the kit's netlist form
.subckt cell_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=650000u l=150000u
X1 Y A VPWR VPB pfet w=1e+06u l=150000u
.ends

.subckt cell_wrapped A VGND Y
X0 Y A VGND VGND nfet
+ w=1 l=0.15
.ends

.subckt cell_open A Y
R1 A Y 1k
