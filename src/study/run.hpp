#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "spice/pool.hpp"
#include "study/fit.hpp"
#include "wire/wire.hpp"

namespace farwire::study {

// A fitted tauD held against direct ngspice at a point the fit never saw.
struct Check {
    std::string kind;               // heldout_length, unseen_width, delay_at_wopt
    double width_um = 0;
    double length_mm = 0;
    double simulated_s = 0;
    double model_s = 0;
    double error_pct = 0;           // signed, model against simulated
    double error_of_bound = 0;
    double study_model_s = 0;       // the study's form at the same point, reported only
    double study_error_pct = 0;
};

struct SweepCheck {
    double length_mm = 0;
    SweepMinimum minimum;
    double wopt_um = 0;             // WG,opt(L)
    double wopt_error_pct = 0;      // signed, WG,opt(L) against the sweep minimum
    double study_wopt_error_pct = 0;  // signed, sqrt(C2/C3) against the sweep minimum, reported only
};

struct StudyResult {
    Corner corner;
    Constants constants;
    std::vector<Point> comb;
    std::vector<Point> serpentine;  // every serpentine ring, fit and unseen
    std::vector<Point> sweep;
    std::vector<Check> checks;
    std::vector<SweepCheck> sweeps;
    double fit_error_of_bound = 0;  // worst over checks
    double wopt_error_pct = 0;      // worst |error| over sweeps
    double study_fit_error_of_bound = 0;  // the study's form, reported only
    double study_wopt_error_pct = 0;
    double c1_hand_s_per_mm2 = 0;   // 0.4 R'C' of the extracted line
    double c1_hand_error_pct = 0;   // fitted C1 against it, signed
    int runs = 0;
    int cached = 0;
};

struct StudyOptions {
    std::filesystem::path root;     // project root: decks/ lives here
    std::filesystem::path out_dir;  // build/KIT/study/CORNER
    std::filesystem::path cache_dir;
    std::string corner_text;        // corner.spice; empty: from the kit
    spice::PoolOptions pool;
};

// The decks of one corner, every job named after its load and width.
std::vector<spice::Job> study_jobs(const Kit& kit, const wire::PerLength& line, const Corner& corner,
                                   const std::string& corner_text, const std::filesystem::path& decks);

// The study's C1 = 0.4 R'C' for the distributed line alone, in s/mm^2.
double hand_c1(const wire::PerLength& line);

// Sorts measured rings into comb, serpentine and sweep points, fits, and runs the gates.
StudyResult evaluate(const Kit& kit, const Corner& corner, const std::vector<spice::Job>& jobs,
                     const std::vector<spice::Result>& results);

StudyResult run_study(const Kit& kit, const wire::PerLength& line, const Corner& corner,
                      const StudyOptions& options);

// points.csv, checks.csv, constants.toml, table.md and the plots into out_dir.
void write_study(const StudyResult& result, const Kit& kit, const std::filesystem::path& out_dir);

// Constants, figures, sweeps and checks back from constants.toml and checks.csv of a study
// folder (no points). A missing file, key or field is an Error naming the file and line.
StudyResult read_study(const std::filesystem::path& dir);

}  // namespace farwire::study
