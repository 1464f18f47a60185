layer = "met1"
width_um = 0.14
length_um = 1000
resistance_ohm_per_um = 0.892857
capacitance_fF_per_um = = 0.0847606
