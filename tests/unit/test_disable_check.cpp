#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "proof/disable_check.hpp"
#include "support.hpp"
#include "three_state.hpp"

using namespace farwire;
using namespace farwire::proof;
using farwire::test::error_of;
using farwire::test::mentions;
namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(FARWIRE_TEST_CASES) / "disable";
const fs::path root = cases.parent_path().parent_path().parent_path();

const Kit& sky130() {
    static const Kit kit = load_kit("sky130A", root);
    return kit;
}

// A point whose written row is `row` (ps) and whose measured delay is `measured` (ps)
DisablePoint point(const std::string& cell, bool zero_to_z, double measured, std::vector<double> row) {
    DisablePoint result;
    result.entry.cell = cell;
    result.entry.zero_to_z = zero_to_z;
    for (double& value : row) value *= 1e-12;
    result.entry.row = row;
    result.reading.delay = measured * 1e-12;
    judge_disable_point(result);
    return result;
}

// The test library written and read back, as the check reads a written library
struct Written {
    fs::path file;
    liberty::Library library;
};

Written written(const liberty::Library& library, const std::string& name) {
    const fs::path file = test::scratch_folder("disable-check", name) / "lib.lib";
    liberty::write_library(file, library);
    return {file, liberty::read_library(file)};
}

// The three-state buffer of the unit tests under a header in pF and ns
liberty::Library test_library() {
    return test::three_state_library(liberty::read_header(cases.parent_path() / "liberty" / "header_pf.lib"));
}

// Waves of a rising input through 0.9 V at 1.5 ns (a ramp from 1 to 2 ns) and a current of
// `before` that falls linearly from `fall_from` to zero at `fall_to`
DisableWaves ramp_waves(double before, double fall_from, double fall_to) {
    DisableWaves waves;
    for (int k = 0; k <= 3000; ++k) {
        const double t = k * 1e-12;
        waves.time.push_back(t);
        waves.input.push_back(t < 1e-9 ? 0 : t > 2e-9 ? 1.8 : 1.8 * (t - 1e-9) / 1e-9);
        const double share = t < fall_from ? 1 : t > fall_to ? 0 : 1 - (t - fall_from) / (fall_to - fall_from);
        waves.current.push_back(before * share);
    }
    return waves;
}

}  // namespace

// The bound is 2% of the written entry, and never less than 1 ps
TEST(DisableCheck, BoundIsTwoPercentOrOnePicosecond) {
    EXPECT_NEAR(disable_bound(411e-12), 8.22e-12, 1e-18);
    EXPECT_NEAR(disable_bound(29.5e-12), 1e-12, 1e-18);
    EXPECT_NEAR(disable_bound(-33.5e-12), 1e-12, 1e-18);
    EXPECT_NEAR(disable_bound(-100e-12), 2e-12, 1e-18);
    EXPECT_NEAR(disable_bound(0), 1e-12, 1e-18);
}

// Just past the bound fails and just inside passes, in both regimes and on a negative entry
TEST(DisableCheck, JustPastAndJustInsideTheBound) {
    // 2% of 411 ps is 8.22 ps
    EXPECT_GT(disable_error_of_bound(411e-12 + 1.01 * 8.22e-12, 411e-12), 1);
    EXPECT_LE(disable_error_of_bound(411e-12 + 0.99 * 8.22e-12, 411e-12), 1);
    EXPECT_GT(disable_error_of_bound(411e-12 - 1.01 * 8.22e-12, 411e-12), 1);
    EXPECT_LE(disable_error_of_bound(411e-12 - 0.99 * 8.22e-12, 411e-12), 1);
    // 1 ps where 2% is less
    EXPECT_GT(disable_error_of_bound(29.5e-12 + 1.01e-12, 29.5e-12), 1);
    EXPECT_LE(disable_error_of_bound(29.5e-12 + 0.99e-12, 29.5e-12), 1);
    EXPECT_GT(disable_error_of_bound(-33.5e-12 - 1.01e-12, -33.5e-12), 1);
    EXPECT_LE(disable_error_of_bound(-33.5e-12 + 0.99e-12, -33.5e-12), 1);
    EXPECT_NEAR(disable_error_of_bound(29.5e-12 + 0.5e-12, 29.5e-12), 0.5, 1e-9);
    EXPECT_TRUE(mentions(error_of([] { disable_error_of_bound(std::nan(""), 29.5e-12); }), "disable delay"));
}

