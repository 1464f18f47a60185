* fw_invw10_serp2880 with two inputs in its Verilog model
.subckt fw_invw10_serp2880 A VGND VNB VPB VPWR Y
R1 A Y 1k
.ends fw_invw10_serp2880
