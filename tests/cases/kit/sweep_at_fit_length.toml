# sky130A kit file with the dense sweep at a fit length (2.88 mm)
name = "sweep_at_fit_length"
signoff_kit = "sky130hd"

[spice]
# signoff's header for a corner holds exactly the includes of these sections
models.tt = [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
models.ss = [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss"]
models.ff = [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff"]
spiceinit = ["set ngbehavior=hsa", "set ng_nomodcheck"]

[supplies]
names = ["VPWR", "VGND", "VPB", "VNB"]
power = "VPWR"
ground = "VGND"

[inverter]
nmos = "sky130_fd_pr__nfet_01v8"
pmos = "sky130_fd_pr__pfet_01v8"
length_um = 0.15
nmos_finger_um = 1
pmos_finger_um = 2

[wire]
layer = "met1"
magic_layer = "metal1"
width_um = 0.14
# sheet resistance and temperature coefficients of sky130_fd_pr__res_generic_m1 (models_resistors.spice)
sheet_ohm = 0.124
tc1 = 3.179e-3
tc2 = 3.094e-7
tref_c = 30
# met1 stack from the kit's Magic technology: bottom 1.3761 um above the substrate, 0.36 um thick
thickness_um = 0.36
height_um = 1.3761
eps_r = 3.9
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
magic_tech = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"

[study]
fit_widths_um = [1, 2, 5, 10, 30]
unseen_widths_um = [3, 7, 15, 20]
fit_lengths_mm = [0.96, 1.92, 2.88]
heldout_lengths_mm = [1.44, 2.40]
sweep_from_um = 4
sweep_to_um = 30
sweep_step_um = 1
sweep_lengths_mm = [1.44, 2.88]
stages = 5

# Sizes each ring transient's stop time only; a ring that has not run five rises by then fails.
[study.estimate]
driver_ohm_um = 9000
gate_farad_per_um = 4e-15
intrinsic_s = 30e-12

# Supply corners of the study: typical devices at 25 C, nominal supply and +/-10%.
[[study.corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[study.corner]]
name = "tt_025C_1v62"
process = "tt"
vdd = 1.62
temp = 25

[[study.corner]]
name = "tt_025C_1v98"
process = "tt"
vdd = 1.98
temp = 25
