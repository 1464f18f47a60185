# Study of delay against gate width on sky130A

Every figure here comes from one run, `signoff run signoff/sky130_study.toml` on 2026-12-22 at commit 5f82e23 (8 cores), whose study bench ran `farwire study` on signoff's header for each corner. Its ngspice values came from the result cache, which earlier runs of the same decks filled that day. The plots are copied from that run's output (`build/signoff/sky130_study/spec/study/CORNER/study/`) and were drawn by `farwire study` with gnuplot.

The rings are five stages of own inverters (WG fingers of 1 um sky130_fd_pr__nfet_01v8 and 2 um __pfet_01v8, L = 0.15 um) at 25 C with typical devices. The line is met1 at 0.14 um, with R' = 0.8929 ohm/um and C' = 0.08476 fF/um from Magic (0.81% and 11.8% above the hand values of 0.8857 ohm/um and 0.07583 fF/um). The serpentine ladder's totals match R'L and C'L to 4e-14%, and its 50% delay at 2.88 mm lies 0.081% from ngspice's uniform RC line.

## Constants

In the form of the study's Table 2, with C1 in s/mm^2, C2 in s um/mm, C3 in s/(mm um) and C0 in s.

| VDD (V) | C1 | C2 | C3 | C0 | WG,opt (um) |
|---|---|---|---|---|---|
| 1.62 | 3.24e-11 | 4.16e-10 | 3.03e-12 | 2.63e-11 | 11.71 |
| 1.80 | 3.06e-11 | 3.40e-10 | 2.78e-12 | 2.21e-11 | 11.05 |
| 1.98 | 2.95e-11 | 2.91e-10 | 2.67e-12 | 1.93e-11 | 10.45 |

The study's equation (2) gives C1 = 0.4 R'C' for the line alone, 3.03e-11 s/mm^2 for this met1. The fitted C1 lies +6.9%, +0.9% and -2.5% from it at 1.62, 1.80 and 1.98 V (spec row c1_hand, at most 25%).

## Errors against direct ngspice

The fitted tauD is compared at the fit widths at 1.44 and 2.40 mm (10 points) and at the unseen widths 3, 7, 15 and 20 um at all five lengths (20 points). The bound is max(5%, 2 ps) of the simulated delay.

| VDD (V) | worst, fit widths | worst, unseen widths | model delay at WG,opt | fit_error_of_bound |
|---|---|---|---|---|
| 1.62 | +4.93% (30 um, 2.40 mm) | +2.00% (20 um, 2.88 mm) | -1.33% (1.44 mm) | 0.987 |
| 1.80 | +2.79% (30 um, 2.40 mm) | -1.60% (7 um, 2.40 mm) | -1.68% (1.44 mm) | 0.559 |
| 1.98 | -1.20% (10 um, 1.44 mm) | -1.10% (15 um, 1.44 mm) | -1.23% (1.44 mm) | 0.247 |

## WG,opt against the dense sweep

The sweep runs WG from 4 to 30 um in 1 um steps. Its minimum is the least-squares fit of a + b/WG + c WG to every point within 10% of the lowest delay.

| VDD (V) | WG,opt (um) | sweep minimum, 1.44 mm | sweep minimum, 2.88 mm | wopt_error_pct |
|---|---|---|---|---|
| 1.62 | 11.71 | 12.03 (-2.63%) | 13.02 (-10.06%) | 10.06 |
| 1.80 | 11.05 | 11.17 (-1.07%) | 11.73 (-5.76%) | 5.76 |
| 1.98 | 10.45 | 10.37 (+0.83%) | 10.56 (-1.04%) | 1.04 |

The WG,opt gate (5%) is missed at 1.62 V and 1.80 V, and the row stands on `signoff/pending`. The sweep shows the optimum moving to wider drivers as the line gets longer, by 8% between 1.44 and 2.88 mm at 1.62 V and by 5% at 1.80 V. The study's WG,opt = sqrt(C2/C3) has no length term. A single width meets both minima only inside a narrow window (12.40 to 12.63 um at 1.62 V, 11.17 to 11.73 um at 1.80 V), and the fit puts it near the short-line optimum instead. The cause is visible in the per-width serpentine quadratics, whose L^2 coefficient alpha falls with WG while the model holds C1 at the mean of alpha. The miss follows the size of that fall.

| VDD (V) | alpha at 1, 2, 5, 10, 30 um (ps/mm^2) | fall from 2 to 30 um |
|---|---|---|
| 1.62 | 33.0, 34.4, 33.8, 31.6, 29.0 | 16% |
| 1.80 | 30.9, 31.9, 31.3, 29.7, 29.0 | 9% |
| 1.98 | 29.2, 30.1, 29.9, 29.2, 29.3 | 3% |

The same term gives the largest tauD error, at 30 um and 2.40 mm. The model's delay at its WG,opt is still within 1.7% of the sweep's minimum delay at every supply, because the curve is flat near the optimum.

## Plots

Measured points with the fitted model as lines.

| VDD | tauD against WG | tauD against L |
|---|---|---|
| 1.62 V | ![](study_sky130A/tau_vs_width_tt_025C_1v62.png) | ![](study_sky130A/tau_vs_length_tt_025C_1v62.png) |
| 1.80 V | ![](study_sky130A/tau_vs_width_tt_025C_1v80.png) | ![](study_sky130A/tau_vs_length_tt_025C_1v80.png) |
| 1.98 V | ![](study_sky130A/tau_vs_width_tt_025C_1v98.png) | ![](study_sky130A/tau_vs_length_tt_025C_1v98.png) |
