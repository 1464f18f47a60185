#include "report/table.hpp"

#include "common/error.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace farwire::report {

namespace {

void check(double value, const std::string& name, double vdd_v) {
    if (!std::isfinite(value)) {
        std::ostringstream message;
        message << "study table: " << name << " at VDD = " << vdd_v << " V is not a finite number";
        throw Error(message.str());
    }
}

std::string two_decimals(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", value);
    return text;
}

}  // namespace

std::string scientific(double value) {
    if (!std::isfinite(value))
        throw Error("study table: value is not a finite number");
    char text[32];
    std::snprintf(text, sizeof text, "%.2e", value);
    return text;
}

std::string study_table(const std::vector<SupplyFit>& rows, const std::vector<double>& lengths_mm) {
    if (rows.empty())
        throw Error("study table: no supplies");
    if (lengths_mm.empty())
        throw Error("study table: no lengths for WG,opt(L)");

    std::ostringstream study;
    study << "| VDD (V) | C0 (s) | C1 (s/mm^2) | C2 (s um/mm) | C3 (s/(mm um)) | sqrt(C2/C3) (um) |\n"
          << "|---:|---:|---:|---:|---:|---:|\n";
    std::ostringstream ours;
    ours << "| VDD (V) | C1' (s/mm^2) | C4 (s um/mm^2) | C5 (s/(mm^2 um)) |";
    for (double length : lengths_mm)
        ours << " WG,opt(" << two_decimals(length) << " mm) (um) |";
    ours << "\n|---:|---:|---:|---:|";
    for (std::size_t i = 0; i < lengths_mm.size(); ++i)
        ours << "---:|";
    ours << "\n";

    for (const SupplyFit& row : rows) {
        const study::Constants& constants = row.constants;
        check(row.vdd_v, "VDD", row.vdd_v);
        check(constants.c0_s, "C0", row.vdd_v);
        check(constants.c1_s_per_mm2, "C1", row.vdd_v);
        check(constants.c2_s_um_per_mm, "C2", row.vdd_v);
        check(constants.c3_s_per_mm_um, "C3", row.vdd_v);
        check(constants.study_wopt_um, "sqrt(C2/C3)", row.vdd_v);
        check(constants.c1_prime_s_per_mm2, "C1'", row.vdd_v);
        check(constants.c4_s_um_per_mm2, "C4", row.vdd_v);
        check(constants.c5_s_per_mm2_um, "C5", row.vdd_v);
        study << "| " << two_decimals(row.vdd_v)
              << " | " << scientific(constants.c0_s)
              << " | " << scientific(constants.c1_s_per_mm2)
              << " | " << scientific(constants.c2_s_um_per_mm)
              << " | " << scientific(constants.c3_s_per_mm_um)
              << " | " << two_decimals(constants.study_wopt_um) << " |\n";
        ours << "| " << two_decimals(row.vdd_v)
             << " | " << scientific(constants.c1_prime_s_per_mm2)
             << " | " << scientific(constants.c4_s_um_per_mm2)
             << " | " << scientific(constants.c5_s_per_mm2_um) << " |";
        for (double length : lengths_mm)
            ours << " " << two_decimals(study::optimum_width(constants, length)) << " |";
        ours << "\n";
    }
    return "The study's form\n\n" + study.str() + "\nOur form, alpha(WG) = C1' + C4/WG + C5 WG\n\n" + ours.str();
}

void write_study_table(const std::filesystem::path& markdown, const std::vector<SupplyFit>& rows,
                       const std::vector<double>& lengths_mm) {
    const std::string text = study_table(rows, lengths_mm);
    std::ofstream out(markdown);
    if (!out)
        throw Error(markdown.string() + ": cannot write study table");
    out << text;
    out.close();
    if (!out)
        throw Error(markdown.string() + ": write failed");
}

std::vector<PaperRow> paper_table2() {
    return {
        {1.4, 36.1e-6, 561.5e-15, 4.48e-5, 11.2},
        {1.6, 36.2e-6, 486.0e-15, 2.78e-5, 13.2},
        {1.8, 36.3e-6, 427.0e-15, 2.26e-5, 13.7},
        {2.0, 36.1e-6, 387.0e-15, 2.88e-5, 11.6},
    };
}

std::string paper_units_note() {
    return "Units as printed in the study: C1 in s/M^2, C2 in s, C3 in s/M^2 and WG,opt in um. "
           "The printed units of C1, C2 and C3 do not match the model, so only their trend "
           "against VDD can be compared.";
}

}  // namespace farwire::report
