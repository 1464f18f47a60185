#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>

#include "common/error.hpp"
#include "common/text.hpp"
#include "report/study_report.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"
#include "support.hpp"
#include "kit/kit.hpp"
#include "study/ring.hpp"
#include "study/run.hpp"

using namespace farwire;

namespace {

const std::filesystem::path cases = FARWIRE_TEST_CASES;
const std::filesystem::path root = cases.parent_path().parent_path();

// Constants near the sky130A study at 1.62 V
study::Constants known() {
    study::Constants constants;
    constants.c0_s = 26e-12;
    constants.c1_prime_s_per_mm2 = 34.6e-12;
    constants.c2_s_um_per_mm = 416e-12;
    constants.c3_s_per_mm_um = 3.03e-12;
    constants.c4_s_um_per_mm2 = -1.1e-12;
    constants.c5_s_per_mm2_um = -0.195e-12;
    return constants;
}

wire::PerLength line() {
    wire::PerLength values;
    values.layer = "met1";
    values.width_um = 0.14;
    values.resistance_ohm_per_um = 0.893;
    values.capacitance_fF_per_um = 0.0848;
    return values;
}

// Synthetic results for every deck of the plan, taken from the model itself, with an
// optional error at one serpentine point and sweep minima moved off WG,opt(L).
struct Synthetic {
    std::vector<spice::Job> jobs;
    std::vector<spice::Result> results;
};

struct Distortion {
    double width_um = 0;            // one serpentine point scaled by factor
    double length_mm = 0;
    double factor = 1;
    std::map<double, double> sweep_error_pct;   // by length: WG,opt(L) against the sweep minimum
    bool reversed = false;
};

// At one length the model is a + b / WG + c WG. Keeping b and raising c by (1 + e)^2 puts the
// minimum at WG,opt(L) / (1 + e), so WG,opt(L) lies e above it.
double delay(const study::Constants& constants, double width, double length, double error_pct) {
    const double c = constants.c5_s_per_mm2_um * length * length + constants.c3_s_per_mm_um * length;
    const double raise = std::pow(1 + error_pct / 100, 2);
    return study::model_tau(constants, width, length) + (raise - 1) * c * width;
}

Synthetic synthetic(const Kit& kit, const Distortion& distortion = {}) {
    Synthetic out;
    const Corner& corner = kit.study_corner("tt_025C_1v62");
    out.jobs = study::study_jobs(kit, line(), corner, "* corner\n", root / "decks");
    if (distortion.reversed) std::reverse(out.jobs.begin(), out.jobs.end());
    study::Constants constants = known();
    for (const auto& job : out.jobs) {
        spice::Result result;
        double width = std::stod(job.name.substr(job.name.find("_w") + 2));
        bool comb = job.name.rfind("comb", 0) == 0;
        for (const auto& name : job.expected) {
            double length = std::stod(name.substr(4)) / 1000;
            double tau = constants.c0_s + constants.c2_s_um_per_mm * length / width;
            if (!comb) {
                auto shift = distortion.sweep_error_pct.find(length);
                bool swept = shift != distortion.sweep_error_pct.end() && width >= 4 && width <= 30;
                tau = delay(constants, width, length, swept ? shift->second : 0);
            }
            if (!comb && std::fabs(width - distortion.width_um) < 1e-9 &&
                std::fabs(length - distortion.length_mm) < 1e-9)
                tau *= distortion.factor;
            result.values[name] = tau;
        }
        out.results.push_back(result);
    }
    return out;
}

study::StudyResult evaluated(const Kit& kit, const Distortion& distortion = {}) {
    auto data = synthetic(kit, distortion);
    return study::evaluate(kit, kit.study_corner("tt_025C_1v62"), data.jobs, data.results);
}

}  // namespace

TEST(StudyRun, PlanHasEveryDeckOnce) {
    Kit kit = load_kit("sky130A", root);
    auto jobs = study::study_jobs(kit, line(), kit.study_corner("tt_025C_1v80"), "* corner\n", root / "decks");
    // five comb, nine serpentine, and the sweep widths not already among the nine
    EXPECT_EQ(jobs.size(), 5u + 9u + 21u);
    for (const auto& job : jobs) {
        EXPECT_EQ(job.deck.find("${"), std::string::npos) << job.name;
        EXPECT_NE(job.deck.find("set num_threads=1"), std::string::npos) << job.name;
        EXPECT_NE(job.deck.find("\n* corner\n"), std::string::npos) << job.name;
        EXPECT_EQ(job.deck.find(" m="), std::string::npos) << job.name;
        EXPECT_EQ(job.files.count("corner.spice"), 0u) << job.name;
    }
}

