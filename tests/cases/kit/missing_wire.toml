name = "missing_wire"
signoff_kit = "sky130hd"

[spice]
models.tt = ["* nothing"]

[supplies]
names = ["VPWR", "VGND"]
power = "VPWR"
ground = "VGND"

[inverter]
nmos = "n"
pmos = "p"
length_um = 0.15
nmos_finger_um = 1
pmos_finger_um = 2
