layer = "met1"
width_um = 0.14
length_um = 1000
resistance_ohm_per_um = 0.8928571428571428
capacitance_fF_per_um = 0.0847606
hand_resistance_ohm_per_um = 0.8857142857142857
hand_capacitance_fF_per_um = 0.0758
resistance_error_pct = 0.806451612903223
capacitance_error_pct = 11.821372031662266
