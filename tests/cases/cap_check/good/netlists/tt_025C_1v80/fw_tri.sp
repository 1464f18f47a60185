* fw_tri: a three-state test cell of plain capacitors, 2 fF on A, 3 fF on TE_B and 5 fF on Z
.subckt fw_tri A TE_B VGND VNB VPB VPWR Z
ca A VGND 2f
cte TE_B VGND 3f
cz Z VGND 5f
.ends fw_tri
