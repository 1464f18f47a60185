#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>

#include "char/cells.hpp"
#include "char/characterise.hpp"
#include "char/three_state.hpp"
#include "char/grid.hpp"
#include "char/logic.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
#include "spice/pool.hpp"
#include "support.hpp"

using namespace farwire;
using namespace farwire::characterise;

namespace {

const std::filesystem::path cases = FARWIRE_TEST_CASES;
const std::filesystem::path root = cases.parent_path().parent_path();

wire::PerLength met1() {
    wire::PerLength values;
    values.layer = "met1";
    values.width_um = 0.14;
    values.resistance_ohm_per_um = 0.8929;
    values.capacitance_fF_per_um = 0.08476;
    return values;
}

std::vector<std::vector<double>> table_of(double (*f)(double, double), const std::vector<double>& slews,
                                          const std::vector<double>& loads) {
    std::vector<std::vector<double>> table;
    for (double slew : slews) {
        std::vector<double> row;
        for (double load : loads) row.push_back(f(slew, load));
        table.push_back(row);
    }
    return table;
}

}  // namespace

// Functions and arcs

TEST(CharLogic, MuxFunction) {
    Function mux("(A0&!S) | (A1&S)", {"A0", "A1", "S"});
    EXPECT_TRUE(mux({{"A0", true}, {"A1", false}, {"S", false}}));
    EXPECT_FALSE(mux({{"A0", true}, {"A1", false}, {"S", true}}));
    EXPECT_TRUE(mux({{"A0", false}, {"A1", true}, {"S", true}}));
    Function other("A' + B * 0 ^ 1", {"A", "B"});
    EXPECT_FALSE(other({{"A", true}, {"B", false}}));   // !A | (B & (0 ^ 1))
    EXPECT_TRUE(other({{"A", true}, {"B", true}}));
}

// Liberty reads A&B^C as A&(B^C): at A=0 B=0 C=1 that is 0, where (A&B)^C would be 1,
// and A then has only a positive arc.
TEST(CharLogic, XorBindsTighterThanAnd) {
    Function function("A&B^C", {"A", "B", "C"});
    EXPECT_FALSE(function({{"A", false}, {"B", false}, {"C", true}}));
    EXPECT_TRUE(function({{"A", true}, {"B", false}, {"C", true}}));
    const auto arcs = arcs_of(function, {"A", "B", "C"});
    ASSERT_FALSE(arcs.empty());
    EXPECT_EQ(arcs[0].input, "A");
    EXPECT_EQ(arcs[0].sense, "positive_unate");
    EXPECT_NE(arcs[1].input, "A");
}

TEST(CharLogic, GarbledFunctionsFail) {
    EXPECT_TRUE(test::mentions(test::error_of([] { Function("(!A", {"A"}); }), "missing ')'"));
    EXPECT_TRUE(test::mentions(test::error_of([] { Function("!B", {"A"}); }), "B is not an input"));
    EXPECT_TRUE(test::mentions(test::error_of([] { Function("A $ A", {"A"}); }), "unexpected"));
    EXPECT_TRUE(test::mentions(test::error_of([] { Function("A &", {"A"}); }), "ends early"));
}

TEST(CharLogic, InverterHasOneNegativeArc) {
    const auto arcs = arcs_of(Function("(!A)", {"A"}), {"A"});
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].sense, "negative_unate");
    ASSERT_EQ(arcs[0].side_states.size(), 1u);
    EXPECT_TRUE(arcs[0].side_states[0].empty());
}

TEST(CharLogic, MuxSelectHasBothSenses) {
    const auto arcs = arcs_of(Function("(A0&!S) | (A1&S)", {"A0", "A1", "S"}), {"A0", "A1", "S"});
    ASSERT_EQ(arcs.size(), 4u);
    EXPECT_EQ(arcs[0].input, "A0");
    EXPECT_EQ(arcs[0].sense, "positive_unate");
    ASSERT_EQ(arcs[0].side_states.size(), 2u);   // S=0 with A1 either way
    for (const auto& state : arcs[0].side_states) EXPECT_FALSE(state.at("S"));
    EXPECT_EQ(arcs[2].input, "S");
    EXPECT_EQ(arcs[2].sense, "positive_unate");
    ASSERT_EQ(arcs[2].side_states.size(), 1u);
    EXPECT_FALSE(arcs[2].side_states[0].at("A0"));
    EXPECT_TRUE(arcs[2].side_states[0].at("A1"));
    EXPECT_EQ(arcs[3].sense, "negative_unate");
    EXPECT_TRUE(arcs[3].side_states[0].at("A0"));
    EXPECT_FALSE(arcs[3].side_states[0].at("A1"));
}

TEST(CharLogic, InputThatNeverMovesTheOutputFails) {
    EXPECT_TRUE(test::mentions(test::error_of([] { arcs_of(Function("A | !A | B", {"A", "B"}), {"A", "B"}); }),
                               "never moves the output"));
}

// Grid

TEST(CharGrid, GeometricIndex) {
    const auto index = geometric(0.01e-9, 2.56e-9, 9);
    ASSERT_EQ(index.size(), 9u);
    EXPECT_DOUBLE_EQ(index.front(), 0.01e-9);
    EXPECT_DOUBLE_EQ(index.back(), 2.56e-9);
    EXPECT_NEAR(index[1], 0.02e-9, 1e-21);   // ratio 2
    EXPECT_THROW(geometric(1, 1, 8), Error);
    EXPECT_THROW(geometric(0, 1, 8), Error);
    EXPECT_THROW(geometric(1, 2, 1), Error);
    EXPECT_EQ(centres({1, 3, 7}), (std::vector<double>{2, 5}));
}