// A standalone run and a signoff bench render the same bytes, so CI never simulates a
// point twice. The fixtures are signoff's own headers for these corners.
TEST(StudyRun, StandaloneAndSignoffDecksShareTheCacheKey) {
    const char* saved = std::getenv("PDK_ROOT");
    const std::string previous = saved ? saved : "";
    setenv("PDK_ROOT", "/opt/pdk", 1);
    for (const auto& [kit_name, corner_name] : std::vector<std::pair<std::string, std::string>>{
             {"sky130A", "tt_025C_1v80"}, {"ihp-sg13g2", "typ_1p20V_25C"}}) {
        Kit kit = load_kit(kit_name, root);
        const Corner& corner = kit.study_corner(corner_name);
        const std::string signoff_header =
            read_text(root / "tests" / "fixtures" / "signoff" / ("header_" + kit_name + "_" + corner_name + ".spice"));
        EXPECT_EQ(kit_corner_text(kit, corner), signoff_header) << kit_name;

        study::RingDeck ring{"serp_w10", study::Load::serpentine, 10, {0.96, 1.44}};
        auto standalone = study::ring_job(kit, line(), ring, kit_corner_text(kit, corner), corner.vdd, root / "decks");
        auto bench = study::ring_job(kit, line(), ring, signoff_header, corner.vdd, root / "decks");
        auto folder = test::scratch_folder("study-key", kit_name);
        std::vector<std::filesystem::path> extra;
        for (const auto& [name, text] : standalone.files) {
            write_text(folder / name, text);
            extra.push_back(folder / name);
        }
        EXPECT_EQ(spice::cache_key(standalone.deck, folder, extra), spice::cache_key(bench.deck, folder, extra));
        EXPECT_EQ(standalone.files, bench.files);
    }
    if (saved) setenv("PDK_ROOT", previous.c_str(), 1); else unsetenv("PDK_ROOT");
}

// The autostop ends a ring's transient just past the probe's fifth rise. The same deck without
// it runs to the estimated stop time, and both measure the same period to the last digit.
TEST(StudyRun, AutostopEndsTheRingAtTheFifthRiseWithTheSamePeriod) {
    const char* saved = std::getenv("PDK_ROOT");
    const std::string previous = saved ? saved : "";
    setenv("PDK_ROOT", "/opt/pdk", 1);
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.study_corner("tt_025C_1v80");
    study::RingDeck ring{"comb_w2", study::Load::comb, 2, {0.96}};
    spice::Job stopped = study::ring_job(kit, line(), ring, kit_corner_text(kit, corner), corner.vdd, root / "decks");
    spice::Job full = stopped;
    full.name = "comb_w2_full";
    const std::string option = ".option autostop\n";
    ASSERT_NE(full.deck.find(option), std::string::npos);
    full.deck.erase(full.deck.find(option), option.size());

    spice::PoolOptions options;
    const auto folder = test::scratch_folder("study-autostop", "runs");
    options.run_root = folder / "runs";
    options.cache_dir = folder / "cache";
    options.jobs = 2;
    options.progress = false;
    auto results = spice::run_jobs({stopped, full}, options);
    const std::string name = study::tau_name(0.96);
    EXPECT_EQ(results[0].values.at(name), results[1].values.at(name));
    EXPECT_GT(results[0].values.at(name), 1e-12);

    const std::string stopped_log = read_text(options.run_root / stopped.name / "ngspice.log");
    const std::string full_log = read_text(options.run_root / full.name / "ngspice.log");
    EXPECT_TRUE(test::mentions(stopped_log, "Autostop after")) << stopped_log;
    EXPECT_FALSE(test::mentions(full_log, "Autostop after"));
    if (saved) setenv("PDK_ROOT", previous.c_str(), 1); else unsetenv("PDK_ROOT");
}

