#!/usr/bin/env python3
# Writes known_comb.csv and known_serpentine.csv from the delay model with round constants.
import pathlib

C0, C1, C2, C3, C4, C5 = 20e-12, 30e-12, 400e-12, 3e-12, -1.5e-12, -0.2e-12
WIDTHS = [20.0, 16.0, 12.0, 8.0, 4.0]
here = pathlib.Path(__file__).parent

with open(here / "known_comb.csv", "w") as out:
    out.write("# comb load, tauD = C0 + C2 L / WG with C0 = 20 ps and C2 = 400 ps um/mm (make_known.py)\n")
    out.write("width_um,length_mm,tau_s\n")
    for width in sorted(WIDTHS):
        for length in [1.0, 2.0, 3.0, 4.0]:
            out.write(f"{width!r},{length!r},{C0 + C2 * length / width!r}\n")

with open(here / "known_serpentine.csv", "w") as out:
    out.write("# serpentine load, the full model with C1' = 30 ps/mm^2, C3 = 3 ps/(mm um), "
              "C4 = -1.5 ps um/mm^2 and C5 = -0.2 ps/(mm^2 um) (make_known.py)\n")
    out.write("width_um,length_mm,tau_s\n")
    for width in WIDTHS:
        alpha = C1 + C4 / width + C5 * width
        for length in [4.0, 2.5, 1.0]:
            tau = C0 + alpha * length * length + C2 * length / width + C3 * length * width
            out.write(f"{width!r},{length!r},{tau!r}\n")
