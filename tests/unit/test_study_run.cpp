#include <gtest/gtest.h>

#include <cmath>

#include "common/error.hpp"
#include "kit/kit.hpp"
#include "study/ring.hpp"
#include "study/run.hpp"

using namespace farwire;

namespace {

const std::filesystem::path cases = FARWIRE_TEST_CASES;
const std::filesystem::path root = cases.parent_path().parent_path();

// Constants near the sky130A study at 1.8 V
study::Constants known() {
    study::Constants constants;
    constants.c0_s = 22e-12;
    constants.c1_s_per_mm2 = 30e-12;
    constants.c2_s_um_per_mm = 340e-12;
    constants.c3_s_per_mm_um = 2.8e-12;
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

// Synthetic results for every deck of the plan, taken from the model itself plus an
// optional error at one serpentine point.
struct Synthetic {
    std::vector<spice::Job> jobs;
    std::vector<spice::Result> results;
};

Synthetic synthetic(const Kit& kit, double width_um, double length_mm, double factor, bool reversed) {
    Synthetic out;
    const Corner& corner = kit.study_corner("tt_025C_1v80");
    out.jobs = study::study_jobs(kit, line(), corner, "* corner\n", root / "decks");
    if (reversed) std::reverse(out.jobs.begin(), out.jobs.end());
    study::Constants constants = known();
    for (const auto& job : out.jobs) {
        spice::Result result;
        double width = std::stod(job.name.substr(job.name.find("_w") + 2));
        bool comb = job.name.rfind("comb", 0) == 0;
        for (const auto& name : job.expected) {
            double length = std::stod(name.substr(4)) / 1000;
            double tau = comb ? constants.c0_s + constants.c2_s_um_per_mm * length / width
                              : study::model_tau(constants, width, length);
            if (!comb && std::fabs(width - width_um) < 1e-9 && std::fabs(length - length_mm) < 1e-9) tau *= factor;
            result.values[name] = tau;
        }
        out.results.push_back(result);
    }
    return out;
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
        EXPECT_NE(job.deck.find(".include corner.spice"), std::string::npos) << job.name;
        EXPECT_EQ(job.deck.find(" m="), std::string::npos) << job.name;
        EXPECT_EQ(job.files.at("corner.spice"), "* corner\n");
    }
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
    auto data = synthetic(kit, 0, 0, 1, false);
    auto result = study::evaluate(kit, kit.study_corner("tt_025C_1v80"), data.jobs, data.results);
    EXPECT_NEAR(result.constants.wopt_um, std::sqrt(340.0 / 2.8), 1e-6);
    EXPECT_LT(result.fit_error_of_bound, 1e-6);
    EXPECT_LT(result.wopt_error_pct, 0.5);
}

TEST(StudyRun, UnseenPointJustPastBoundFailsInBothOrders) {
    Kit kit = load_kit("sky130A", root);
    for (bool reversed : {false, true}) {
        // 5.3% high against the model is 5.03% of the simulated delay, just past the 5% bound
        auto high = synthetic(kit, 7, 2.4, 1.053, reversed);
        auto result = study::evaluate(kit, kit.study_corner("tt_025C_1v80"), high.jobs, high.results);
        EXPECT_GT(result.fit_error_of_bound, 1.0);
        EXPECT_LT(result.fit_error_of_bound, 1.1);

        // 4.8% low at a held-out length of a fit width stays inside
        auto low = synthetic(kit, 5, 1.44, 1 / 1.048, reversed);
        result = study::evaluate(kit, kit.study_corner("tt_025C_1v80"), low.jobs, low.results);
        EXPECT_LT(result.fit_error_of_bound, 1.0);
        EXPECT_GT(result.fit_error_of_bound, 0.9);
    }
}

TEST(StudyRun, WorstIsTakenWhateverTheOrder) {
    Kit kit = load_kit("sky130A", root);
    auto one = synthetic(kit, 3, 1.44, 1.03, false);
    auto other = synthetic(kit, 3, 1.44, 1.03, true);
    auto first = study::evaluate(kit, kit.study_corner("tt_025C_1v80"), one.jobs, one.results);
    auto second = study::evaluate(kit, kit.study_corner("tt_025C_1v80"), other.jobs, other.results);
    EXPECT_DOUBLE_EQ(first.fit_error_of_bound, second.fit_error_of_bound);
    EXPECT_NEAR(first.fit_error_of_bound, 0.03 / 1.03 / 0.05, 0.02);
}

TEST(StudyRun, MissingSweepResultFails) {
    Kit kit = load_kit("sky130A", root);
    auto data = synthetic(kit, 0, 0, 1, false);
    for (std::size_t index = 0; index < data.jobs.size(); ++index) {
        if (data.jobs[index].name == "sweep_w4") data.results[index].values.clear();
    }
    EXPECT_THROW(study::evaluate(kit, kit.study_corner("tt_025C_1v80"), data.jobs, data.results), Error);
}

// 0.4 x 0.893 ohm/um x 0.0848 fF/um = 0.4 x 893 ohm/mm x 84.8 fF/mm = 3.029e-11 s/mm^2
TEST(StudyRun, HandC1OfTheLine) {
    EXPECT_NEAR(study::hand_c1(line()), 3.0291e-11, 1e-15);
    wire::PerLength empty = line();
    empty.capacitance_fF_per_um = 0;
    EXPECT_THROW(study::hand_c1(empty), Error);
}