// The bound is 4% of the simulated centre or 1.6 ps, whichever is larger: 40 ps is the crossover.
// Against a bilinear 100 ps, a miss of 3.99% of the simulated value is 100 / 0.9601 = 104.156 ps
// and one of 4.01% is 100 / 0.9599 = 104.178 ps; below, 100 / 1.0399 and 100 / 1.0401.
TEST(CharGrid, CentreJustInsideAndJustPastTheBound) {
    const std::vector<std::vector<double>> grid = {{100e-12, 100e-12}, {100e-12, 100e-12}};
    EXPECT_TRUE(centre_misses(grid, {{100e-12 / 0.9601}}).empty());
    EXPECT_EQ(centre_misses(grid, {{100e-12 / 0.9599}}).size(), 1u);
    EXPECT_TRUE(centre_misses(grid, {{100e-12 / 1.0399}}).empty());
    EXPECT_EQ(centre_misses(grid, {{100e-12 / 1.0401}}).size(), 1u);

    // at 20 ps the 1.6 ps floor holds
    const std::vector<std::vector<double>> fast = {{20e-12, 20e-12}, {20e-12, 20e-12}};
    EXPECT_TRUE(centre_misses(fast, {{21.59e-12}}).empty());
    EXPECT_EQ(centre_misses(fast, {{21.61e-12}}).size(), 1u);
    EXPECT_TRUE(centre_misses(fast, {{18.41e-12}}).empty());
    EXPECT_EQ(centre_misses(fast, {{18.39e-12}}).size(), 1u);
    EXPECT_DOUBLE_EQ(centre_bound(40e-12), 1.6e-12);
    EXPECT_DOUBLE_EQ(centre_bound(-50e-12), 2e-12);
}

TEST(CharGrid, WorstCentreWhicheverComesFirst) {
    const std::vector<std::vector<double>> grid = {{10e-12, 10e-12, 10e-12}, {10e-12, 10e-12, 10e-12}};
    // misses of 0.8 ps and 1.2 ps against a 1.6 ps bound
    EXPECT_NEAR(worst_centre_ratio(grid, {{10.8e-12, 11.2e-12}}), 0.75, 1e-9);
    EXPECT_NEAR(worst_centre_ratio(grid, {{11.2e-12, 10.8e-12}}), 0.75, 1e-9);
    const auto misses = centre_misses(grid, {{12e-12, 11.7e-12}});
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_EQ(misses[0].load_interval, 0u);
    EXPECT_EQ(misses[1].load_interval, 1u);
}

TEST(CharGrid, BadGridsFail) {
    EXPECT_THROW(centre_misses({{1, 2}}, {}), Error);
    EXPECT_THROW(centre_misses({{1, 2}, {1}}, {{1}}), Error);
    EXPECT_THROW(centre_misses({{1, 2}, {1, NAN}}, {{1}}), Error);
    EXPECT_THROW(centre_misses({{1, 2}, {1, 2}}, {{NAN}}), Error);
    EXPECT_THROW(split({1, 2}, {1}), Error);
}

TEST(CharGrid, SplitAddsMiddles) {
    EXPECT_EQ(split({1, 2, 4, 8}, {0, 2}), (std::vector<double>{1, 1.5, 2, 4, 6, 8}));
    // a middle of the split index equals the centre the check simulated, bit for bit
    const std::vector<double> index = {0.01e-9, 0.0237e-9, 0.0561e-9};
    EXPECT_EQ(split(index, {1})[2], centres(index)[1]);
}

TEST(CharGrid, SplitsTheAxisThatCurves) {
    const std::vector<double> slews = {1, 2, 3, 4};
    const std::vector<double> loads = {1, 2, 3, 4};
    const auto along_slew = table_of([](double s, double l) { return s * s + l; }, slews, loads);
    Miss miss{1, 1, 0, 0.25, 0};   // (s^2)'' = 2, h = 1: 2 / 8 = 0.25
    Axes axes = split_axes(along_slew, slews, loads, miss);
    EXPECT_TRUE(axes.slew);
    EXPECT_FALSE(axes.load);

    const auto along_load = table_of([](double s, double l) { return s + l * l; }, slews, loads);
    axes = split_axes(along_load, slews, loads, miss);
    EXPECT_FALSE(axes.slew);
    EXPECT_TRUE(axes.load);

    const auto both = table_of([](double s, double l) { return s * s + l * l; }, slews, loads);
    miss.simulated = 0.5;
    axes = split_axes(both, slews, loads, miss);
    EXPECT_TRUE(axes.slew);
    EXPECT_TRUE(axes.load);
}

TEST(CharGrid, SplitsOnlyAnAxisWithAUsefulShare) {
    const std::vector<double> slews = {1, 2, 3, 4};
    const std::vector<double> loads = {1, 2, 3, 4};
    // slew costs 0.01 x 2 / 8 = 0.0025, load 0.02 x 2 / 8 = 0.005, against a miss of 0.25
    const auto faint = table_of([](double s, double l) { return 0.01 * s * s + 0.02 * l * l; }, slews, loads);
    Axes axes = split_axes(faint, slews, loads, {1, 1, 0, 0.25, 0});
    EXPECT_FALSE(axes.slew);
    EXPECT_TRUE(axes.load);
    const auto faint_slew = table_of([](double s, double l) { return 0.02 * s * s + 0.01 * l * l; }, slews, loads);
    axes = split_axes(faint_slew, slews, loads, {1, 1, 0, 0.25, 0});
    EXPECT_TRUE(axes.slew);
    EXPECT_FALSE(axes.load);
    // load explains 0.3 of the miss and slew 0.02: load alone
    const auto mostly_load = table_of([](double s, double l) { return 0.02 * s * s + 0.3 * l * l; }, slews, loads);
    axes = split_axes(mostly_load, slews, loads, {1, 1, 0, 0.25, 0});
    EXPECT_FALSE(axes.slew);
    EXPECT_TRUE(axes.load);
}

