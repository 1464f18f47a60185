#pragma once

#include "study/fit.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace farwire::report {

// Each plot writes NAME.dat, NAME.gp and the gnuplot log NAME.log next to NAME.png and runs
// gnuplot from PATH. A missing gnuplot, a failed run or a missing PNG is an Error.

// tauD (ps) against WG (um), measured points per L with the model as lines
void plot_tau_vs_width(const std::vector<study::Point>& points, const study::Constants& constants,
                       const std::filesystem::path& png, const std::string& title);

// tauD (ps) against L (mm), measured points per WG with the model as lines
void plot_tau_vs_length(const std::vector<study::Point>& points, const study::Constants& constants,
                        const std::filesystem::path& png, const std::string& title);

// A histogram of signed errors in % with bins of bin_pct, a line at marked_pct and a label
void plot_histogram(const std::vector<double>& errors_pct, double bin_pct, double marked_pct,
                    const std::string& label, const std::filesystem::path& png, const std::string& title);

}  // namespace farwire::report
