#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "char/cells.hpp"
#include "char/characterise.hpp"
#include "char/logic.hpp"
#include "char/three_state.hpp"
#include "common/error.hpp"
#include "spice/pool.hpp"
#include "spice/render.hpp"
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
    result.values = {{"d0", -58e-12}, {"e0", -0.09}, {"d1", std::nan("")}, {"e1", -0.09}, {"d3", 30e-12}, {"e3", 0.01},
                     {"d4", 30e-12}};
    EXPECT_DOUBLE_EQ(read_disable_point(result, 0), -58e-12);
    EXPECT_TRUE(mentions(error_of([&] { read_disable_point(result, 1); }), "not a number"));
    EXPECT_TRUE(mentions(error_of([&] { read_disable_point(result, 2); }), "no value d2"));
    // a current that ends the run above a tenth has not turned off
    EXPECT_TRUE(mentions(error_of([&] { read_disable_point(result, 3); }), "ends the run at 0.11 of its value"));
    EXPECT_TRUE(mentions(error_of([&] { read_disable_point(result, 4); }), "no value e4"));
}

// The characteriser's disable point on a current whose fall has a shoulder at a tenth. The
// source draws 1 mA until 100 ps, 0.12 mA at 120 ps, 0.095 mA at 130 ps, 0.105 mA at 140 ps and
// nothing from 180 ps, so the share crosses a tenth falling at 128 ps, rising at 135 ps and
// falling again at 140 + 40 x 0.005 / 0.105 = 141.905 ps. TE_B ramps from 100 to 150 ps and
// passes 0.9 V at 125 ps. The time above a tenth after 100 ps is 28 + 6.905 ps, so the delay is
// 100 + 34.905 - 125 = 9.905 ps, where the first crossing would give 3 ps and the last 16.905 ps.
TEST(ThreeStateArcs, DisableDeckTakesTheTimeAboveATenth) {
    const auto root = std::filesystem::path(FARWIRE_TEST_CASES).parent_path().parent_path();
    const std::string point = spice::render_file(
        root / "decks" / "disable_point.sp",
        {{"name", "0"}, {"edge", "rise"}, {"slew", "3e-11"}, {"output", "Z"}, {"mid", "0.9"}, {"from", "0"},
         {"start", "1e-10"}, {"end", "1.5e-10"}, {"to", "1.8"}, {"stop", "3e-10"}, {"step", "1e-13"},
         {"max_step", "1e-13"}, {"input", "TE_B"}, {"input_level", "0.9"}, {"input_edge", "rise"}});
    spice::Job job;
    job.name = "shoulder";
    job.deck = "* a current with a shoulder at a tenth\n"
               "vin TE_B 0 pwl(0 0 1 0)\n"
               "vmid Z 0 0.9\n"
               "ishape Z 0 pwl(0 1m 100p 1m 120p 0.12m 130p 0.095m 140p 0.105m 180p 0)\n"
               ".control\nset num_threads=1\n" +
               point + ".endc\n.end\n";
    job.expected = {"d0", "e0"};
    const auto folder = test::scratch_folder("three-state", "disable-deck");
    spice::PoolOptions pool;
    pool.jobs = 1;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const auto result = spice::run_jobs({job}, pool).front();
    EXPECT_NEAR(read_disable_point(result, 0), 9.905e-12, 0.01e-12);
    EXPECT_NEAR(result.values.at("e0"), -0.1, 1e-9);
}

// Power of the three-state cells

namespace {

// Z follows A | B while TE_B is low, so enabling moves Z up in three states of A and B and down in one
CellSpec or_buffer() {
    CellSpec spec;
    spec.name = "fw_ebufor_test";
    spec.inputs = {"A", "B", "TE_B"};
    spec.output = "Z";
    spec.function = "(A|B)";
    spec.three_state = "(TE_B)";
    return spec;
}

State state_of(std::initializer_list<std::pair<const std::string, bool>> levels) { return State(levels); }

}  // namespace

TEST(ThreeStatePower, EbufnDataInputIsStillOnlyWhileDisabled) {
    const auto still = still_transitions(ebufn());
    ASSERT_EQ(still.size(), 1u);
    EXPECT_EQ(still[0].input, "A");
    ASSERT_EQ(still[0].side_states.size(), 1u);
    EXPECT_EQ(still[0].side_states[0], state_of({{"TE_B", true}}));
    EXPECT_EQ(condition(still[0].side_states, others(ebufn().inputs, "A")), "TE_B");
}

TEST(ThreeStatePower, StillWhereDrivenToTheSameValueOrFloatingAtBoth) {
    const auto still = still_transitions(or_buffer());
    ASSERT_EQ(still.size(), 2u);
    EXPECT_EQ(still[0].input, "A");
    EXPECT_EQ(still[0].side_states, (std::vector<State>{state_of({{"B", true}, {"TE_B", false}}),
                                                        state_of({{"B", false}, {"TE_B", true}}),
                                                        state_of({{"B", true}, {"TE_B", true}})}));
    EXPECT_EQ(still[1].input, "B");
    // a plain output keeps the function's own, and TE_B is then an input it never reads
    CellSpec plain = or_buffer();
    plain.three_state.clear();
    EXPECT_EQ(still_transitions(plain).size(), 3u);
    EXPECT_EQ(still_transitions(plain)[0].side_states, (std::vector<State>{state_of({{"B", true}, {"TE_B", false}}),
                                                                          state_of({{"B", true}, {"TE_B", true}})}));
}