TEST(StudyRun, SerpentineDeckHoldsTenSegmentsAndOneTransientPerLength) {
    Kit kit = load_kit("sky130A", root);
    auto jobs = study::study_jobs(kit, line(), kit.study_corner("tt_025C_1v80"), "* corner\n", root / "decks");
    const auto& serp = *std::find_if(jobs.begin(), jobs.end(), [](const auto& job) { return job.name == "serp_w10"; });
    std::size_t resistors = 0, transients = 0, at = 0;
    while ((at = serp.deck.find("\nR", at)) != std::string::npos) ++resistors, ++at;
    at = 0;
    while ((at = serp.deck.find("\ntran ", at)) != std::string::npos) ++transients, ++at;
    EXPECT_EQ(resistors, 10u);
    EXPECT_EQ(transients, 5u);
    EXPECT_EQ(serp.expected.size(), 5u);
}

TEST(StudyRun, ExactModelDataPasses) {
    Kit kit = load_kit("sky130A", root);
    auto result = evaluated(kit);
    EXPECT_NEAR(result.constants.c1_prime_s_per_mm2, known().c1_prime_s_per_mm2, 1e-6 * 34.6e-12);
    EXPECT_NEAR(result.constants.c4_s_um_per_mm2, known().c4_s_um_per_mm2, 1e-6 * 1.1e-12);
    EXPECT_NEAR(result.constants.c5_s_per_mm2_um, known().c5_s_per_mm2_um, 1e-6 * 0.195e-12);
    EXPECT_NEAR(result.constants.study_wopt_um, std::sqrt(416 / 3.03), 1e-6);
    ASSERT_EQ(result.sweeps.size(), 2u);
    EXPECT_DOUBLE_EQ(result.sweeps[0].length_mm, 1.44);
    EXPECT_DOUBLE_EQ(result.sweeps[1].length_mm, 2.40);
    for (const auto& sweep : result.sweeps) {
        EXPECT_NEAR(sweep.wopt_um, study::optimum_width(known(), sweep.length_mm), 1e-6);
        EXPECT_NEAR(sweep.minimum.width_um, sweep.wopt_um, 1e-6);
    }
    EXPECT_LT(result.fit_error_of_bound, 1e-6);
    EXPECT_LT(result.wopt_error_pct, 1e-6);

    // the study's form misses the moving optimum, and is only reported
    EXPECT_GT(result.study_wopt_error_pct, 4);
    EXPECT_GT(result.study_fit_error_of_bound, 0.01);
}

TEST(StudyRun, SweepErrorJustInsideAndJustPastTheGate) {
    Kit kit = load_kit("sky130A", root);
    for (bool reversed : {false, true}) {
        Distortion inside;
        inside.sweep_error_pct = {{2.40, 4.99}};
        inside.reversed = reversed;
        auto result = evaluated(kit, inside);
        EXPECT_NEAR(result.wopt_error_pct, 4.99, 1e-6);
        EXPECT_LT(result.wopt_error_pct, 5.0);

        Distortion past;
        past.sweep_error_pct = {{1.44, -5.01}};
        past.reversed = reversed;
        result = evaluated(kit, past);
        EXPECT_NEAR(result.wopt_error_pct, 5.01, 1e-6);
        EXPECT_GT(result.wopt_error_pct, 5.0);
        EXPECT_NEAR(result.sweeps[0].wopt_error_pct, -5.01, 1e-6);
    }
}

TEST(StudyRun, WorstSweepErrorWhicheverLengthHoldsIt) {
    Kit kit = load_kit("sky130A", root);
    for (bool reversed : {false, true}) {
        Distortion first;
        first.sweep_error_pct = {{1.44, 4.0}, {2.40, 3.0}};
        first.reversed = reversed;
        EXPECT_NEAR(evaluated(kit, first).wopt_error_pct, 4.0, 1e-6);

        Distortion last;
        last.sweep_error_pct = {{1.44, 3.0}, {2.40, -4.0}};
        last.reversed = reversed;
        EXPECT_NEAR(evaluated(kit, last).wopt_error_pct, 4.0, 1e-6);
    }
}