// A table of the slew alone: an interval whose centre misses the mean of its ends by more than
// 4% of the smallest magnitude among its ends and centre, or 1.6 ps, is split, every other
// interval is kept, and the worst comes from any table in either order
TEST(CharGrid, SlewTablesSplitTheIntervalsThatMiss) {
    const std::vector<double> slews = {0.1e-9, 1e-9, 3e-9, 8e-9};
    // Centres at 0.55, 2 and 5.5 ns. The first holds (1.5 ps against 4% of 100 ps), the second
    // misses just past it (4.1 ps), and the third passes through zero, from +57 to -764 ps: its
    // centre misses by 9.5 ps, inside 4% of its own 363 ps but past 4% of 57 ps (2.28 ps).
    const SlewTable first{{100e-12, 300e-12, 100e-12, 100e-12}, {198.5e-12, 204.1e-12, 100e-12}};
    SlewStep step = refine_slews(slews, {first});
    EXPECT_FALSE(step.settled);
    EXPECT_EQ(step.slews, (std::vector<double>{0.1e-9, 1e-9, 2e-9, 3e-9, 8e-9}));
    EXPECT_NEAR(step.worst, 4.1 / 4, 1e-9);
    const SlewTable through_zero{{10e-12, 10e-12, 57e-12, -764e-12}, {10e-12, 33.5e-12, -363e-12}};
    step = refine_slews(slews, {through_zero});
    EXPECT_EQ(step.slews, (std::vector<double>{0.1e-9, 1e-9, 3e-9, centres(slews)[2], 8e-9}));
    EXPECT_NEAR(step.worst, 9.5 / 2.28, 1e-9);
    // just inside there: 2.2 ps
    step = refine_slews(slews, {SlewTable{{10e-12, 10e-12, 57e-12, -764e-12}, {10e-12, 33.5e-12, -351.3e-12}}});
    EXPECT_TRUE(step.settled);
    // both tables, in both orders
    for (const auto& tables : {std::vector<SlewTable>{first, through_zero}, std::vector<SlewTable>{through_zero, first}}) {
        step = refine_slews(slews, tables);
        EXPECT_EQ(step.slews, (std::vector<double>{0.1e-9, 1e-9, 2e-9, 3e-9, centres(slews)[2], 8e-9}));
        EXPECT_NEAR(step.worst, 9.5 / 2.28, 1e-9);
    }
    // every centre within its bound: settled, the index as it came; 1 ps against the 1.6 ps floor
    const SlewTable smooth{{10e-12, 20e-12, 30e-12, 40e-12}, {15.5e-12, 25e-12, 34e-12}};
    step = refine_slews(slews, {smooth});
    EXPECT_TRUE(step.settled);
    EXPECT_EQ(step.slews, slews);
    EXPECT_NEAR(step.worst, 1.0 / 1.6, 1e-9);

    EXPECT_THROW(refine_slews(slews, {}), Error);
    EXPECT_THROW(refine_slews(slews, {SlewTable{{1, 2, 3}, {1, 2}}}), Error);
    EXPECT_THROW(refine_slews(slews, {SlewTable{{1, 2, 3, 4}, {1, 2}}}), Error);
    EXPECT_THROW(refine_slews(slews, {SlewTable{{1, 2, NAN, 4}, {1, 2, 3}}}), Error);
}

namespace {

// Refines an analytic table from a 3 by 3 grid until it settles, passes 24 points or has run
// ten rounds; -1 where it never settles
int rounds_to_settle(double (*f)(double, double), std::size_t* points) {
    std::vector<double> slews = {0.01, 1.0, 2.0}, loads = {1, 50, 100};
    for (int round = 1; round <= 10; ++round) {
        Sample table{table_of(f, slews, loads), table_of(f, centres(slews), centres(loads))};
        const Step step = refine_step(slews, loads, {table});
        *points = std::max(step.slews.size(), step.loads.size());
        if (step.settled) return round;
        if (*points > 24) return -1;
        slews = step.slews;
        loads = step.loads;
    }
    return -1;
}

}  // namespace

TEST(CharGrid, RefinementSettlesOnASmoothTableAndNotOnAStep) {
    std::size_t points = 0;
    // delay in s against slew in ns and load in fF
    const int smooth = rounds_to_settle([](double s, double l) { return 1e-12 * (20 + 30 * s * s + 2 * l); }, &points);
    EXPECT_GT(smooth, 1);
    EXPECT_LE(points, 24u);
    const int step = rounds_to_settle([](double s, double l) { return 1e-12 * (20 + (s > 1.3 ? 100 : 0) + l); }, &points);
    EXPECT_EQ(step, -1);
}

// Without refinement a fresh 7 by 7 grid asks for its 49 points and none of the 36 centres.
TEST(CharGrid, NoCentrePointWithoutRefinement) {
    const auto slews = geometric(10e-12, 2.8e-9, 7);
    const auto loads = geometric(1e-15, 400e-15, 7);
    const auto plain = grid_points(slews, loads, false);
    ASSERT_EQ(plain.size(), 49u);
    for (const auto& [slew, load] : plain) {
        EXPECT_NE(std::find(slews.begin(), slews.end(), slew), slews.end());
        EXPECT_NE(std::find(loads.begin(), loads.end(), load), loads.end());
    }
    const auto refined = grid_points(slews, loads, true);
    ASSERT_EQ(refined.size(), 85u);
    const auto centre_slews = centres(slews);
    for (std::size_t k = 49; k < refined.size(); ++k)
        EXPECT_NE(std::find(centre_slews.begin(), centre_slews.end(), refined[k].first), centre_slews.end());
}

// Rows stay whole and in slew order: rows of 8 go three to a deck of 24, a row of 25 is one deck
// on its own, rows of 7 go four to a deck (28), and what is left makes a last, smaller deck.
TEST(CharGrid, DeckPointsGatherWholeRows) {
    auto rows_of = [](std::vector<std::size_t> sizes) {
        std::map<double, std::vector<double>> rows;
        for (std::size_t row = 0; row < sizes.size(); ++row)
            for (std::size_t k = 0; k < sizes[row]; ++k) rows[1e-12 * (row + 1)].push_back(1e-15 * (k + 1));
        return rows;
    };
    auto sizes_of = [](const std::vector<std::vector<std::pair<double, double>>>& decks) {
        std::vector<std::size_t> sizes;
        for (const auto& deck : decks) sizes.push_back(deck.size());
        return sizes;
    };
    EXPECT_EQ(sizes_of(deck_points(rows_of({8, 8, 8, 8, 8, 8, 8}), 24)), (std::vector<std::size_t>{24, 24, 8}));
    EXPECT_EQ(sizes_of(deck_points(rows_of({25, 25}), 24)), (std::vector<std::size_t>{25, 25}));
    EXPECT_EQ(sizes_of(deck_points(rows_of({7, 7, 7, 7, 7}), 24)), (std::vector<std::size_t>{28, 7}));
    EXPECT_EQ(sizes_of(deck_points(rows_of({23}), 24)), (std::vector<std::size_t>{23}));
    EXPECT_EQ(sizes_of(deck_points(rows_of({24, 1}), 24)), (std::vector<std::size_t>{24, 1}));
    EXPECT_TRUE(deck_points({}, 24).empty());

    // every point once, in slew order, each row inside one deck
    const auto decks = deck_points(rows_of({8, 8, 8, 8}), 24);
    ASSERT_EQ(decks.size(), 2u);
    EXPECT_EQ(decks[0].front(), std::make_pair(1e-12, 1e-15));
    EXPECT_EQ(decks[0].back(), std::make_pair(3e-12, 8e-15));
    EXPECT_EQ(decks[1].front(), std::make_pair(4e-12, 1e-15));
    EXPECT_TRUE(test::mentions(test::error_of([&] { deck_points(rows_of({8}), 0); }), "at least one point"));
}

