#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "char/cells.hpp"
#include "char/characterise.hpp"
#include "char/logic.hpp"
#include "char/three_state.hpp"
#include "common/error.hpp"
#include "support.hpp"

using namespace farwire;
using namespace farwire::characterise;
using farwire::test::error_of;
using farwire::test::mentions;

namespace {

CellSpec ebufn(const std::string& three_state = "(TE_B)") {
    CellSpec spec;
    spec.name = "sky130_fd_sc_hd__ebufn_2";
    spec.inputs = {"A", "TE_B"};
    spec.output = "Z";
    spec.function = "(A)";
    spec.three_state = three_state;
    return spec;
}

Measured one_edge(bool rises, double delay, double slew) {
    Measured measured;
    measured.has_rise = rises;
    measured.has_fall = !rises;
    (rises ? measured.rise : measured.fall) = {delay, slew, 0};
    return measured;
}

}  // namespace

// Z capacitance bookkeeping

TEST(ZCapacitance, EdgesJustInsideTwoPercentShareOneValue) {
    const ZCapacitance measured{1.0199e-15, 1.0e-15};
    EXPECT_TRUE(edges_agree(measured));
    const ZCapacitance written = written_z(measured);
    EXPECT_DOUBLE_EQ(written.rise, 1.00995e-15);
    EXPECT_DOUBLE_EQ(written.fall, 1.00995e-15);
}

TEST(ZCapacitance, EdgesJustPastTwoPercentKeepTheirOwn) {
    for (const ZCapacitance measured : {ZCapacitance{1.0201e-15, 1.0e-15}, ZCapacitance{1.0e-15, 1.0201e-15}}) {
        EXPECT_FALSE(edges_agree(measured));
        const ZCapacitance written = written_z(measured);
        EXPECT_DOUBLE_EQ(written.rise, measured.rise);
        EXPECT_DOUBLE_EQ(written.fall, measured.fall);
    }
}

TEST(ZCapacitance, KitDriverAsMeasuredDiffersByMoreThanTwoPercent) {
    // sky130_fd_sc_hd__ebufn_2 at tt_025C_1v80 on the kit's plain netlist
    EXPECT_FALSE(edges_agree({3.17517e-15, 3.0219e-15}));
    EXPECT_TRUE(edges_agree({247.2425e-15, 247.2425e-15}));
}

TEST(ZCapacitance, MissingOrNegativeEdgeFails) {
    EXPECT_TRUE(mentions(error_of([] { edges_agree({0, 1e-15}); }), "not positive"));
    EXPECT_TRUE(mentions(error_of([] { edges_agree({1e-15, -1e-15}); }), "not positive"));
    EXPECT_TRUE(mentions(error_of([] { edges_agree({std::nan(""), 1e-15}); }), "not positive"));
}

TEST(ZCapacitance, LargestOverStatesInBothOrders) {
    const ZCapacitance low_a{3.0e-15, 3.2e-15};
    const ZCapacitance high_a{3.1e-15, 3.05e-15};
    for (const auto& states : {std::vector{low_a, high_a}, std::vector{high_a, low_a}}) {
        const ZCapacitance largest = largest_z(states);
        EXPECT_DOUBLE_EQ(largest.rise, 3.1e-15);
        EXPECT_DOUBLE_EQ(largest.fall, 3.2e-15);
    }
    EXPECT_TRUE(mentions(error_of([] { largest_z({}); }), "no floating state"));
}

TEST(ZCapacitance, OutsideLoadJustAboveZ) {
    const double z = 247.2425e-15;
    EXPECT_NEAR(outside_load(z + 1e-18, z), 1e-18, 1e-21);
    EXPECT_NEAR(outside_load(397.2425e-15, z), 150e-15, 1e-21);
    EXPECT_TRUE(mentions(error_of([&] { outside_load(z, z); }), "leaves no load outside"));
    EXPECT_TRUE(mentions(error_of([&] { outside_load(z - 1e-18, z); }), "leaves no load outside"));
}