// Between two slews the bound is the specification's, 5% of the measured delay and never less
// than 2 ps; just past it fails and just inside passes, in both regimes and on a negative delay
TEST(DisableCheck, BetweenSlewsBoundIsFivePercentOfTheMeasuredOrTwoPicoseconds) {
    EXPECT_NEAR(between_bound(239.5e-12), 11.975e-12, 1e-18);
    EXPECT_NEAR(between_bound(30e-12), 2e-12, 1e-18);
    EXPECT_NEAR(between_bound(-100.5e-12), 5.025e-12, 1e-18);
    // the bound is of the measured delay, not of the written one: 5% of 300 ps is 15 ps
    EXPECT_LE(between_error_of_bound(300e-12, 314.9e-12), 1);
    EXPECT_GT(between_error_of_bound(300e-12, 315.1e-12), 1);
    EXPECT_LE(between_error_of_bound(300e-12, 285.1e-12), 1);
    EXPECT_GT(between_error_of_bound(300e-12, 284.9e-12), 1);
    // 2 ps where 5% is less
    EXPECT_LE(between_error_of_bound(30e-12, 31.99e-12), 1);
    EXPECT_GT(between_error_of_bound(30e-12, 32.01e-12), 1);
    EXPECT_LE(between_error_of_bound(-9e-12, -10.99e-12), 1);
    EXPECT_GT(between_error_of_bound(-9e-12, -11.01e-12), 1);
    EXPECT_TRUE(mentions(error_of([] { between_error_of_bound(30e-12, std::nan("")); }), "disable delay"));

    // a point between slews is judged by that bound
    DisablePoint between;
    between.entry.between = true;
    between.entry.row = {314.9e-12, 315.1e-12};
    between.reading.delay = 300e-12;
    judge_disable_point(between);
    EXPECT_GT(between.error_of_bound, 1);
    EXPECT_NEAR(between.written, 315.1e-12, 1e-18);
    between.entry.row = {314.9e-12};
    judge_disable_point(between);
    EXPECT_LE(between.error_of_bound, 1);
    // the same row at a slew of the index is held to 2% of the written entry
    between.entry.between = false;
    judge_disable_point(between);
    EXPECT_GT(between.error_of_bound, 1);
}

// A swapped edge and a doubled delay at the points the bench measures are far past the bound
TEST(DisableCheck, SwappedAndDoubledEntriesFail) {
    // the lane at the top slew: 411.0 ps 0 to Z and -33.5 ps 1 to Z
    EXPECT_GT(point("lane", true, 411.0, {-33.5}).error_of_bound, 1);
    EXPECT_GT(point("lane", false, -33.5, {411.0}).error_of_bound, 1);
    EXPECT_GT(point("lane", true, 411.0, {822.0}).error_of_bound, 1);
    EXPECT_GT(point("lane", false, -33.5, {-67.0}).error_of_bound, 1);
    // the kit cell at the first slew, edges 29.5 and 24.6 ps apart
    EXPECT_GT(point("kit", true, 29.5, {24.6}).error_of_bound, 1);
    EXPECT_GT(point("kit", true, 29.5, {59.0}).error_of_bound, 1);
    EXPECT_LE(point("kit", true, 29.5, {29.6}).error_of_bound, 1);
}

