* fw_tri: a three-state test cell of plain capacitors, 2 fF on A, 3 fF on TE_B and 5 fF on Z
.subckt fw_tri A TE_B VGND VNB VPB VPWR Z
ca A VGND 2f
cte TE_B VGND 3f
cz Z VGND 5f
.ends fw_tri
* met1: 960 um, 857.143 ohm and 81.3702 fF in 10 segments
.subckt fw_tri_serp0960_line in out
.model fw_tri_serp0960_line_wire r tc1=0.003179 tc2=3.094e-07 tnom=30
R1 in n1 fw_tri_serp0960_line_wire r=85.71428571
C1a in 0 4.0685088f
C1b n1 0 4.0685088f
R2 n1 n2 fw_tri_serp0960_line_wire r=85.71428571
C2a n1 0 4.0685088f
C2b n2 0 4.0685088f
R3 n2 n3 fw_tri_serp0960_line_wire r=85.71428571
C3a n2 0 4.0685088f
C3b n3 0 4.0685088f
R4 n3 n4 fw_tri_serp0960_line_wire r=85.71428571
C4a n3 0 4.0685088f
C4b n4 0 4.0685088f
R5 n4 n5 fw_tri_serp0960_line_wire r=85.71428571
C5a n4 0 4.0685088f
C5b n5 0 4.0685088f
R6 n5 n6 fw_tri_serp0960_line_wire r=85.71428571
C6a n5 0 4.0685088f
C6b n6 0 4.0685088f
R7 n6 n7 fw_tri_serp0960_line_wire r=85.71428571
C7a n6 0 4.0685088f
C7b n7 0 4.0685088f
R8 n7 n8 fw_tri_serp0960_line_wire r=85.71428571
C8a n7 0 4.0685088f
C8b n8 0 4.0685088f
R9 n8 n9 fw_tri_serp0960_line_wire r=85.71428571
C9a n8 0 4.0685088f
C9b n9 0 4.0685088f
R10 n9 out fw_tri_serp0960_line_wire r=85.71428571
C10a n9 0 4.0685088f
C10b out 0 4.0685088f
.ends fw_tri_serp0960_line
* fw_tri_serp0960: fw_tri driving the line, Z at the far end
.subckt fw_tri_serp0960 A TE_B VGND VNB VPB VPWR Z
xdriver A TE_B VGND VNB VPB VPWR near fw_tri
xline near Z fw_tri_serp0960_line
.ends fw_tri_serp0960