TEST(StudyRun, UnseenPointJustPastBoundFailsInBothOrders) {
    Kit kit = load_kit("sky130A", root);
    for (bool reversed : {false, true}) {
        // 5.3% high against the model is 5.03% of the simulated delay, just past the 5% bound
        auto result = evaluated(kit, {7, 2.4, 1.053, {}, reversed});
        EXPECT_GT(result.fit_error_of_bound, 1.0);
        EXPECT_LT(result.fit_error_of_bound, 1.1);

        // 4.8% low at a held-out length of a fit width stays inside
        result = evaluated(kit, {5, 1.44, 1 / 1.048, {}, reversed});
        EXPECT_LT(result.fit_error_of_bound, 1.0);
        EXPECT_GT(result.fit_error_of_bound, 0.9);
    }
}

TEST(StudyRun, WorstIsTakenWhateverTheOrder) {
    Kit kit = load_kit("sky130A", root);
    auto first = evaluated(kit, {3, 1.44, 1.03, {}, false});
    auto second = evaluated(kit, {3, 1.44, 1.03, {}, true});
    EXPECT_DOUBLE_EQ(first.fit_error_of_bound, second.fit_error_of_bound);
    EXPECT_NEAR(first.fit_error_of_bound, 0.03 / 1.03 / 0.05, 0.02);
}

TEST(StudyRun, MissingSweepResultFails) {
    Kit kit = load_kit("sky130A", root);
    auto data = synthetic(kit);
    for (std::size_t index = 0; index < data.jobs.size(); ++index) {
        if (data.jobs[index].name == "sweep_w4") data.results[index].values.clear();
    }
    EXPECT_THROW(study::evaluate(kit, kit.study_corner("tt_025C_1v62"), data.jobs, data.results), Error);
}

// 0.4 x 0.893 ohm/um x 0.0848 fF/um = 0.4 x 893 ohm/mm x 84.8 fF/mm = 3.029e-11 s/mm^2
TEST(StudyRun, HandC1OfTheLine) {
    EXPECT_NEAR(study::hand_c1(line()), 3.0291e-11, 1e-15);
    wire::PerLength empty = line();
    empty.capacitance_fF_per_um = 0;
    EXPECT_THROW(study::hand_c1(empty), Error);
}

// Study folders and the report

namespace {

struct Written {
    std::filesystem::path folder;
    study::StudyResult result;
};

Written written(const Kit& kit, const std::string& name, const Distortion& distortion = {}) {
    Written out{test::scratch_folder("study-files", name), evaluated(kit, distortion)};
    out.result.c1_hand_s_per_mm2 = study::hand_c1(line());
    study::write_study(out.result, kit, out.folder);
    return out;
}

void replace_in(const std::filesystem::path& file, const std::string& from, const std::string& to) {
    std::string text = read_text(file);
    const auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    write_text(file, text);
}

report::StudyRecord record_of(const Kit& kit) {
    report::StudyRecord record;
    record.run = "a test run";
    record.line = line();
    record.spec_table = "| Row | Status |\n|---|---|\n| wopt_error | met |\n";
    record.plot_folder = "study_sky130A";
    for (const char* corner : {"tt_025C_1v80", "tt_025C_1v62"}) {
        study::StudyResult result = evaluated(kit);
        result.corner = kit.study_corner(corner);
        result.c1_hand_s_per_mm2 = study::hand_c1(line());
        record.corners.push_back(result);
    }
    return record;
}

}  // namespace

TEST(StudyFiles, ReadBackWhatWasWritten) {
    Kit kit = load_kit("sky130A", root);
    Distortion distortion;
    distortion.sweep_error_pct = {{1.44, 3.0}};
    auto study = written(kit, "round", distortion);
    auto back = study::read_study(study.folder);

    const auto& constants = study.result.constants;
    EXPECT_EQ(back.corner.name, "tt_025C_1v62");
    EXPECT_DOUBLE_EQ(back.corner.vdd, 1.62);
    EXPECT_NEAR(back.constants.c1_prime_s_per_mm2, constants.c1_prime_s_per_mm2, 1e-7 * 34.6e-12);
    EXPECT_NEAR(back.constants.c4_s_um_per_mm2, constants.c4_s_um_per_mm2, 1e-7 * 1.1e-12);
    EXPECT_NEAR(back.constants.c5_s_per_mm2_um, constants.c5_s_per_mm2_um, 1e-7 * 0.2e-12);
    EXPECT_NEAR(back.constants.study_wopt_um, constants.study_wopt_um, 1e-6);
    EXPECT_EQ(back.constants.widths_um, constants.widths_um);
    EXPECT_NEAR(back.wopt_error_pct, 3.0, 1e-6);
    ASSERT_EQ(back.sweeps.size(), 2u);
    EXPECT_NEAR(back.sweeps[0].wopt_error_pct, 3.0, 1e-6);
    EXPECT_EQ(back.sweeps[0].minimum.points, study.result.sweeps[0].minimum.points);
    ASSERT_EQ(back.checks.size(), study.result.checks.size());
    EXPECT_EQ(back.checks.back().kind, "delay_at_wopt");
    // checks.csv holds six digits
    EXPECT_NEAR(back.checks.back().simulated_s, study.result.checks.back().simulated_s, 1e-5 * 381e-12);
}

