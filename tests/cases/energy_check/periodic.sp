* periodic run of fw_ebufn_2_serp2880: A toggling with TE_B high and the bus holding Z at vdd
${corner}
.option method=gear reltol=1e-4
${netlist}
vVPWR VPWR 0 {vdd}
vVGND VGND 0 0
vVPB VPB 0 {vdd}
vVNB VNB 0 0
vte TE_B 0 {vdd}
vin A 0 pwl(${pulse})
xdut A TE_B VGND VNB VPB VPWR Z fw_ebufn_2_serp2880
vbus Z 0 {vdd}

.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran q_VPWR integ i(vVPWR) from=${from} to=${to}
meas tran q_VPB integ i(vVPB) from=${from} to=${to}
let cycle = -(q_VPWR + q_VPB) * 1.8
echo "farwire: cycle = $&cycle"
.endc
.end
