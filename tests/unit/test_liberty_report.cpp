#include <gtest/gtest.h>

#include <cmath>

#include "common/error.hpp"
#include "report/liberty_report.hpp"
#include "support.hpp"

using namespace farwire;

namespace {

const std::filesystem::path cases = std::filesystem::path(FARWIRE_TEST_CASES) / "reference";

// A table that is linear in slew and load, which bilinear lookup reproduces exactly
liberty::Table linear(double base, double per_slew, double per_farad) {
    liberty::Table table;
    table.index_1 = {10e-12, 100e-12, 1e-9};
    table.index_2 = {1e-15, 10e-15};
    for (double slew : table.index_1) {
        std::vector<double> row;
        for (double load : table.index_2) row.push_back(base + per_slew * slew + per_farad * load);
        table.values.push_back(row);
    }
    return table;
}

liberty::Cell lane() {
    liberty::Cell cell;
    cell.name = "fw_test_serp2880";
    liberty::Pin input;
    input.name = "A";
    input.direction = "input";
    input.rise_capacitance = 5e-15;
    input.fall_capacitance = 3e-15;
    liberty::Pin output;
    output.name = "Y";
    output.direction = "output";
    liberty::Timing timing;
    timing.related_pin = "A";
    timing.sense = "negative_unate";
    timing.cell_fall = linear(100e-12, 0.1, 2e3);          // 2 ps/fF
    timing.cell_rise = linear(200e-12, 0.2, 1e3);          // 1 ps/fF
    timing.fall_transition = linear(40e-12, 0.5, 0);
    timing.rise_transition = linear(60e-12, 0.25, 0);
    output.timings.push_back(timing);
    cell.pins = {input, output};
    return cell;
}

}  // namespace

// Own slew: s_f = 40 + 0.5 s_r and s_r = 60 + 0.25 s_f give s_r = 70 / 0.875 = 80 ps and s_f = 80 ps.
// Input rising into the next input falling (3 fF): 100 + 0.1 x 80 + 2 x 3 = 114 ps.
// Input falling into the next input rising (5 fF): 200 + 0.2 x 80 + 1 x 5 = 221 ps. Mean 167.5 ps.
TEST(LibertyReport, ChainStageByHand) {
    const auto stage = report::chain_stage(lane());
    EXPECT_NEAR(stage.rise_slew, 80e-12, 1e-16);
    EXPECT_NEAR(stage.fall_slew, 80e-12, 1e-16);
    EXPECT_NEAR(stage.stage_delay, 167.5e-12, 1e-16);
    EXPECT_GT(stage.iterations, 1);
}

TEST(LibertyReport, ChainOutsideTheTablesFails) {
    auto cell = lane();
    cell.pins[0].rise_capacitance = 11e-15;
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::chain_stage(cell); }), "fw_test_serp2880: chain lookup"));
    cell = lane();
    cell.pins[1].timings[0].sense = "positive_unate";
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::chain_stage(cell); }), "one inverting arc"));
}

TEST(LibertyReport, FittedMinimum) {
    std::vector<std::pair<double, double>> points;
    for (double width : {2.0, 5.0, 10.0, 15.0, 30.0}) points.emplace_back(width, 20 + 400 / width + 3 * width);
    EXPECT_NEAR(report::fitted_minimum(points), std::sqrt(400.0 / 3.0), 1e-9);

    std::vector<std::pair<double, double>> falling;
    for (double width : {2.0, 5.0, 10.0, 15.0, 30.0}) falling.emplace_back(width, 20 + 400 / width);
    EXPECT_EQ(report::fitted_minimum(falling), 0);
    EXPECT_THROW(report::fitted_minimum({{2, 1}, {5, 1}}), Error);
}

// (11 - 10) / 10 = +10%, (18 - 20) / 20 = -10%, 0%
TEST(LibertyReport, ReferenceErrors) {
    const auto errors = report::reference_errors(cases / "good.csv");
    ASSERT_EQ(errors.size(), 3u);
    EXPECT_NEAR(errors[0], 10, 1e-12);
    EXPECT_NEAR(errors[1], -10, 1e-12);
    EXPECT_NEAR(errors[2], 0, 1e-12);
    EXPECT_EQ(report::reference_errors(cases / "good_crlf.csv"), errors);
    EXPECT_TRUE(test::mentions(test::error_of([] { report::reference_errors(cases / "garbled.csv"); }), "garbled.csv:3"));
    EXPECT_TRUE(test::mentions(test::error_of([] { report::reference_errors(cases / "header.csv"); }),
                               "header.csv:1: expected the header"));
    EXPECT_TRUE(test::mentions(test::error_of([] { report::reference_errors(cases / "absent.csv"); }), "cannot read"));
}

TEST(LibertyReport, MedianWhateverTheOrder) {
    EXPECT_DOUBLE_EQ(report::median({3, 1, 2}), 2);
    EXPECT_DOUBLE_EQ(report::median({1, 2, 3}), 2);
    EXPECT_DOUBLE_EQ(report::median({4, 1, 3, 2}), 2.5);
    EXPECT_DOUBLE_EQ(report::median({1, 2, 3, 4}), 2.5);
    EXPECT_THROW(report::median({}), Error);
}
