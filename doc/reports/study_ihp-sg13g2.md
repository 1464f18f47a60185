# Study of delay against gate width on ihp-sg13g2

Every figure here comes from one run, `signoff run signoff/ihp_study.toml` on 2026-12-22 at commit 5f82e23 (8 cores), whose study bench ran `farwire study` on signoff's header for each corner. Its ngspice values came from the result cache, which earlier runs of the same decks filled that day. The plots are copied from that run's output and were drawn by `farwire study` with gnuplot. The sky130A figures in the comparison come from the run named in the sky130A report.

The rings are five stages of own inverters (WG fingers of 1 um sg13_lv_nmos and 2 um sg13_lv_pmos, L = 0.13 um) at 25 C with typical devices, each run folder holding a copy of the kit's `.spiceinit`. The line is Metal1 at 0.16 um, with R' = 0.6875 ohm/um and C' = 0.08479 fF/um from Magic. Against the hand values (0.110 ohm/sq over 0.16 um, and equation 10 with Metal1 0.42 um thick, 1.04 um above the substrate, oxide er 4.1) that is 6e-5% and -5.3%. The ladder's totals match R'L and C'L to 3e-14%, its 50% delay at 2.88 mm lies 0.089% from ngspice's uniform RC line, and its resistance at 100 C lies 9e-5% from the hand value with Rparasitic's tc1 of 3.53e-3 /K about 27 C.

## Constants

C1 in s/mm^2, C2 in s um/mm, C3 in s/(mm um) and C0 in s.

| VDD (V) | C1 | C2 | C3 | C0 | WG,opt (um) |
|---|---|---|---|---|---|
| 1.08 | 2.60e-11 | 3.09e-10 | 3.88e-12 | 3.48e-11 | 8.92 |
| 1.20 | 2.49e-11 | 2.44e-10 | 3.63e-12 | 2.76e-11 | 8.21 |
| 1.32 | 2.42e-11 | 2.03e-10 | 3.50e-12 | 2.29e-11 | 7.62 |

Against the study's C1 = 0.4 R'C' of this Metal1 line (2.33e-11 s/mm^2) the fitted C1 lies +11.6%, +7.0% and +3.8% at 1.08, 1.20 and 1.32 V (spec row c1_hand, at most 25%).

## Errors against direct ngspice

Points and bounds are those of the sky130A study: the fit widths at 1.44 and 2.40 mm, the unseen widths 3, 7, 15 and 20 um at all five lengths, each within max(5%, 2 ps).

| VDD (V) | worst, fit widths | worst, unseen widths | model delay at WG,opt | fit_error_of_bound |
|---|---|---|---|---|
| 1.08 | +4.65% (30 um, 2.40 mm) | -3.64% (7 um, 2.40 mm) | -3.57% (1.44 mm) | 0.931 |
| 1.20 | -3.56% (10 um, 1.44 mm) | -3.52% (7 um, 1.92 mm) | -3.61% (1.44 mm) | 0.722 |
| 1.32 | -2.98% (10 um, 1.44 mm) | -3.00% (7 um, 1.44 mm) | -3.06% (1.44 mm) | 0.611 |

## WG,opt against the dense sweep

| VDD (V) | WG,opt (um) | sweep minimum, 1.44 mm | sweep minimum, 2.88 mm | wopt_error_pct |
|---|---|---|---|---|
| 1.08 | 8.92 | 8.93 (-0.08%) | 9.67 (-7.77%) | 7.77 |
| 1.20 | 8.21 | 8.16 (+0.59%) | 8.68 (-5.43%) | 5.43 |
| 1.32 | 7.62 | 7.57 (+0.69%) | 7.85 (-2.98%) | 2.98 |

The WG,opt gate (5%) is missed at 1.08 V and 1.20 V, and the row stands on `signoff/pending`. The cause is the one found on sky130A. The optimum moves to wider drivers on the longer line, and the per-width L^2 coefficient alpha falls with WG while the model holds C1 at its mean.

| VDD (V) | alpha at 1, 2, 5, 10, 30 um (ps/mm^2) | fall from 2 to 30 um |
|---|---|---|
| 1.08 | 27.6, 28.2, 26.8, 24.7, 22.7 | 19% |
| 1.20 | 26.2, 26.5, 25.1, 23.7, 23.2 | 12% |
| 1.32 | 25.0, 25.2, 24.1, 23.3, 23.4 | 7% |

## Table 2 of both kits beside the study's

The study's Table 2 prints its units garbled (C1 in "s/M^2", C2 in "s", C3 in "s/M^2"). C1 is read as s/m^2 and C2 as s (L/WG in m/m), which puts both at the size of our figures. The printed C3 and WG,opt only agree if C3 is taken as s/(mm um) times 1e7, so C3 below is the printed value times 1e-7, which reproduces the printed WG,opt = sqrt(C2/C3).

| source | VDD (V) | C1 (s/mm^2) | C2 (s um/mm) | C3 (s/(mm um)) | WG,opt (um) |
|---|---|---|---|---|---|
| study, 0.18 um | 1.4 | 3.61e-11 | 5.62e-10 | 4.48e-12 | 11.2 |
| study, 0.18 um | 1.6 | 3.62e-11 | 4.86e-10 | 2.78e-12 | 13.2 |
| study, 0.18 um | 1.8 | 3.63e-11 | 4.27e-10 | 2.26e-12 | 13.7 |
| study, 0.18 um | 2.0 | 3.61e-11 | 3.87e-10 | 2.88e-12 | 11.6 |
| sky130A | 1.62 | 3.24e-11 | 4.16e-10 | 3.03e-12 | 11.71 |
| sky130A | 1.80 | 3.06e-11 | 3.40e-10 | 2.78e-12 | 11.05 |
| sky130A | 1.98 | 2.95e-11 | 2.91e-10 | 2.67e-12 | 10.45 |
| ihp-sg13g2 | 1.08 | 2.60e-11 | 3.09e-10 | 3.88e-12 | 8.92 |
| ihp-sg13g2 | 1.20 | 2.49e-11 | 2.44e-10 | 3.63e-12 | 8.21 |
| ihp-sg13g2 | 1.32 | 2.42e-11 | 2.03e-10 | 3.50e-12 | 7.62 |

C1 stays within 12% of the line's own 0.4 R'C' (3.03e-11 s/mm^2 on sky130A, 2.33e-11 s/mm^2 on ihp-sg13g2) at every supply, and moves less with the supply than C2 does, as in the study. C2 (0.7 Ron'C') falls with the supply as the drivers get stronger. The ihp-sg13g2 optimum lies at narrower drivers than sky130A's because its C2 is lower (less on-resistance per um) and its C3 (0.7 R'Cg') higher (more gate capacitance per um), which outweighs its 23% lower wire resistance.

## Plots

Measured points with the fitted model as lines.

| VDD | tauD against WG | tauD against L |
|---|---|---|
| 1.08 V | ![](study_ihp-sg13g2/tau_vs_width_typ_1p08V_25C.png) | ![](study_ihp-sg13g2/tau_vs_length_typ_1p08V_25C.png) |
| 1.20 V | ![](study_ihp-sg13g2/tau_vs_width_typ_1p20V_25C.png) | ![](study_ihp-sg13g2/tau_vs_length_typ_1p20V_25C.png) |
| 1.32 V | ![](study_ihp-sg13g2/tau_vs_width_typ_1p32V_25C.png) | ![](study_ihp-sg13g2/tau_vs_length_typ_1p32V_25C.png) |