TEST(ZCapacitance, GarbledOrMissingZFails) {
    EXPECT_TRUE(mentions(error_of([] { outside_load(1e-13, std::nan("")); }), "not usable"));
    EXPECT_TRUE(mentions(error_of([] { outside_load(1e-13, 0); }), "not usable"));
    EXPECT_TRUE(mentions(error_of([] { outside_load(std::numeric_limits<double>::infinity(), 1e-15); }),
                         "not usable"));

    spice::Result result;
    result.values = {{"rise_1", 3.1e-15}, {"fall_0", 2.0e-15}};
    EXPECT_TRUE(mentions(error_of([&] { read_z(result, "1"); }), "no fall_1 value"));
    result.values["fall_1"] = std::nan("");
    EXPECT_TRUE(mentions(error_of([&] { read_z(result, "1"); }), "not positive"));
    result.values["fall_1"] = -3.1e-15;
    EXPECT_TRUE(mentions(error_of([&] { read_z(result, "1"); }), "not positive"));
    result.values["fall_1"] = 3.0e-15;
    EXPECT_TRUE(mentions(error_of([&] { read_z(result, "0"); }), "no rise_0 value"));
    const ZCapacitance read = read_z(result, "1");
    EXPECT_DOUBLE_EQ(read.rise, 3.1e-15);
    EXPECT_DOUBLE_EQ(read.fall, 3.0e-15);
}

// Arcs of a three-state output

TEST(ThreeStateArcs, EbufnHasDataEnableAndDisableArcs) {
    const CellSpec spec = ebufn();
    const auto arcs = three_state_arcs(Function(spec.function, spec.inputs), Function(spec.three_state, spec.inputs),
                                       spec.inputs);
    ASSERT_EQ(arcs.data.size(), 1u);
    EXPECT_EQ(arcs.data[0].input, "A");
    EXPECT_EQ(arcs.data[0].sense, "positive_unate");
    EXPECT_EQ(arcs.data[0].type, "combinational");
    ASSERT_EQ(arcs.data[0].side_states.size(), 1u);
    EXPECT_FALSE(arcs.data[0].side_states[0].at("TE_B"));

    ASSERT_EQ(arcs.enables.size(), 1u);
    EXPECT_EQ(arcs.enables[0].input, "TE_B");
    EXPECT_EQ(arcs.enables[0].sense, "negative_unate");
    EXPECT_EQ(arcs.enables[0].type, "three_state_enable");
    EXPECT_EQ(arcs.enables[0].side_states.size(), 2u);

    ASSERT_EQ(arcs.disables.size(), 1u);
    EXPECT_EQ(arcs.disables[0].sense, "positive_unate");
    EXPECT_EQ(arcs.disables[0].type, "three_state_disable");

    // Z rises on enable where A is 1; the disable's rise (0 to Z) starts where A is 0
    EXPECT_TRUE(enable_rises(spec, arcs.enables[0], {{"A", true}}));
    EXPECT_FALSE(enable_rises(spec, arcs.enables[0], {{"A", false}}));
    EXPECT_TRUE(enable_rises(spec, arcs.disables[0], {{"A", false}}));
    EXPECT_FALSE(enable_rises(spec, arcs.disables[0], {{"A", true}}));
}

TEST(ThreeStateArcs, OtherSenseOfTheEnableSwapsTheSenses) {
    const CellSpec spec = ebufn("!TE_B");
    const auto arcs = three_state_arcs(Function(spec.function, spec.inputs), Function(spec.three_state, spec.inputs),
                                       spec.inputs);
    ASSERT_EQ(arcs.data.size(), 1u);
    EXPECT_TRUE(arcs.data[0].side_states[0].at("TE_B"));
    ASSERT_EQ(arcs.enables.size(), 1u);
    EXPECT_EQ(arcs.enables[0].sense, "positive_unate");
    EXPECT_EQ(arcs.disables[0].sense, "negative_unate");
    EXPECT_TRUE(enable_rises(spec, arcs.enables[0], {{"A", true}}));
}

TEST(ThreeStateArcs, TimedArcsPutDataBeforeEnables) {
    const auto arcs = timed_arcs(ebufn());
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].type, "combinational");
    EXPECT_EQ(arcs[1].type, "three_state_enable");

    CellSpec plain = ebufn("");
    plain.inputs = {"A"};
    const auto plain_arcs = timed_arcs(plain);
    ASSERT_EQ(plain_arcs.size(), 1u);
    EXPECT_EQ(plain_arcs[0].type, "combinational");
}