TEST(CharGrid, RoundUpToTwoDigits) {
    EXPECT_DOUBLE_EQ(round_up(2.8e-9), 2.8e-9);
    EXPECT_DOUBLE_EQ(round_up(2.7999e-9), 2.8e-9);
    EXPECT_DOUBLE_EQ(round_up(2.8001e-9), 2.9e-9);
    EXPECT_DOUBLE_EQ(round_up(141.875e-15), 150e-15);
    EXPECT_THROW(round_up(0), Error);
    EXPECT_THROW(round_up(NAN), Error);
}

// Ranges

// 1.25 x 113.5 fF = 141.9 fF -> 150 fF; 244.1 + 150 = 394.1 fF -> 400 fF; 1.1 x 2.48 ns = 2.728 -> 2.8 ns
TEST(CharRanges, LargestAndSlowestWhateverTheOrder) {
    for (bool reversed : {false, true}) {
        std::vector<double> caps = {4e-15, 113.5e-15, 10e-15};
        std::vector<double> lines = {81.4e-15, 244.1e-15};
        std::vector<std::pair<std::string, double>> slews = {{"fw_inv_2_serp2880", 2.48e-9}, {"fw_invw30_comb0960", 0.3e-9}};
        if (reversed) {
            std::reverse(caps.begin(), caps.end());
            std::reverse(lines.begin(), lines.end());
            std::reverse(slews.begin(), slews.end());
        }
        const Ranges ranges = index_ranges(10e-12, caps, lines, slews);
        EXPECT_DOUBLE_EQ(ranges.slew_min, 10e-12);
        EXPECT_NEAR(ranges.slew_max, 2.8e-9, 1e-21);
        EXPECT_EQ(ranges.slowest_lane, "fw_inv_2_serp2880");
        EXPECT_NEAR(ranges.lane_load_max, 150e-15, 1e-27);
        EXPECT_NEAR(ranges.driver_load_max, 400e-15, 1e-27);
    }
    EXPECT_THROW(index_ranges(10e-12, {}, {1e-15}, {{"a", 1e-9}}), Error);
    EXPECT_THROW(index_ranges(10e-12, {1e-15}, {1e-15}, {{"a", 5e-12}}), Error);
}

// Two lanes of 2.88 mm on one net with 150 fF of pins: a lane sees 247.24 + 150 = 397.24 fF
// outside, 400 fF rounded up; ebufn_2 sees 2 x (244.11 + 3.18) + 150 = 644.58 fF, 650 fF.
TEST(CharRanges, BusLoadsLargestWhateverTheOrder) {
    for (bool reversed : {false, true}) {
        std::vector<double> lane_z = {84.49e-15, 247.24e-15, 165.86e-15};
        std::vector<double> driver_z = {3.02e-15, 3.18e-15};
        if (reversed) {
            std::reverse(lane_z.begin(), lane_z.end());
            std::reverse(driver_z.begin(), driver_z.end());
        }
        const BusLoads loads = bus_load_limits(2, 150e-15, 244.11e-15, lane_z, driver_z);
        EXPECT_NEAR(loads.lane_load_max, 400e-15, 1e-27);
        EXPECT_NEAR(loads.driver_load_max, 650e-15, 1e-27);
    }

    // one lane a net: the pins alone at the far end, one line and its driver's C_Z on the driver
    const BusLoads alone = bus_load_limits(1, 150e-15, 244.11e-15, {247.24e-15}, {3.18e-15});
    EXPECT_NEAR(alone.lane_load_max, 150e-15, 1e-27);
    EXPECT_NEAR(alone.driver_load_max, 400e-15, 1e-27);

    // just past a rounding step: 247.24 + 152.77 = 400.01 fF goes to 410 fF
    EXPECT_NEAR(bus_load_limits(2, 152.77e-15, 244.11e-15, {247.24e-15}, {3.18e-15}).lane_load_max, 410e-15, 1e-27);
    EXPECT_NEAR(bus_load_limits(2, 152.75e-15, 244.11e-15, {247.24e-15}, {3.18e-15}).lane_load_max, 400e-15, 1e-27);
}

TEST(CharRanges, BusLoadsRefuseMissingOrBadInput) {
    EXPECT_TRUE(test::mentions(test::error_of([] { bus_load_limits(0, 150e-15, 244e-15, {247e-15}, {3e-15}); }),
                               "bus_lanes is 0"));
    EXPECT_TRUE(test::mentions(test::error_of([] { bus_load_limits(2, 150e-15, 244e-15, {}, {3e-15}); }), "no C_Z"));
    EXPECT_TRUE(test::mentions(test::error_of([] { bus_load_limits(2, 150e-15, 244e-15, {247e-15}, {}); }), "no C_Z"));
    EXPECT_TRUE(test::mentions(test::error_of([] { bus_load_limits(2, 150e-15, 244e-15, {NAN}, {3e-15}); }),
                               "is not above zero"));
    EXPECT_TRUE(test::mentions(test::error_of([] { bus_load_limits(2, 150e-15, 244e-15, {247e-15}, {-3e-15}); }),
                               "is not above zero"));
    EXPECT_THROW(bus_load_limits(2, 0, 244e-15, {247e-15}, {3e-15}), Error);
}

