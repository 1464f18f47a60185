#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "study/run.hpp"
#include "wire/wire.hpp"

namespace farwire::report {

struct StudyRecord {
    std::string run;                            // the run that made every figure, as Markdown
    wire::PerLength line;
    std::vector<study::StudyResult> corners;    // any order; the report sorts them by VDD
    std::string spec_table;                     // signoff's spec/table.md of that run
    std::string plot_folder;                    // relative to the report: study_KIT
};

// The Markdown report of one kit's study.
std::string study_report(const Kit& kit, const StudyRecord& record);

// Reads a signoff run of a study configuration (build/signoff/NAME): every corner's study
// folder under spec/study, its wire file and spec/table.md. Writes REPORTS/study_KIT.md and
// copies the plots into REPORTS/study_KIT/.
void write_study_report(const Kit& kit, const std::filesystem::path& signoff_dir, const std::string& run,
                        const std::filesystem::path& reports_dir);

}  // namespace farwire::report