// Every load column is held; the one that misses most is named
TEST(DisableCheck, TheWorstColumnOfARowSetsThePoint) {
    const auto judged = point("kit", true, 30, {30.2, 32.5, 29.9});
    EXPECT_NEAR(judged.error_of_bound, 2.5, 1e-9);
    EXPECT_NEAR(judged.written, 32.5e-12, 1e-18);
    DisablePoint empty;
    EXPECT_TRUE(mentions(error_of([&] { judge_disable_point(empty); }), "no written entry"));
}

// The worst point is found whichever order the points come in
TEST(DisableCheck, WorstPointInBothOrders) {
    const auto small = point("kit", true, 29.5, {29.9});    // 0.4
    const auto large = point("lane", false, -33.5, {-32.2}); // 1.3
    EXPECT_EQ(worst_disable_point({small, large}), 1u);
    EXPECT_EQ(worst_disable_point({large, small}), 0u);
    EXPECT_EQ(worst_disable_point({small, large, small}), 1u);
    // equal values: the first
    EXPECT_EQ(worst_disable_point({small, small}), 0u);
    EXPECT_TRUE(mentions(error_of([] { worst_disable_point({}); }), "no disable point"));
}

TEST(DisableCheck, PointsOfTheCommandLine) {
    const auto requests = parse_disable_points("sky130_fd_sc_hd__ebufn_2:first,fw_ebufn_2_serp2880:top");
    ASSERT_EQ(requests.size(), 2u);
    EXPECT_EQ(requests[0].cell, "sky130_fd_sc_hd__ebufn_2");
    EXPECT_EQ(requests[0].at, SlewAt::first);
    EXPECT_EQ(requests[1].cell, "fw_ebufn_2_serp2880");
    EXPECT_EQ(requests[1].at, SlewAt::top);
    EXPECT_EQ(parse_disable_points("a:between").at(0).at, SlewAt::between);
    EXPECT_TRUE(mentions(error_of([] { parse_disable_points("cell"); }), "not CELL:first, CELL:top or CELL:between"));
    EXPECT_TRUE(mentions(error_of([] { parse_disable_points("cell:middle"); }), "not CELL:first, CELL:top or CELL:between"));
    EXPECT_TRUE(mentions(error_of([] { parse_disable_points("a:first,a:between"); }), "named twice"));
    EXPECT_TRUE(mentions(error_of([] { parse_disable_points(","); }), "names no cell"));
    EXPECT_TRUE(mentions(error_of([] { parse_disable_points("a:first,a:top"); }), "named twice"));
}

// The ramp's time between the slew thresholds is the index times the derate
TEST(DisableCheck, RampFromTheThresholdsAndTheDerate) {
    EXPECT_NEAR(disable_ramp_s(100e-12, 0.2, 0.8, 1), 166.6667e-12, 1e-16);
    EXPECT_NEAR(disable_ramp_s(100e-12, 0.1, 0.9, 0.6), 75e-12, 1e-18);
    EXPECT_NEAR(disable_ramp_s(100e-12, 0.3, 0.7, 0.5), 125e-12, 1e-18);
    EXPECT_THROW(disable_ramp_s(100e-12, 0.8, 0.2, 1), Error);
    EXPECT_THROW(disable_ramp_s(0, 0.2, 0.8, 1), Error);
    EXPECT_THROW(disable_ramp_s(100e-12, 0.2, 0.8, 0), Error);
}

