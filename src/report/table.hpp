#pragma once

#include "study/fit.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace farwire::report {

// One row of the study table: the constants fitted at one supply.
struct SupplyFit {
    double vdd_v = 0;
    study::Constants constants;
};

// Markdown tables in the layout of the study's Table 2, rows in the given order: the study's
// form, then ours with WG,opt(L) at each of the given lengths.
std::string study_table(const std::vector<SupplyFit>& rows, const std::vector<double>& lengths_mm);
void write_study_table(const std::filesystem::path& markdown, const std::vector<SupplyFit>& rows,
                       const std::vector<double>& lengths_mm);

// Table 2 of the 0.18 um study, for comparison columns. The numbers are as printed there,
// and so are their units (see paper_units_note).
struct PaperRow {
    double vdd_v = 0;
    double c1 = 0;
    double c2 = 0;
    double c3 = 0;
    double wopt_um = 0;
};
std::vector<PaperRow> paper_table2();
std::string paper_units_note();

// Three significant digits, as in 3.61e-11
std::string scientific(double value);

}  // namespace farwire::report