TEST(CharRanges, SlowestSideStatePerEntry) {
    const Measured first{{100e-12, 50e-12}, {80e-12, 70e-12}};
    const Measured second{{90e-12, 60e-12}, {85e-12, 65e-12}};
    for (const auto& states : {std::vector<Measured>{first, second}, std::vector<Measured>{second, first}}) {
        const Measured worst = slowest(states);
        EXPECT_DOUBLE_EQ(worst.rise.delay, 100e-12);
        EXPECT_DOUBLE_EQ(worst.rise.slew, 60e-12);
        EXPECT_DOUBLE_EQ(worst.fall.delay, 85e-12);
        EXPECT_DOUBLE_EQ(worst.fall.slew, 70e-12);
    }
    EXPECT_THROW(slowest({}), Error);
}

// 1 kohm into 10 fF and the 5 fF estimate of the output's own capacitance: 15 ps, so the stop
// is ten of them and 0.5 ns after the ramp.
TEST(CharRanges, StopTimeByHand) {
    CellSpec cell;
    cell.drive_ohm = 1e3;
    EXPECT_NEAR(stop_time(cell, 1e-9, 10e-15), 1e-9 + 150e-12 + 0.5e-9, 1e-18);
    cell.line_ohm = 2000;
    cell.line_farad = 200e-15;
    // 1k x (200 + 10 + 5) fF + 2k x (100 + 10) fF = 215 + 220 ps
    EXPECT_NEAR(stop_time(cell, 1e-9, 10e-15), 1e-9 + 4.35e-9 + 0.5e-9, 1e-18);
}

namespace {

CellSpec lane_spec(const std::string& driver, Line line, double length_mm) {
    CellSpec lane;
    lane.kind = Kind::lane;
    lane.driver = driver;
    lane.line = line;
    lane.length_mm = length_mm;
    lane.name = "fw_" + driver + (line == Line::comb ? "_comb" : "_serp") +
                std::to_string(static_cast<int>(std::lround(length_mm * 1000)));
    return lane;
}

std::vector<std::string> sorted_names(const std::vector<CellSpec>& cells) {
    std::vector<std::string> names;
    for (const auto& cell : cells) names.push_back(cell.name);
    std::sort(names.begin(), names.end());
    return names;
}

}  // namespace

// invw2 has a comb lane longer than its longest serpentine, which still is the one picked.
TEST(CharRanges, ReachLanesLongestSerpentineWhateverTheOrder) {
    std::vector<CellSpec> lanes = {lane_spec("inv_2", Line::comb, 2.88),    lane_spec("inv_2", Line::serpentine, 0.96),
                                   lane_spec("inv_2", Line::serpentine, 2.88), lane_spec("inv_2", Line::serpentine, 1.92),
                                   lane_spec("mux2_4", Line::serpentine, 1.92), lane_spec("mux2_4", Line::serpentine, 2.88),
                                   lane_spec("invw2", Line::serpentine, 1.92), lane_spec("invw2", Line::comb, 2.88)};
    for (bool reversed : {false, true}) {
        if (reversed) std::reverse(lanes.begin(), lanes.end());
        const auto picked = reach_lanes(lanes);
        EXPECT_EQ(sorted_names(picked),
                  (std::vector<std::string>{"fw_inv_2_serp2880", "fw_invw2_serp1920", "fw_mux2_4_serp2880"}));
    }
}

TEST(CharRanges, ReachLanesOfADriverWithOnlyCombLanesFail) {
    const std::vector<CellSpec> lanes = {lane_spec("inv_2", Line::serpentine, 2.88), lane_spec("buf_16", Line::comb, 0.96),
                                         lane_spec("buf_16", Line::comb, 2.88)};
    EXPECT_TRUE(test::mentions(test::error_of([&] { reach_lanes(lanes); }), "driver buf_16 has no serpentine lane"));
    EXPECT_TRUE(test::mentions(test::error_of([] { reach_lanes({}); }), "no lanes"));
    CellSpec driver;
    driver.name = "sky130_fd_sc_hd__inv_2";
    EXPECT_TRUE(test::mentions(test::error_of([&] { reach_lanes({driver}); }), "sky130_fd_sc_hd__inv_2 is not a lane"));
}

// Cells

TEST(CharCells, Names) {
    Kit kit = load_kit("sky130A", root);
    EXPECT_EQ(own_name(10), "fw_invw10");
    EXPECT_EQ(own_name(2.5), "fw_invw2p5");
    EXPECT_EQ(lane_name(kit, "sky130_fd_sc_hd__mux2_4", Line::serpentine, 2.88), "fw_mux2_4_serp2880");
    EXPECT_EQ(lane_name(kit, "fw_invw10", Line::comb, 0.96), "fw_invw10_comb0960");
}

