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

std::string study_table(const std::vector<SupplyFit>& rows) {
    if (rows.empty())
        throw Error("study table: no supplies");

    std::ostringstream out;
    out << "| VDD (V) | C1 (s/mm^2) | C2 (s um/mm) | C3 (s/(mm um)) | C0 (s) | WG,opt (um) |\n"
        << "|---:|---:|---:|---:|---:|---:|\n";
    for (const SupplyFit& row : rows) {
        const study::Constants& constants = row.constants;
        check(row.vdd_v, "VDD", row.vdd_v);
        check(constants.c1_s_per_mm2, "C1", row.vdd_v);
        check(constants.c2_s_um_per_mm, "C2", row.vdd_v);
        check(constants.c3_s_per_mm_um, "C3", row.vdd_v);
        check(constants.c0_s, "C0", row.vdd_v);
        check(constants.wopt_um, "WG,opt", row.vdd_v);
        out << "| " << two_decimals(row.vdd_v)
            << " | " << scientific(constants.c1_s_per_mm2)
            << " | " << scientific(constants.c2_s_um_per_mm)
            << " | " << scientific(constants.c3_s_per_mm_um)
            << " | " << scientific(constants.c0_s)
            << " | " << two_decimals(constants.wopt_um) << " |\n";
    }
    return out.str();
}

void write_study_table(const std::filesystem::path& markdown, const std::vector<SupplyFit>& rows) {
    const std::string text = study_table(rows);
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
