#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace farwire::study {

// One measured ring: stage delay tauD (s) of a width (um) and length (mm).
struct Point {
    double width_um = 0;
    double length_mm = 0;
    double tau_s = 0;
};

// The study's form: tauD = C0 + C1 L^2 + C2 L / WG + C3 L WG, L in mm and WG in um, with
// C1 the mean of the per-width alpha. Our form fits alpha against width as well,
// alpha(WG) = C1' + C4 / WG + C5 WG, which moves the optimum with length.
struct Constants {
    double c0_s = 0;
    double c1_s_per_mm2 = 0;            // study: mean of alpha
    double c2_s_um_per_mm = 0;
    double c3_s_per_mm_um = 0;
    double c1_prime_s_per_mm2 = 0;
    double c4_s_um_per_mm2 = 0;
    double c5_s_per_mm2_um = 0;
    double study_wopt_um = 0;           // sqrt(C2 / C3)
    std::vector<double> widths_um;      // fit widths, ascending
    std::vector<double> comb_slopes;    // s/mm, per width
    std::vector<double> alpha;          // s/mm^2
    std::vector<double> beta;           // s/mm
    std::vector<double> gamma;          // s
};

// Both loads must be measured at the same three or more widths, each at three or more lengths.
Constants fit(const std::vector<Point>& comb, const std::vector<Point>& serpentine);

// tauD = C0 + (C1' + C4 / WG + C5 WG) L^2 + C2 L / WG + C3 L WG
double model_tau(const Constants& constants, double width_um, double length_mm);
// WG,opt(L) = sqrt((C2 + C4 L) / (C3 + C5 L))
double optimum_width(const Constants& constants, double length_mm);

// The study's own form, kept for comparison
double study_model_tau(const Constants& constants, double width_um, double length_mm);
double study_optimum_width(double c2, double c3);

// Least-squares fit of a + b / WG + c WG to every sweep point within 10% of the lowest delay.
struct SweepMinimum {
    double a = 0, b = 0, c = 0;
    double width_um = 0;     // sqrt(b / c)
    double tau_s = 0;        // a + 2 sqrt(b c)
    int points = 0;
};
SweepMinimum sweep_minimum(const std::vector<Point>& sweep);

// max(5% of the simulated value, 2 ps)
double bound_s(double simulated_s);
// |model - simulated| / bound; at most 1 passes
double error_of_bound(double model_s, double simulated_s);
// 100 |value - reference| / |reference|
double percent_error(double value, double reference);

// Point files begin with the header "width_um,length_mm,tau_s" and hold one point a line.
// Lines starting with # are comments. A garbled line is an Error naming the file and line.
std::vector<Point> read_points(const std::filesystem::path& csv);
void write_points(const std::filesystem::path& csv, const std::vector<Point>& points);

}  // namespace farwire::study