TEST(CharCells, KitSubcktAsShipped) {
    const std::string spice = read_text(cases / "char" / "cells.spice");
    std::vector<std::string> ports;
    const std::string subckt = kit_subckt(spice, "cells.spice", "cell_inv", &ports);
    EXPECT_EQ(ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(subckt.rfind(".subckt cell_inv", 0), 0u);
    EXPECT_TRUE(test::mentions(subckt, "w=1e+06u l=150000u\n.ends\n"));

    EXPECT_TRUE(test::mentions(test::error_of([&] { kit_subckt(spice, "cells.spice", "cell_wrapped", &ports); }),
                               "cells.spice:9: continuation lines"));
    EXPECT_TRUE(test::mentions(test::error_of([&] { kit_subckt(spice, "cells.spice", "cell_open", &ports); }),
                               "has no .ends"));
    EXPECT_TRUE(test::mentions(test::error_of([&] { kit_subckt(spice, "cells.spice", "cell_absent", &ports); }),
                               "no subckt cell_absent"));
}

// 1.380 um x 2.720 um = 3.7536 um^2
TEST(CharCells, AreaFromTheLef) {
    const std::string lef = read_text(cases / "char" / "cells.lef");
    EXPECT_NEAR(lef_area(lef, "cells.lef", "cell_inv"), 3.7536, 1e-12);
    EXPECT_TRUE(test::mentions(test::error_of([&] { lef_area(lef, "cells.lef", "cell_garbled"); }), "cells.lef:7"));
    EXPECT_TRUE(test::mentions(test::error_of([&] { lef_area(lef, "cells.lef", "cell_nosize"); }), "no SIZE"));
}

TEST(CharCells, WholeSky130Library) {
    Kit kit = load_kit("sky130A", root);
    const auto cells = library_cells(kit, met1());
    // four kit drivers and five own inverters, each with two loads at three lengths
    ASSERT_EQ(cells.size(), 9u + 9u * 6u);
    EXPECT_EQ(cells[0].name, "sky130_fd_sc_hd__inv_2");
    EXPECT_NEAR(cells[0].area_um2, 3.7536, 1e-9);
    EXPECT_EQ(cells[4].name, "fw_invw2");

    // a bus lane keeps its driver's three-state condition
    const auto bus_lane = pick_cells(cells, {"fw_ebufn_2_serp2880"}).front();
    EXPECT_EQ(bus_lane.three_state, "(TE_B)");
    EXPECT_EQ(bus_lane.output, "Z");
    EXPECT_TRUE(test::mentions(bus_lane.netlist, "xdriver A TE_B VGND VNB VPB VPWR near sky130_fd_sc_hd__ebufn_2\n"));
    EXPECT_TRUE(pick_cells(cells, {"fw_inv_2_serp2880"}).front().three_state.empty());

    const auto lane = pick_cells(cells, {"fw_invw10_serp2880"}).front();
    EXPECT_TRUE(lane.dont_use);
    EXPECT_NEAR(lane.line_ohm, 0.8929 * 2880, 1e-6);
    EXPECT_NEAR(lane.line_farad, 0.08476e-15 * 2880, 1e-24);
    EXPECT_TRUE(test::mentions(lane.netlist, ".subckt fw_invw10 A VGND VNB VPB VPWR Y\n"));
    EXPECT_TRUE(test::mentions(lane.netlist, "xdriver A VGND VNB VPB VPWR near fw_invw10\nxline near Y"));
    EXPECT_EQ(lane.netlist.find(" m="), std::string::npos);

    const auto mux_lane = pick_cells(cells, {"fw_mux2_4_comb0960"}).front();
    EXPECT_TRUE(test::mentions(mux_lane.netlist, "xdriver A0 A1 S VGND VNB VPB VPWR near sky130_fd_sc_hd__mux2_4\n"));

    EXPECT_TRUE(test::mentions(test::error_of([&] { pick_cells(cells, {"fw_invw11"}); }), "unknown cell 'fw_invw11'"));
}

TEST(CharCells, KitWithoutLibraryFails) {
    Kit kit = load_kit("ihp-sg13g2", root);
    EXPECT_TRUE(test::mentions(test::error_of([&] { library_cells(kit, met1()); }), "has no [library]"));
    EXPECT_TRUE(test::mentions(test::error_of([] { load_kit("nokit", root); }), "unknown kit 'nokit'"));
}

TEST(CharCells, ReleaseRunListHoldsTheWholeLibrary) {
    Kit kit = load_kit("sky130A", root);
    std::vector<std::string> names;
    for (const auto& cell : library_cells(kit, met1())) names.push_back(cell.name);
    const std::string release = read_text(root / "runs" / "release.toml");
    for (const auto& name : names) EXPECT_TRUE(test::mentions(release, "\"" + name + "\"")) << name;
    std::size_t quoted = 0;
    for (std::size_t at = release.find("\"fw_"); at != std::string::npos; at = release.find("\"fw_", at + 1)) ++quoted;
    EXPECT_EQ(quoted, names.size() - 4);
}

// Measurement decks against hand values

namespace {

CellSpec test_cell(const std::string& netlist_body) {
    CellSpec cell;
    cell.name = "testcell";
    cell.inputs = {"A"};
    cell.output = "Y";
    cell.function = "(A)";
    cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.netlist = ".subckt testcell A VGND VNB VPB VPWR Y\n" + netlist_body + ".ends testcell\n";
    cell.drive_ohm = 10e3;
    return cell;
}

spice::PoolOptions pool_in(const std::filesystem::path& folder) {
    spice::PoolOptions options;
    options.jobs = 2;
    options.run_root = folder / "runs";
    options.cache_dir = folder / "cache";
    options.progress = false;
    return options;
}

}  // namespace

// 10 fF on A and 20 fF on B behind B's 1 kohm, in one deck: each source delivers its own
// capacitor's charge, C x 1.8 V, on each edge, whatever the other input holds.
TEST(CharDecks, PinCapacitancesOfTwoCapacitorsInOneDeck) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const auto folder = test::scratch_folder("char-decks", "pin");
    CellSpec cell = test_cell("C1 A VGND 10f\nR2 B b 1k\nC2 b VGND 20f\nR1 Y VGND 1k\n");
    cell.inputs = {"A", "B"};
    cell.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.netlist = ".subckt testcell A B VGND VNB VPB VPWR Y\nC1 A VGND 10f\nR2 B b 1k\nC2 b VGND 20f\n"
                   "R1 Y VGND 1k\n.ends testcell\n";
    auto job = pin_job(kit, corner, cell, {{"A", {{"B", true}}}, {"B", {{"A", false}}}}, "pin",
                       "* corner\n.param vdd=1.8\n", root / "decks");
    const auto result = spice::run_jobs({job}, pool_in(folder)).front();
    EXPECT_NEAR(result.values.at("rise_A"), 10e-15, 0.005 * 10e-15);
    EXPECT_NEAR(result.values.at("fall_A"), 10e-15, 0.005 * 10e-15);
    EXPECT_NEAR(result.values.at("rise_B"), 20e-15, 0.005 * 20e-15);
    EXPECT_NEAR(result.values.at("fall_B"), 20e-15, 0.005 * 20e-15);
}