TEST(DisableCheck, WavesAsWrdataWritesThem) {
    const auto waves = read_disable_waves(
        " time                v(TE_B)             i(vheld)\n"
        " 0.0e+00  0.0e+00 -3.18e-04\n 1.0e-15  0.0e+00 -3.18e-04 \n 2.0e-15 1.0e-03 -3.17e-04\n",
        "waves.txt");
    ASSERT_EQ(waves.time.size(), 3u);
    EXPECT_DOUBLE_EQ(waves.time[2], 2e-15);
    EXPECT_DOUBLE_EQ(waves.input[2], 1e-3);
    EXPECT_DOUBLE_EQ(waves.current[0], -3.18e-4);
    EXPECT_TRUE(mentions(error_of([] { read_disable_waves("0 0 0\n1 1 1\n", "w.txt"); }), "w.txt:1: no line of vector names"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_waves("time a b\n0 0 0\n1 x 1\n", "w.txt"); }),
                         "w.txt:3: not three numbers"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_waves("time a b\n0 0 0\n1 1\n", "w.txt"); }), "w.txt:3: not three numbers"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_waves("time a b\n1 0 0\n1 1 1\n", "w.txt"); }),
                         "w.txt:3: time does not increase"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_waves("time a b\n0 0 0\n", "w.txt"); }), "fewer than two samples"));
}

TEST(DisableCheck, CrossingsByLinearInterpolation) {
    const std::vector<double> time{0, 1, 2, 3}, y{0, 1, 3, 1};
    EXPECT_DOUBLE_EQ(disable_crossing(time, y, 0.5, true, 0), 0.5);
    EXPECT_DOUBLE_EQ(disable_crossing(time, y, 2, true, 0), 1.5);
    EXPECT_DOUBLE_EQ(disable_crossing(time, y, 2, false, 0), 2.5);
    EXPECT_TRUE(std::isnan(disable_crossing(time, y, 0.5, true, 1)));
    EXPECT_TRUE(std::isnan(disable_crossing(time, y, 4, true, 0)));
    EXPECT_DOUBLE_EQ(disable_value_at(time, y, 2.25), 2.5);
    EXPECT_DOUBLE_EQ(disable_value_at(time, y, 1), 1);
    EXPECT_TRUE(std::isnan(disable_value_at(time, y, 3.5)));
}

// The delay runs from the input's crossing to the current's fall to a tenth, and is negative
// where the current falls first
TEST(DisableCheck, DelayFromTheWaves) {
    // input through 0.9 V at 1.5 ns; current from 1.2 ns to zero at 1.7 ns, a tenth at 1.65 ns
    auto reading = read_disable_delay(ramp_waves(-3e-4, 1.2e-9, 1.7e-9), 0.9, true, 1e-9, "deck.sp");
    EXPECT_NEAR(reading.input_crossing, 1.5e-9, 1e-15);
    EXPECT_NEAR(reading.current_before, -3e-4, 1e-12);
    EXPECT_NEAR(reading.tenth, 1.65e-9, 1e-15);
    EXPECT_NEAR(reading.delay, 150e-12, 1e-15);
    // a tenth at 1.36 ns: 140 ps before the input's threshold
    reading = read_disable_delay(ramp_waves(2e-4, 1.0e-9, 1.4e-9), 0.9, true, 1e-9, "deck.sp");
    EXPECT_NEAR(reading.delay, -140e-12, 1e-15);
    // a threshold of 0.72 V is passed at 1.4 ns
    reading = read_disable_delay(ramp_waves(-3e-4, 1.2e-9, 1.7e-9), 0.72, true, 1e-9, "deck.sp");
    EXPECT_NEAR(reading.delay, 250e-12, 1e-15);

    EXPECT_TRUE(mentions(error_of([] { read_disable_delay(ramp_waves(1e-7, 1.2e-9, 1.7e-9), 0.9, true, 1e-9, "d.sp"); }),
                         "d.sp: 1e-07 A into the held pin before the edge"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_delay(ramp_waves(1e-4, 0.5e-9, 1.7e-9), 0.9, true, 1e-9, "d.sp"); }),
                         "d.sp: the current into the held pin moves before the edge"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_delay(ramp_waves(1e-4, 2.9e-9, 9e-9), 0.9, true, 1e-9, "d.sp"); }),
                         "d.sp: the current into the held pin never fell to a tenth"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_delay(ramp_waves(1e-4, 1.2e-9, 1.7e-9), 0.9, false, 1e-9, "d.sp"); }),
                         "d.sp: the input never falls through 0.9 V"));
    EXPECT_TRUE(mentions(error_of([] { read_disable_delay(ramp_waves(1e-4, 1.2e-9, 1.7e-9), 0.9, true, 5e-9, "d.sp"); }),
                         "d.sp: the waves do not reach the start of the edge"));
}