TEST(ThreeStateArcs, ConditionThatNeverEnablesFails) {
    const CellSpec spec = ebufn("1");
    EXPECT_TRUE(mentions(error_of([&] { timed_arcs(spec); }), "never moves the output"));
    EXPECT_TRUE(mentions(error_of([] { floating_states(ebufn("0")); }), "never holds"));
}

TEST(ThreeStateArcs, FloatingStatesOfEbufn) {
    const auto states = floating_states(ebufn());
    ASSERT_EQ(states.size(), 2u);
    for (const auto& state : states) EXPECT_TRUE(state.at("TE_B"));
    EXPECT_NE(states[0].at("A"), states[1].at("A"));
}

// The slowest side state of an enable arc keeps each edge to the states that move it

TEST(ThreeStateArcs, SlowestKeepsEachEdgeToItsStatesInBothOrders) {
    const Measured rising = one_edge(true, 40e-12, 30e-12);
    const Measured falling = one_edge(false, 55e-12, 20e-12);
    for (const auto& states : {std::vector{rising, falling}, std::vector{falling, rising}}) {
        const Measured worst = slowest(states);
        EXPECT_TRUE(worst.has_rise);
        EXPECT_TRUE(worst.has_fall);
        EXPECT_DOUBLE_EQ(worst.rise.delay, 40e-12);
        EXPECT_DOUBLE_EQ(worst.fall.delay, 55e-12);
        EXPECT_DOUBLE_EQ(worst.rise.slew, 30e-12);
        EXPECT_DOUBLE_EQ(worst.fall.slew, 20e-12);
    }
    const Measured slower = one_edge(true, 41e-12, 29e-12);
    for (const auto& states : {std::vector{rising, slower}, std::vector{slower, rising}}) {
        const Measured worst = slowest(states);
        EXPECT_FALSE(worst.has_fall);
        EXPECT_DOUBLE_EQ(worst.rise.delay, 41e-12);
        EXPECT_DOUBLE_EQ(worst.rise.slew, 30e-12);
    }
}

// 2 fC from the supply at 1.8 V is 3.6 fJ, with 1.8 V x (1 + 3) / 2 nA x 2 ns = 0.0072 fJ of
// leakage. A falling Z on 3 fF of C_Z and 7 fF outside gives back 10 fF x 1.8^2 / 2 = 16.2 fJ, so
// the edge is 3.6 - 0.0072 - 16.2 = -12.6072 fJ.
TEST(ThreeStateArcs, EnablePointReadsOneEdge) {
    spice::Result result;
    result.values = {{"d0", 40e-12}, {"s0", 30e-12}, {"q0", 2e-15}, {"b0", 1e-9}, {"a0", 3e-9}, {"w0", 2e-9}};
    const Measured measured = read_enable_point(result, 0, false, 1.8, 10e-15);
    EXPECT_FALSE(measured.has_rise);
    EXPECT_TRUE(measured.has_fall);
    EXPECT_DOUBLE_EQ(measured.fall.delay, 40e-12);
    EXPECT_NEAR(measured.fall.energy, -12.6072e-15, 1e-22);
    result.values["s0"] = 0;
    EXPECT_TRUE(mentions(error_of([&] { read_enable_point(result, 0, false, 1.8, 10e-15); }), "not usable"));
    EXPECT_TRUE(mentions(error_of([&] { read_enable_point(result, 1, true, 1.8, 10e-15); }), "no value d1"));
    result.values["s0"] = 30e-12;
    result.values.erase("q0");
    EXPECT_TRUE(mentions(error_of([&] { read_enable_point(result, 0, false, 1.8, 10e-15); }), "no value q0"));
    result.values["q0"] = std::nan("");
    EXPECT_TRUE(mentions(error_of([&] { read_enable_point(result, 0, false, 1.8, 10e-15); }), "not a finite"));
}

TEST(ThreeStateArcs, DisablePointMayBeNegativeButNotGarbled) {
    spice::Result result;
    result.values = {{"d0", -58e-12}, {"d1", std::nan("")}};
    EXPECT_DOUBLE_EQ(read_disable_point(result, 0), -58e-12);
    EXPECT_TRUE(mentions(error_of([&] { read_disable_point(result, 1); }), "not a number"));
    EXPECT_TRUE(mentions(error_of([&] { read_disable_point(result, 2); }), "no value d2"));
}