// B closes a switch that adds 20 fF to A. B is measured first and its own fall leaves it at 0,
// so A reads 30 fF only if the deck holds B at 1 for A's transients, and 10 fF at B = 0.
TEST(CharDecks, PinDeckHoldsEachPinsState) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    CellSpec cell = test_cell("");
    cell.inputs = {"A", "B"};
    cell.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.netlist = ".subckt testcell A B VGND VNB VPB VPWR Y\nC1 A VGND 10f\nC2 A n 20f\nS1 n VGND B VGND held\n"
                   ".model held sw vt=0.9 vh=0.1 ron=1 roff=1e12\nC3 B VGND 5f\nR1 Y VGND 1k\n.ends testcell\n";
    for (bool level : {true, false}) {
        const auto folder = test::scratch_folder("char-decks", level ? "held-high" : "held-low");
        auto job = pin_job(kit, corner, cell, {{"B", {{"A", false}}}, {"A", {{"B", level}}}}, "pin",
                           "* corner\n.param vdd=1.8\n", root / "decks");
        const auto result = spice::run_jobs({job}, pool_in(folder)).front();
        const double a = level ? 30e-15 : 10e-15;
        EXPECT_NEAR(result.values.at("rise_A"), a, 0.01 * a) << level;
        EXPECT_NEAR(result.values.at("fall_A"), a, 0.01 * a) << level;
        EXPECT_NEAR(result.values.at("rise_B"), 5e-15, 0.01 * 5e-15) << level;
    }
}

// Z carries 10 fF, and A closes a switch that adds 20 fF: state 0 (A = 0) and state 1 (A = 1)
// of one deck read back by their numbers.
TEST(CharDecks, ZDeckReadsEachStateByNumber) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    CellSpec cell = test_cell("");
    cell.netlist = ".subckt testcell A VGND VNB VPB VPWR Y\nC1 Y VGND 10f\nC2 Y n 20f\nS1 n VGND A VGND held\n"
                   ".model held sw vt=0.9 vh=0.1 ron=1 roff=1e12\n.ends testcell\n";
    const auto folder = test::scratch_folder("char-decks", "z-states");
    auto job = z_job(kit, corner, cell, {{{"A", false}}, {{"A", true}}}, "z", "* corner\n.param vdd=1.8\n",
                     root / "decks");
    const auto result = spice::run_jobs({job}, pool_in(folder)).front();
    const ZCapacitance low = read_z(result, "0");
    const ZCapacitance high = read_z(result, "1");
    EXPECT_NEAR(low.rise, 10e-15, 0.01 * 10e-15);
    EXPECT_NEAR(low.fall, 10e-15, 0.01 * 10e-15);
    EXPECT_NEAR(high.rise, 30e-15, 0.01 * 30e-15);
    EXPECT_NEAR(high.fall, 30e-15, 0.01 * 30e-15);
    EXPECT_TRUE(test::mentions(test::error_of([&] { z_job(kit, corner, cell, {}, "z", "* corner\n", root / "decks"); }),
                               "no floating state"));
}

TEST(CharDecks, PinStateThatLeavesAnInputUnsetFails) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    CellSpec cell = test_cell("C1 A VGND 10f\nR1 Y VGND 1k\n");
    cell.inputs = {"A", "B"};
    EXPECT_TRUE(test::mentions(test::error_of([&] {
                             pin_job(kit, corner, cell, {{"A", {}}}, "pin", "* corner\n", root / "decks");
                         }),
                         "leaves input B unset"));
    EXPECT_TRUE(test::mentions(test::error_of([&] {
                             pin_job(kit, corner, cell, {{"C", {{"A", true}, {"B", true}}}}, "pin", "* corner\n",
                                     root / "decks");
                         }),
                         "C is no input"));
    EXPECT_TRUE(test::mentions(test::error_of([&] { pin_job(kit, corner, cell, {}, "pin", "* corner\n", root / "decks"); }),
                         "no input pins"));
}

// R = 10 kohm into 10 fF inside and a 1 fF load: RC = 110 ps. A 1 ps input edge is a step, so
// the 50% delay is ln 2 RC = 76.2 ps and the 20-80% slew ln 4 RC = 152.5 ps on both edges.
TEST(CharDecks, DelayAndSlewOfAnRcCell) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    liberty::Header header;   // 50% delay, 20-80% slew, derate 1
    const CellSpec cell = test_cell("R1 A Y 10k\nC1 Y VGND 10f\n");
    const auto arcs = arcs_of(Function(cell.function, cell.inputs), cell.inputs);
    const auto folder = test::scratch_folder("char-decks", "rc");
    auto job = arc_job(kit, corner, header, cell, arcs[0], arcs[0].side_states[0], {{1e-12, 1e-15}}, "rc",
                       "* corner\n.param vdd=1.8\n", root / "decks");
    const auto result = spice::run_jobs({job}, pool_in(folder)).front();
    const Measured measured = read_point(result, 0, true, 1.8, 1e-15, 1e-15);
    for (const Edge& edge : {measured.rise, measured.fall}) {
        EXPECT_NEAR(edge.delay, std::log(2.0) * 110e-12, 0.01 * 76.2e-12);
        EXPECT_NEAR(edge.slew, std::log(4.0) * 110e-12, 0.01 * 152.5e-12);
    }
}

namespace {

// An inverter of two ideal switches: the pull-up is on while A is below 0.9 V, the pull-down
// while it is above, 1 kohm on and 1 Gohm off, with 5 fF inside on Y.
CellSpec switch_inverter() {
    CellSpec cell = test_cell(".model pull_up sw vt=-0.9 vh=0.01 ron=1k roff=1g\n"
                              ".model pull_down sw vt=0.9 vh=0.01 ron=1k roff=1g\n"
                              "S1 Y VPWR 0 A pull_up\nS2 Y VGND A 0 pull_down\nC1 Y VGND 5f\n");
    cell.function = "(!A)";
    cell.drive_ohm = 1e3;
    return cell;
}

}  // namespace