// The time above a level, by linear interpolation between samples and from a time inside a
// segment: y = {1, 0.12, 0.095, 0.105, 0} at {100, 120, 130, 140, 180} is above 0.1 until 128,
// from 135 to 141.905
TEST(DisableCheck, TimeAboveALevel) {
    const std::vector<double> time{100, 120, 130, 140, 180}, y{1, 0.12, 0.095, 0.105, 0};
    EXPECT_NEAR(disable_time_above(time, y, 0.1, 100), 28 + 6.904762, 1e-6);
    EXPECT_NEAR(disable_time_above(time, y, 0.1, 110), 18 + 6.904762, 1e-6);
    EXPECT_NEAR(disable_time_above(time, y, 0.1, 136), 5.904762, 1e-6);
    EXPECT_NEAR(disable_time_above(time, y, 0.1, 200), 0, 1e-12);
    // a level above every sample, and one below every sample
    EXPECT_NEAR(disable_time_above(time, y, 2, 100), 0, 1e-12);
    EXPECT_NEAR(disable_time_above(time, y, -1, 100), 80, 1e-12);
    EXPECT_TRUE(mentions(error_of([] { disable_time_above({0, 1}, {1}, 0.1, 0); }), "unequal"));
    EXPECT_TRUE(mentions(error_of([] { disable_time_above({0}, {1}, 0.1, 0); }), "too few"));
}

// A shoulder at a tenth: the delay lies between the first and the last crossing. The current
// falls from 1.2 ns to 0.12 of its value at 1.6 ns, 0.095 at 1.7 ns, 0.105 at 1.8 ns and zero at
// 2.2 ns; the input passes 0.9 V at 1.5 ns. Above a tenth from 1 ns: 0.68 + 0.069048 ns.
TEST(DisableCheck, DelayOverAShoulderAtATenth) {
    DisableWaves waves;
    const std::vector<double> at{0, 1.2e-9, 1.6e-9, 1.7e-9, 1.8e-9, 2.2e-9, 3e-9}, share{1, 1, 0.12, 0.095, 0.105, 0, 0};
    for (int k = 0; k <= 3000; ++k) {
        const double t = k * 1e-12;
        waves.time.push_back(t);
        waves.input.push_back(t < 1e-9 ? 0 : t > 2e-9 ? 1.8 : 1.8 * (t - 1e-9) / 1e-9);
        std::size_t j = 1;
        while (j + 1 < at.size() && at[j] < t) ++j;
        waves.current.push_back(-3e-4 * (share[j - 1] + (share[j] - share[j - 1]) * (t - at[j - 1]) / (at[j] - at[j - 1])));
    }
    const auto reading = read_disable_delay(waves, 0.9, true, 1e-9, "deck.sp");
    EXPECT_NEAR(reading.tenth, 1e-9 + 0.68e-9 + 0.0690476e-9, 0.01e-12);
    EXPECT_NEAR(reading.delay, 249.0476e-12, 0.01e-12);
    // the first crossing (1.68 ns) would give 180 ps and the last (1.819 ns) 319 ps
    EXPECT_GT(reading.delay, 180e-12 + 10e-12);
    EXPECT_LT(reading.delay, 319e-12 - 10e-12);

    // a current that ends the waves above a tenth never turned off
    auto rising = waves;
    for (std::size_t k = 2500; k < rising.current.size(); ++k) rising.current[k] = -3e-4 * 0.5;
    EXPECT_TRUE(mentions(error_of([&] { read_disable_delay(rising, 0.9, true, 1e-9, "d.sp"); }),
                         "d.sp: the current into the held pin never fell to a tenth"));
}