TEST(StudyFiles, MissingOrGarbledFilesFail) {
    Kit kit = load_kit("sky130A", root);
    auto study = written(kit, "garbled");
    replace_in(study.folder / "constants.toml", "c4_s_um_per_mm2 =", "c4_typo =");
    EXPECT_TRUE(test::mentions(test::error_of([&] { study::read_study(study.folder); }),
                               "constants.toml: no number 'c4_s_um_per_mm2'"));

    study = written(kit, "garbled");
    replace_in(study.folder / "constants.toml", "[study_form]", "[study_form");
    EXPECT_TRUE(test::mentions(test::error_of([&] { study::read_study(study.folder); }), "constants.toml:"));

    study = written(kit, "garbled");
    replace_in(study.folder / "checks.csv", "unseen_width,", "unseen_width,x");
    const std::string message = test::error_of([&] { study::read_study(study.folder); });
    EXPECT_TRUE(test::mentions(message, "checks.csv:")) << message;
    EXPECT_TRUE(test::mentions(message, "is not a number")) << message;

    std::filesystem::remove(study.folder / "checks.csv");
    EXPECT_TRUE(test::mentions(test::error_of([&] { study::read_study(study.folder); }), "checks.csv: cannot read"));
    EXPECT_TRUE(test::mentions(test::error_of([&] { study::read_study(study.folder / "absent"); }), "cannot read"));
}

TEST(StudyReport, FiguresSortedBySupply) {
    Kit kit = load_kit("sky130A", root);
    const std::string text = report::study_report(kit, record_of(kit));
    EXPECT_TRUE(test::mentions(text, "generated by `farwire report` from a test run")) << text;
    EXPECT_LT(text.find("| 1.62 | 1.44 |"), text.find("| 1.80 | 1.44 |"));
    EXPECT_TRUE(test::mentions(text, "| wopt_error | met |"));
    EXPECT_TRUE(test::mentions(text, "![](study_sky130A/tau_vs_width_tt_025C_1v62.png)"));
}

TEST(StudyReport, WorstCheckWhicheverComesFirst) {
    Kit kit = load_kit("sky130A", root);
    for (bool reversed : {false, true}) {
        auto record = record_of(kit);
        record.corners.resize(1);
        auto& checks = record.corners[0].checks;
        checks.erase(std::remove_if(checks.begin(), checks.end(),
                                    [](const auto& check) { return check.kind == "unseen_width"; }),
                     checks.end());
        study::Check small{"unseen_width", 3, 1.44, 100e-12, 102e-12, 2.0, 0.4, 0, 0};
        study::Check large{"unseen_width", 20, 2.4, 100e-12, 97e-12, -3.0, 0.6, 0, 0};
        checks.push_back(reversed ? large : small);
        checks.push_back(reversed ? small : large);
        const std::string text = report::study_report(kit, record);
        EXPECT_TRUE(test::mentions(text, "| -3.00% (20 um, 2.40 mm) |")) << text;
    }
}

TEST(StudyReport, IncompleteRecordFails) {
    Kit kit = load_kit("sky130A", root);
    auto record = record_of(kit);
    record.spec_table.clear();
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::study_report(kit, record); }), "no spec table"));

    record = record_of(kit);
    record.corners.back().sweeps.pop_back();
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::study_report(kit, record); }),
                               "tt_025C_1v80 swept other lengths"));

    record = record_of(kit);
    record.corners.clear();
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::study_report(kit, record); }), "no corners"));

    EXPECT_TRUE(test::mentions(test::error_of([&] {
        report::write_study_report(kit, test::scratch_folder("study-files", "empty"), "r", "/tmp");
    }), "no study runs in this signoff folder"));
}