// Rising Y: the supply charges the 5 fF inside and the 10 fF load with (5 + 10) fF x 1.8 V = 27 fC,
// or 48.6 fJ. Taking off the C V^2 / 2 = 16.2 fJ left on the load gives 32.4 fJ.
// Falling Y: the supply gives nothing and the load gives back 16.2 fJ, so the energy is -16.2 fJ.
// The planted fault (C V^2 off both edges) gives 16.2 and -32.4 fJ, the old convention 16.2 and 0 fJ,
// and a swapped edge -16.2 and 32.4 fJ. Each misses by 16.2 fJ or more against 0.5 fJ.
TEST(CharDecks, InternalEnergyOfASwitchInverterByHand) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    liberty::Header header;
    const CellSpec cell = switch_inverter();
    const auto arcs = arcs_of(Function(cell.function, cell.inputs), cell.inputs);
    const auto folder = test::scratch_folder("char-decks", "switch");
    const std::string corner_text = "* corner\n.param vdd=1.8\n";
    auto job = arc_job(kit, corner, header, cell, arcs[0], arcs[0].side_states[0], {{1e-12, 10e-15}}, "switch",
                       corner_text, root / "decks");
    auto power = power_job(kit, corner, header, cell, "A", {}, {{1e-12, 10e-15}}, "power", corner_text, root / "decks");
    const auto results = spice::run_jobs({job, power}, pool_in(folder));

    const Measured measured = read_point(results[0], 0, false, 1.8, 10e-15, 10e-15);
    EXPECT_NEAR(measured.rise.energy, 32.4e-15, 0.5e-15);
    EXPECT_NEAR(measured.fall.energy, -16.2e-15, 0.5e-15);

    // v i deck, with 18 fC (10 fF x 1.8 V) into the probe as Y rises and back out as Y falls
    for (const char* name : {"0f", "0r"}) {
        const bool y_rises = name[1] == 'f';
        const ChargeRecord supply = read_charge(results[1], name);
        const auto value = [&](const char* kind) { return results[1].values.at(kind + std::string(name)); };
        const PowerRecord record{value("e"), value("c"), supply.current_before, supply.current_after, supply.window};
        EXPECT_NEAR(record.load_charge, y_rises ? 18e-15 : -18e-15, 0.1e-15) << name;
        EXPECT_NEAR(power_energy(record, 1.8, true), y_rises ? measured.rise.energy : measured.fall.energy, 0.05e-15)
            << name;
    }
}

// A=1: the pull-up is off, 1.8 V over 1 Gohm and 1 kohm draws 1.8 nA, so 3.24 nW.
// A=0: the pull-down is off and nothing flows from the supply but through it, again 1.8 nA.
TEST(CharDecks, LeakageOfOneStateByHand) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const auto folder = test::scratch_folder("char-decks", "leakage");
    auto job = leakage_job(kit, corner, switch_inverter(), {{{"A", true}}, {{"A", false}}}, "leakage",
                           "* corner\n.param vdd=1.8\n", root / "decks");
    const auto result = spice::run_jobs({job}, pool_in(folder)).front();
    EXPECT_NEAR(result.values.at("l0") * 1.8, 3.24e-9, 0.01e-9);
    EXPECT_NEAR(result.values.at("l1") * 1.8, 3.24e-9, 0.01e-9);
}

TEST(CharDecks, OutputThatNeverMovesFailsNamingTheDeck) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    liberty::Header header;
    const CellSpec cell = test_cell("R1 A VGND 1k\nR2 Y VGND 1k\n");
    const auto arcs = arcs_of(Function(cell.function, cell.inputs), cell.inputs);
    const auto folder = test::scratch_folder("char-decks", "stuck");
    auto job = arc_job(kit, corner, header, cell, arcs[0], arcs[0].side_states[0], {{10e-12, 1e-15}}, "stuck",
                       "* corner\n.param vdd=1.8\n", root / "decks");
    const std::string message = test::error_of([&] { spice::run_jobs({job}, pool_in(folder)); });
    EXPECT_TRUE(test::mentions(message, "stuck/deck.sp")) << message;
    EXPECT_TRUE(!std::filesystem::exists(folder / "cache") || std::filesystem::is_empty(folder / "cache"));
}

TEST(CharDecks, KitHeaderAtTheCorner) {
    Kit kit = load_kit("sky130A", root);
    const auto header = kit_header(kit, kit.library_corner("tt_025C_1v80"));
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_TRUE(test::mentions(test::error_of([&] { kit.library_corner("tt_099C_9v99"); }), "no Liberty corner"));
}

// Passes

namespace {

spice::Job pass_job(const std::string& name) {
    spice::Job job;
    job.name = name;
    job.deck = "* pass " + name + "\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n"
               "echo \"farwire: current = $&v1#branch\"\n.endc\n.end\n";
    job.expected = {"current"};
    return job;
}

}  // namespace

TEST(CharPasses, AllCachedCountsNoProcesses) {
    const auto folder = test::scratch_folder("char-passes", "cached");
    const std::vector<spice::Job> jobs = {pass_job("first"), pass_job("second")};
    Pass simulated{"simulated"};
    run_pass(jobs, pool_in(folder), simulated);
    EXPECT_EQ(simulated.processes, 2);
    EXPECT_EQ(simulated.cached, 0);
    EXPECT_GT(simulated.cpu_seconds, 0);
    EXPECT_GT(simulated.wall_seconds, 0);

    Pass cached{"cached"};
    const auto results = run_pass(jobs, pool_in(folder), cached);
    EXPECT_NEAR(results[0].values.at("current"), -1e-3, 1e-9);
    EXPECT_EQ(cached.processes, 0);
    EXPECT_EQ(cached.cached, 2);
    EXPECT_EQ(cached.transients, 0);
    EXPECT_EQ(cached.cpu_seconds, 0);
}

// A child that has ended but is not reaped holds CPU time that RUSAGE_CHILDREN does not count yet.
TEST(CharPasses, UnreapedChildFails) {
    const auto folder = test::scratch_folder("char-passes", "unreaped");
    const pid_t child = fork();
    ASSERT_GE(child, 0);
    if (child == 0) _exit(0);
    siginfo_t info{};
    ASSERT_EQ(waitid(P_PID, child, &info, WEXITED | WNOWAIT), 0);

    Pass pass{"unreaped"};
    const std::string message = test::error_of([&] { run_pass({}, pool_in(folder), pass); });
    EXPECT_TRUE(test::mentions(message, "unreaped: child process " + std::to_string(child) + " has ended but is not reaped"))
        << message;
    ASSERT_EQ(waitpid(child, nullptr, 0), child);
    Pass reaped{"reaped"};
    EXPECT_NO_THROW(run_pass({}, pool_in(folder), reaped));
    EXPECT_EQ(reaped.processes + reaped.cached, 0);
}