// Both edges of the one disable group, at the first or the top slew, with the side state in
// which Z starts at the edge's level
TEST(DisableCheck, EntriesOfTheWrittenLibrary) {
    const auto lib = written(test_library(), "entries");
    auto entries = disable_entries(lib.library, lib.file, {{"fw_ebuf_test", SlewAt::first}});
    ASSERT_EQ(entries.size(), 2u);
    EXPECT_TRUE(entries[0].zero_to_z);
    EXPECT_FALSE(entries[1].zero_to_z);
    for (const auto& entry : entries) {
        EXPECT_EQ(entry.input, "TE_B");
        EXPECT_EQ(entry.output, "Z");
        EXPECT_TRUE(entry.input_rises);
        EXPECT_EQ(entry.slew_index, 0u);
        EXPECT_NEAR(entry.slew, 20e-12, 1e-18);
        EXPECT_GT(entry.line, 0);
        ASSERT_EQ(entry.sides.size(), 1u);
        EXPECT_EQ(entry.sides.at("A"), !entry.zero_to_z);
    }
    EXPECT_NEAR(entries[0].row.at(0), 46e-12, 1e-18);
    EXPECT_NEAR(entries[0].row.at(1), 58e-12, 1e-18);
    EXPECT_NEAR(entries[1].row.at(0), 39e-12, 1e-18);
    EXPECT_LT(entries[0].line, entries[1].line);
    const std::string text = read_text(lib.file);
    EXPECT_NE(text.find("cell_rise"), std::string::npos);

    entries = disable_entries(lib.library, lib.file, {{"fw_ebuf_test", SlewAt::top}});
    ASSERT_EQ(entries.size(), 2u);
    EXPECT_EQ(entries[0].slew_index, 1u);
    EXPECT_NEAR(entries[0].slew, 400e-12, 1e-18);
    EXPECT_NEAR(entries[0].row.at(0), 92e-12, 1e-18);
    EXPECT_NEAR(entries[1].row.at(1), 97e-12, 1e-18);
}

// Between slews, both edges at 0.3, 0.4, 0.5, 0.6 and 0.7 of every interval, each load column
// interpolated linearly in the slew, on a table of three slews whose entries all differ
TEST(DisableCheck, EntriesBetweenSlews) {
    auto library = test_library();
    auto& disable = library.cells[0].pins[2].timings.back();
    for (liberty::Table* table : {&disable.cell_rise, &disable.cell_fall}) {
        table->index_1 = {20e-12, 400e-12, 1400e-12};
        table->values.push_back({0, 0});
    }
    disable.cell_rise.values = {{46e-12, 58e-12}, {92e-12, 104e-12}, {-40e-12, 30e-12}};
    disable.cell_fall.values = {{39e-12, 51e-12}, {85e-12, 97e-12}, {120e-12, 20e-12}};
    const auto lib = written(library, "between");
    const auto entries = disable_entries(lib.library, lib.file, {{"fw_ebuf_test", SlewAt::between}});
    ASSERT_EQ(entries.size(), 20u);    // 2 edges, 2 intervals, 5 shares
    for (const auto& entry : entries) EXPECT_TRUE(entry.between);
    // 0 to Z first: the first interval at 0.3 to 0.7, then the last
    EXPECT_TRUE(entries[0].zero_to_z);
    EXPECT_EQ(entries[0].slew_index, 0u);
    EXPECT_NEAR(entries[0].share, 0.3, 1e-12);
    EXPECT_NEAR(entries[0].slew, 134e-12, 1e-18);
    EXPECT_NEAR(entries[0].row.at(0), 59.8e-12, 1e-18);   // 46 + 0.3 x 46
    EXPECT_NEAR(entries[0].row.at(1), 71.8e-12, 1e-18);   // 58 + 0.3 x 46
    EXPECT_NEAR(entries[1].share, 0.4, 1e-12);
    // the last interval, 400 to 1400 ps, at 0.7: 1100 ps
    EXPECT_EQ(entries[9].slew_index, 1u);
    EXPECT_NEAR(entries[9].share, 0.7, 1e-12);
    EXPECT_NEAR(entries[9].slew, 1100e-12, 1e-18);
    EXPECT_NEAR(entries[9].row.at(0), 92e-12 + 0.7 * -132e-12, 1e-18);   // -0.4 ps
    EXPECT_NEAR(entries[9].row.at(1), 104e-12 + 0.7 * -74e-12, 1e-18);   // 52.2 ps
    // 1 to Z in the last interval at 0.3: 700 ps
    EXPECT_FALSE(entries[15].zero_to_z);
    EXPECT_NEAR(entries[15].slew, 700e-12, 1e-18);
    EXPECT_NEAR(entries[15].row.at(0), 85e-12 + 0.3 * 35e-12, 1e-18);     // 95.5 ps
    EXPECT_NEAR(entries[15].row.at(1), 97e-12 + 0.3 * -77e-12, 1e-18);    // 73.9 ps
    EXPECT_EQ(disable_point_name(entries[15]), "fw_ebuf_test_1_to_z_1_0.3");
    EXPECT_EQ(disable_point_name(entries[17]), "fw_ebuf_test_1_to_z_1_0.5");

    // one slew leaves no point between two
    library = test_library();
    auto& single = library.cells[0].pins[2].timings.back();
    for (liberty::Table* table : {&single.cell_rise, &single.cell_fall}) {
        table->index_1.resize(1);
        table->values.resize(1);
    }
    const auto one = written(library, "between_one");
    EXPECT_TRUE(mentions(error_of([&] { disable_entries(one.library, one.file, {{"fw_ebuf_test", SlewAt::between}}); }),
                         "one slew in the index"));
}