TEST(ThreeStatePower, EbufnHasOneEnableGroupForEachEdge) {
    const auto groups = enable_groups(ebufn());
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_TRUE(groups[0].enable_rises);
    EXPECT_EQ(groups[0].states, std::vector<State>{state_of({{"A", true}})});
    EXPECT_FALSE(groups[1].enable_rises);
    EXPECT_EQ(groups[1].states, std::vector<State>{state_of({{"A", false}})});
    for (const auto& group : groups) {
        EXPECT_EQ(group.enable.input, "TE_B");
        EXPECT_EQ(group.enable.type, "three_state_enable");
        EXPECT_EQ(group.disable.type, "three_state_disable");
    }
    CellSpec plain = ebufn();
    plain.three_state.clear();
    EXPECT_TRUE(mentions(error_of([&] { enable_groups(plain); }), "no three_state"));
}

// Each side state of the or buffer's rising group gives its own energy, the largest being
// 30 fJ from the enable (A=1 B=1) and -4 fJ from the disable (A=0 B=1). The falling group holds
// A=0 B=0 alone: its fall_power is that state's enable (-20 fJ) and its rise_power the disable
// from 0 (-6 fJ). The tables are indexed by the loads plus C_Z of their edge.
TEST(ThreeStatePower, EnableGroupTakesTheLargestStateInBothOrders) {
    const CellSpec spec = or_buffer();
    const auto groups = enable_groups(spec);
    ASSERT_EQ(groups.size(), 2u);
    const ZCapacitance z{3e-15, 2.5e-15};
    const std::vector<double> slews{10e-12, 100e-12}, loads{1e-15, 50e-15};
    for (bool reversed : {false, true}) {
        const auto enable = [&](const State& state, double, double load) {
            const bool a = state.at("A"), b = state.at("B");
            if (a && b) return (reversed ? 10e-15 : 30e-15) + load;
            if (a) return 20e-15 + load;
            if (b) return (reversed ? 30e-15 : 10e-15) + load;
            return -20e-15 - load;
        };
        const auto disable = [&](const State& state, double slew, double) {
            const bool a = state.at("A"), b = state.at("B");
            if (!a && b) return (reversed ? -9e-15 : -4e-15) + slew * 1e-3;
            if (a && b) return (reversed ? -4e-15 : -9e-15) + slew * 1e-3;
            if (a) return -7e-15 + slew * 1e-3;
            return -6e-15 + slew * 1e-3;
        };
        const auto rising = enable_group_power(spec, groups[0], slews, loads, z, enable, disable);
        EXPECT_EQ(rising.related_pin, "TE_B");
        EXPECT_EQ(rising.when, "(!A&B) | (A&!B) | (A&B)");
        ASSERT_EQ(rising.rise_power.index_2.size(), 2u);
        EXPECT_NEAR(rising.rise_power.index_2[1], 53e-15, 1e-27);
        EXPECT_NEAR(rising.fall_power.index_2[1], 52.5e-15, 1e-27);
        EXPECT_DOUBLE_EQ(rising.rise_power.values[1][1], 30e-15 + 50e-15);
        EXPECT_DOUBLE_EQ(rising.fall_power.values[1][0], -4e-15 + 100e-15);

        const auto falling = enable_group_power(spec, groups[1], slews, loads, z, enable, disable);
        EXPECT_EQ(falling.when, "!A&!B");
        EXPECT_DOUBLE_EQ(falling.fall_power.values[0][1], -20e-15 - 50e-15);
        EXPECT_DOUBLE_EQ(falling.rise_power.values[0][0], -6e-15 + 10e-15);
    }
}

TEST(ThreeStatePower, EnableGroupWithAGarbledEnergyFails) {
    const CellSpec spec = ebufn();
    const auto groups = enable_groups(spec);
    const auto number = [](const State&, double, double) { return 1e-15; };
    const auto garbled = [](const State&, double, double) { return std::nan(""); };
    EXPECT_TRUE(mentions(error_of([&] {
                             enable_group_power(spec, groups[0], {1e-11}, {1e-15}, {3e-15, 3e-15}, number, garbled);
                         }),
                         "not a number"));
    EnableGroup empty = groups[0];
    empty.states.clear();
    EXPECT_TRUE(mentions(error_of([&] {
                             enable_group_power(spec, empty, {1e-11}, {1e-15}, {3e-15, 3e-15}, number, number);
                         }),
                         "has no state"));
}

// A disable edge leaves Z floating, so its internal energy is the supply's 2 fC x 1.8 V = 3.6 fJ
// less the leakage of 1.8 V x (1 + 3) / 2 nA x 2 ns = 0.0072 fJ, whatever the load.
TEST(ThreeStatePower, DisableEnergyTakesNoLoadOff) {
    spice::Result result;
    result.values = {{"q0", 2e-15}, {"b0", 1e-9}, {"a0", 3e-9}, {"w0", 2e-9}};
    EXPECT_NEAR(read_disable_energy(result, 0, 1.8), 3.5928e-15, 1e-22);
    EXPECT_TRUE(mentions(error_of([&] { read_disable_energy(result, 1, 1.8); }), "no value q1"));
    result.values["a0"] = std::nan("");
    EXPECT_TRUE(mentions(error_of([&] { read_disable_energy(result, 0, 1.8); }), "not a finite"));
}