TEST(DisableCheck, EntriesThatAreNotThere) {
    const auto lib = written(test_library(), "absent");
    EXPECT_TRUE(mentions(error_of([&] { disable_entries(lib.library, lib.file, {{"fw_other", SlewAt::first}}); }),
                         "lib.lib: no cell fw_other"));

    auto library = test_library();
    auto& timings = library.cells[0].pins[2].timings;
    timings.pop_back();
    const auto no_disable = written(library, "no_disable");
    EXPECT_TRUE(mentions(error_of([&] { disable_entries(no_disable.library, no_disable.file, {{"fw_ebuf_test", SlewAt::top}}); }),
                         "cell fw_ebuf_test pin Z has no three_state_disable group"));

    library = test_library();
    library.cells[0].pins[2].timings.push_back(library.cells[0].pins[2].timings.back());
    const auto twice = written(library, "twice");
    EXPECT_TRUE(mentions(error_of([&] { disable_entries(twice.library, twice.file, {{"fw_ebuf_test", SlewAt::top}}); }),
                         "has more than one three_state_disable group"));

    library = test_library();
    library.cells[0].pins[2].three_state.clear();
    library.cells[0].pins[2].timings.resize(1);
    const auto plain = written(library, "plain");
    EXPECT_TRUE(mentions(error_of([&] { disable_entries(plain.library, plain.file, {{"fw_ebuf_test", SlewAt::top}}); }),
                         "has no three-state output"));
}

TEST(DisableCheck, DeckPlaceholders) {
    EXPECT_EQ(fill_disable_deck("a @X@ b @Y_Z@ @X@", {{"X", "1"}, {"Y_Z", "2"}}, "t.sp"), "a 1 b 2 1");
    EXPECT_TRUE(mentions(error_of([] { fill_disable_deck("a @X@ @W@", {{"X", "1"}}, "t.sp"); }), "t.sp: @W@ is given no value"));
    EXPECT_TRUE(mentions(error_of([] { fill_disable_deck("a @X@", {{"X", "1"}, {"V", "2"}}, "t.sp"); }), "t.sp: has no @V@"));
}

// The deck of tests/cases/disable on a behavioural buffer whose current falls linearly with
// TE_B, under a header whose thresholds and derate are not the usual ones: a 400 ps index
// value is 0.6 x 400 ps between 10% and 90%, a 300 ps ramp, and TE_B passes its 40% threshold
// 120 ps in. Pulling down, the current reaches a tenth at 90% of the swing (270 ps): 150 ps.
// Pulling up it reaches it at 45% (135 ps): 15 ps.
TEST(DisableCheck, SecondDeckOnABehaviouralBuffer) {
    auto library = test_library();
    auto& disable = library.cells[0].pins[2].timings.back();
    disable.cell_rise.values[1] = {151.5e-12, 151.5e-12};  // 1.5 ps off, 0.495 of its 3.03 ps bound
    disable.cell_fall.values[1] = {15.2e-12, 15.2e-12};    // 0.2 ps off, 0.2 of its 1 ps bound
    const auto lib = written(library, "behavioural");
    // the writer holds the header's text to its values, so the thresholds change once read
    auto read = lib.library;
    read.header.slew_lower_rise = 0.1;
    read.header.slew_upper_rise = 0.9;
    read.header.slew_lower_fall = 0.3;
    read.header.slew_upper_fall = 0.7;
    read.header.slew_derate = 0.6;
    read.header.input_threshold_rise = 0.4;
    read.header.input_threshold_fall = 0.6;
    const auto entries = disable_entries(read, lib.file, {{"fw_ebuf_test", SlewAt::top}});

    const fs::path folder = test::scratch_folder("disable-check", "behavioural-runs");
    DisableSetup setup;
    setup.deck = cases / "disable.sp";
    setup.netlists = cases / "netlists";
    setup.header = folder / "header.spice";
    write_text(setup.header, "* test corner\n.param vdd=1.8\n");
    setup.out = folder / "runs";
    setup.vdd = 1.8;
    setup.jobs = 2;
    const auto points = check_disables(sky130(), read, entries, setup);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_NEAR(points[0].reading.input_crossing - 0.3e-9, 120e-12, 0.01e-12);
    EXPECT_NEAR(points[0].reading.delay, 150e-12, 0.05e-12);
    EXPECT_NEAR(points[1].reading.delay, 15e-12, 0.05e-12);
    EXPECT_NEAR(points[0].error_of_bound, 0.495, 0.02);
    EXPECT_NEAR(points[1].error_of_bound, 0.2, 0.06);
    EXPECT_EQ(worst_disable_point(points), 0u);
    const std::string summary = disable_summary(points, lib.file, "tt_025C_1v80");
    EXPECT_TRUE(mentions(summary, "[worst]\nerror_of_bound = "));
    EXPECT_TRUE(mentions(summary, "edge = \"0 to Z\""));
    EXPECT_TRUE(mentions(summary, "sides = \"A=1\""));
}

// A missing deck or netlist stops the check before any run
TEST(DisableCheck, MissingDeckOrNetlist) {
    const auto lib = written(test_library(), "missing");
    const auto entries = disable_entries(lib.library, lib.file, {{"fw_ebuf_test", SlewAt::first}});
    const fs::path folder = test::scratch_folder("disable-check", "missing-runs");
    DisableSetup setup;
    setup.deck = cases / "disable.sp";
    setup.netlists = folder;
    setup.header = folder / "header.spice";
    write_text(setup.header, "* test corner\n");
    setup.out = folder / "runs";
    setup.vdd = 1.8;
    EXPECT_TRUE(mentions(error_of([&] { check_disables(sky130(), lib.library, entries, setup); }),
                         "fw_ebuf_test.sp: no such netlist"));
    setup.netlists = cases / "netlists";
    setup.deck = folder / "none.sp";
    EXPECT_TRUE(mentions(error_of([&] { check_disables(sky130(), lib.library, entries, setup); }), "none.sp: no such deck"));
    EXPECT_FALSE(fs::exists(folder / "runs"));
}
