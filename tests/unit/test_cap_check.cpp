#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "char/three_state.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "proof/cap_check.hpp"
#include "proof/pincap_ac.hpp"
#include "spice/pool.hpp"
#include "support.hpp"
#include "wire/wire.hpp"

using namespace farwire;
using namespace farwire::characterise;
using namespace farwire::proof;
namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(FARWIRE_TEST_CASES) / "cap_check";
const fs::path root = cases.parent_path().parent_path().parent_path();
const fs::path good_lib = cases / "good" / "lib" / "tt_025C_1v80" / "farwire_sky130A_capcheck_tt_025C_1v80.lib";
const fs::path good_netlists = cases / "good" / "netlists" / "tt_025C_1v80";

const Kit& sky130() {
    static const Kit kit = load_kit("sky130A", root);
    return kit;
}

PinResult pin(const std::string& cell, bool output, std::vector<double> measured, double rise, double fall) {
    PinResult result;
    result.cell = cell;
    result.pin = output ? "Z" : "A";
    result.output = output;
    for (std::size_t k = 0; k < measured.size(); ++k)
        result.states.push_back(output ? State{{"A", k == 1}, {"TE_B", true}} : State{{"TE_B", false}});
    result.measured = measured;
    result.written_rise = rise;
    result.written_fall = fall;
    return result;
}

// Runs the AC deck on one pin of a test cell, with the supply only as a parameter
double simulate(const DeckCell& cell, const std::string& pin, const State& state, const std::string& name) {
    const auto folder = test::scratch_folder("cap-check", name);
    spice::PoolOptions pool;
    pool.jobs = 1;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const BiasSweep sweep = bias_sweep(1.8, ac_bias_step_v);
    const auto job = ac_pin_job(sky130(), cell, pin, state, sweep, name, "* corner\n.param vdd=1.8\n", root / "decks");
    return read_ac_capacitance(spice::run_jobs({job}, pool).front(), sweep, name);
}

DeckCell test_cell(const std::string& body) {
    return {"capcell", {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"},
            ".subckt capcell A TE_B VGND VNB VPB VPWR Z\n" + body + ".ends capcell\n"};
}

}  // namespace

// Figures

TEST(CapCheck, JustInsideAndJustPastTheBound) {
    EXPECT_LT(cap_error_pct(1.0499e-15, 1e-15), cap_bound_pct);
    EXPECT_GT(cap_error_pct(1.0501e-15, 1e-15), cap_bound_pct);
    EXPECT_LT(cap_error_pct(0.9501e-15, 1e-15), cap_bound_pct);
    EXPECT_GT(cap_error_pct(0.9499e-15, 1e-15), cap_bound_pct);

    // one edge of an output just past, one edge of an input just inside
    CapCheck check;
    check.pins = {pin("fw_tri", true, {5e-15, 5e-15}, 5e-15, 5.255e-15), pin("fw_tri", false, {2e-15}, 2.098e-15, 2e-15)};
    judge(check);
    EXPECT_NEAR(check.output.error_pct, 5.1, 1e-9);
    EXPECT_EQ(check.output.where, "fw_tri Z (A=0 TE_B=1) fall");
    EXPECT_NEAR(check.input.error_pct, 4.9, 1e-9);
    EXPECT_EQ(check.input.where, "fw_tri A (TE_B=0) rise");
    EXPECT_LT(check.lane.error_pct, 0);
}

TEST(CapCheck, WorstWhicheverComesFirst) {
    for (bool reversed : {false, true}) {
        CapWorst worst;
        const auto small = [&] { keep_worst(worst, 1.02e-15, 1e-15, "small"); };
        const auto large = [&] { keep_worst(worst, 0.93e-15, 1e-15, "large"); };
        if (reversed) {
            large();
            small();
        } else {
            small();
            large();
        }
        EXPECT_EQ(worst.where, "large");
        EXPECT_NEAR(worst.error_pct, 7, 1e-9);
        EXPECT_DOUBLE_EQ(worst.written, 0.93e-15);
    }

    // the larger state of an output, either way round
    EXPECT_EQ(largest({2.6e-15, 3.1e-15}), 1u);
    EXPECT_EQ(largest({3.1e-15, 2.6e-15}), 0u);
    for (bool reversed : {false, true}) {
        CapCheck check;
        const std::vector<double> states = reversed ? std::vector<double>{3.1e-15, 2.6e-15} : std::vector<double>{2.6e-15, 3.1e-15};
        check.pins = {pin("fw_tri", true, states, 3e-15, 3e-15)};
        judge(check);
        EXPECT_NEAR(check.output.reference, 3.1e-15, 1e-27);
        EXPECT_EQ(check.output.where, std::string("fw_tri Z (A=") + (reversed ? "0" : "1") + " TE_B=1) rise");
    }

    // worst cell and edge, either way round
    for (bool reversed : {false, true}) {
        CapCheck check;
        PinResult first = pin("fw_a", false, {2e-15}, 2.02e-15, 2.06e-15);
        PinResult second = pin("fw_b", false, {2e-15}, 2.08e-15, 2.04e-15);
        check.pins = reversed ? std::vector<PinResult>{second, first} : std::vector<PinResult>{first, second};
        judge(check);
        EXPECT_NEAR(check.input.error_pct, 4, 1e-9);
        EXPECT_EQ(check.input.where, "fw_b A (TE_B=0) rise");
    }

    // worst lane, either way round
    for (bool reversed : {false, true}) {
        CapCheck check;
        const LaneHand near{"fw_tri_serp0960", 81e-15, 5e-15, 5e-15, 87e-15, 86e-15};
        const LaneHand far{"fw_tri_serp2880", 244e-15, 5e-15, 5e-15, 249e-15, 255e-15};
        check.lanes = reversed ? std::vector<LaneHand>{far, near} : std::vector<LaneHand>{near, far};
        judge(check);
        EXPECT_NEAR(check.lane.error_pct, 100.0 * 6 / 249, 1e-9);
        EXPECT_TRUE(test::mentions(check.lane.where, "fw_tri_serp2880 fall")) << check.lane.where;
    }
}

TEST(CapCheck, UnusableValuesFail) {
    EXPECT_THROW(cap_error_pct(1e-15, 0), Error);
    EXPECT_THROW(cap_error_pct(NAN, 1e-15), Error);
    EXPECT_THROW(largest({}), Error);
}

// The AC deck's arithmetic

// Unequal steps and four different capacitances:
//   (1 + 3) / 2 x 0.5 + (3 + 2) / 2 x 0.7 + (2 + 4) / 2 x 0.6 = 1.0 + 1.75 + 1.8 = 4.55 fF V, over 1.8 V
TEST(AcDeck, TrapezoidByHand) {
    EXPECT_NEAR(charge_over_swing({0, 0.5, 1.2, 1.8}, {1e-15, 3e-15, 2e-15, 4e-15}), 4.55e-15 / 1.8, 1e-27);
    // from a bias above 0: 2.2 fF V over 1.1 V
    EXPECT_NEAR(charge_over_swing({0.7, 1.2, 1.8}, {3e-15, 2e-15, 4e-15}), (1.25e-15 + 1.8e-15) / 1.1, 1e-27);

    EXPECT_THROW(charge_over_swing({0, 1.8}, {1e-15}), Error);
    EXPECT_THROW(charge_over_swing({0}, {1e-15}), Error);
    EXPECT_THROW(charge_over_swing({0, 0.9, 0.9}, {1e-15, 1e-15, 1e-15}), Error);
    EXPECT_THROW(charge_over_swing({0, 0.9, 1.8}, {1e-15, NAN, 1e-15}), Error);
}

TEST(AcDeck, BiasStepsCoverTheSupply) {
    for (const auto& [vdd, steps] : {std::pair{1.8, 360}, {1.6, 320}, {1.95, 390}, {1.62, 324}}) {
        const BiasSweep sweep = bias_sweep(vdd, 5e-3);
        EXPECT_EQ(sweep.steps, steps) << vdd;
        EXPECT_LE(sweep.step, 5e-3 + 1e-15);
        EXPECT_NEAR(sweep.points().back(), vdd, 1e-9);
        EXPECT_EQ(sweep.points().size(), static_cast<std::size_t>(steps + 1));
    }
    EXPECT_EQ(bias_sweep(1.8, 4e-3).steps, 450);
    EXPECT_THROW(bias_sweep(0, 5e-3), Error);
    EXPECT_THROW(bias_sweep(1.8, 0), Error);
    EXPECT_THROW(bias_sweep(1.8, 2), Error);
}

TEST(AcDeck, MissingOrUnusableResultFails) {
    const BiasSweep sweep = bias_sweep(1.8, 0.6);
    ASSERT_EQ(sweep.steps, 3);
    spice::Result result;
    result.values = {{"c0", 1e-15}, {"c1", 1e-15}, {"c3", 1e-15}};
    EXPECT_TRUE(test::mentions(test::error_of([&] { read_ac_capacitance(result, sweep, "capac_x"); }),
                               "capac_x: no capacitance c2"));
    result.values["c2"] = 1e-15;
    EXPECT_NEAR(read_ac_capacitance(result, sweep, "capac_x"), 1e-15, 1e-27);
    for (auto& [name, value] : result.values) value = -1e-15;
    EXPECT_TRUE(test::mentions(test::error_of([&] { read_ac_capacitance(result, sweep, "capac_x"); }), "not positive"));

    const DeckCell cell = test_cell("c1 A VGND 1f\n");
    EXPECT_THROW(ac_pin_job(sky130(), cell, "B", {}, sweep, "x", "", root / "decks"), Error);
    EXPECT_THROW(ac_pin_job(sky130(), cell, "A", {{"A", false}}, sweep, "x", "", root / "decks"), Error);
    EXPECT_THROW(ac_pin_job(sky130(), cell, "A", {{"EN", false}}, sweep, "x", "", root / "decks"), Error);
}

// 4.7 fF from A to VGND. A lost 2 pi, a lost minus sign or a doubled amplitude misses by far more
// than the 0.1% held here.
TEST(AcDeck, PlainCapacitorByHand) {
    const double measured = simulate(test_cell("c1 A VGND 4.7f\nc2 Z VGND 1p\n"), "A", {{"TE_B", true}}, "plain");
    EXPECT_NEAR(measured, 4.7e-15, 4.7e-18);
}

// A reverse-biased junction of cj0 = 10 fF, vj = 0.7 V and m = 0.5 on Z, so C(v) = cj0 / sqrt(1 + v / vj)
// and the charge over the swing is 2 cj0 vj (sqrt(1 + VDD / vj) - 1) / VDD:
//   2 x 10 fF x 0.7 V x (sqrt(3.5714) - 1) / 1.8 V = 14 fF V x 0.88982 / 1.8 V = 6.9208 fF
// against 10 fF at 0 V and 5.29 fF at 1.8 V. A bias that never moves reads 10 fF.
TEST(AcDeck, JunctionCapacitanceByHand) {
    const double measured = simulate(test_cell("d1 VGND Z junction\n.model junction d cjo=10f vj=0.7 m=0.5\n"), "Z",
                                     {{"A", false}, {"TE_B", true}}, "junction");
    const double hand = 2 * 10e-15 * 0.7 * (std::sqrt(1 + 1.8 / 0.7) - 1) / 1.8;
    EXPECT_NEAR(hand, 6.9208e-15, 1e-19);
    EXPECT_NEAR(measured, hand, hand * 1e-3);
}

// States

TEST(CapCheck, StatesOfAThreeStateBuffer) {
    const std::vector<std::string> inputs{"A", "TE_B"};
    const Function function("A", inputs), three_state("TE_B", inputs);
    const auto off = floating_states(three_state, inputs);
    ASSERT_EQ(off.size(), 2u);
    EXPECT_EQ(off[0], (State{{"A", false}, {"TE_B", true}}));
    EXPECT_EQ(off[1], (State{{"A", true}, {"TE_B", true}}));
    EXPECT_EQ(input_state(function, three_state, inputs, "A"), (State{{"TE_B", false}}));
    EXPECT_EQ(input_state(function, three_state, inputs, "TE_B"), (State{{"A", false}}));

    // an enable high and an inverting data arc
    const std::vector<std::string> pins{"EN", "A", "B"};
    const Function nand("!(A&B)", pins), enable("!EN", pins);
    const auto off_low = floating_states(enable, pins);
    ASSERT_EQ(off_low.size(), 4u);
    for (const auto& state : off_low) EXPECT_FALSE(state.at("EN"));
    EXPECT_EQ(input_state(nand, enable, pins, "A"), (State{{"EN", true}, {"B", true}}));
    EXPECT_EQ(input_state(nand, enable, pins, "EN"), (State{{"A", false}, {"B", false}}));

    // an input that does nothing, and a driver that is never off
    const std::vector<std::string> three{"A", "TE_B", "C"};
    EXPECT_THROW(input_state(Function("A", three), Function("TE_B", three), three, "C"), Error);
    EXPECT_THROW(floating_states(Function("0", inputs), inputs), Error);
}

// Written libraries

TEST(CapCheck, ReadsTheThreeStateCellsOfALibrary) {
    const auto cells = three_state_cells(sky130(), good_lib, good_netlists);
    ASSERT_EQ(cells.size(), 2u);
    const auto& driver = cells[0];
    EXPECT_EQ(driver.deck.name, "fw_tri");
    EXPECT_TRUE(driver.lane.driver.empty());
    ASSERT_EQ(driver.inputs.size(), 2u);
    EXPECT_EQ(driver.inputs[0].name, "A");
    EXPECT_NEAR(driver.inputs[0].rise, 2.098e-15, 1e-27);
    EXPECT_NEAR(driver.inputs[0].fall, 2e-15, 1e-27);
    EXPECT_NEAR(driver.output.fall, 5.255e-15, 1e-27);
    EXPECT_EQ(driver.output_states.size(), 2u);
    EXPECT_EQ(driver.input_states[0], (State{{"TE_B", false}}));
    EXPECT_EQ(driver.input_states[1], (State{{"A", false}}));
    EXPECT_EQ(driver.deck.ports, (std::vector<std::string>{"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"}));

    const auto& lane = cells[1];
    EXPECT_EQ(lane.deck.name, "fw_tri_serp0960");
    EXPECT_EQ(lane.lane.driver, "fw_tri");
    EXPECT_DOUBLE_EQ(lane.lane.length_um, 960);
}

// C'L = 0.0847606 fF/um x 960 um = 81.370176 fF. Rise: 81.370176 + 5 = 86.370176 fF against 86.37 written;
// fall: 81.370176 + 5.255 = 86.625176 fF against 88 written, 1.5871% off.
TEST(CapCheck, LaneHandByHand) {
    const auto cells = three_state_cells(sky130(), good_lib, good_netlists);
    const auto wire = wire::read_wire_file(root / "tests" / "cases" / "wire" / "met1.toml");
    CapCheck check;
    check.lanes = lane_hands(cells, wire);
    ASSERT_EQ(check.lanes.size(), 1u);
    EXPECT_NEAR(check.lanes[0].line_farad, 81.370176e-15, 1e-24);
    judge(check);
    EXPECT_NEAR(check.lane.error_pct, 100 * (88 - 86.625176) / 86.625176, 1e-9);
    EXPECT_NEAR(check.lane.error_pct, 1.5871, 1e-4);
    EXPECT_TRUE(test::mentions(check.lane.where, "fw_tri_serp0960 fall")) << check.lane.where;

    auto no_wire = wire;
    no_wire.capacitance_fF_per_um = 0;
    EXPECT_THROW(lane_hands(cells, no_wire), Error);
}

TEST(CapCheck, LibraryWithNoThreeStateCellFails) {
    const fs::path plain = cases / "plain" / "lib" / "tt_025C_1v80" / "farwire_sky130A_plain_tt_025C_1v80.lib";
    const std::string message = test::error_of([&] { three_state_cells(sky130(), plain, good_netlists); });
    EXPECT_TRUE(test::mentions(message, plain.string() + ": no cell with a three-state output")) << message;
}

TEST(CapCheck, MissingOrGarbledCapacitanceFails) {
    const fs::path missing = cases / "missing_cap.lib";
    std::string message = test::error_of([&] { three_state_cells(sky130(), missing, good_netlists); });
    EXPECT_TRUE(test::mentions(message, missing.string() + ":43: cell fw_tri pin Z has no positive")) << message;

    const fs::path garbled = cases / "garbled_cap.lib";
    message = test::error_of([&] { three_state_cells(sky130(), garbled, good_netlists); });
    EXPECT_TRUE(test::mentions(message, garbled.string() + ":48:")) << message;
    EXPECT_TRUE(test::mentions(message, "'5.0.1' is not a number")) << message;

    // an input pin without its capacitance
    const auto folder = test::scratch_folder("cap-check", "missing_input");
    std::string text = read_text(good_lib);
    const std::string with = "pin (TE_B) { direction : input; capacitance : 3; rise_capacitance : 3; fall_capacitance : 3;";
    const std::size_t at = text.find(with);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, with.size(), "pin (TE_B) { direction : input;");
    write_text(folder / "missing_input.lib", text);
    message = test::error_of([&] { three_state_cells(sky130(), folder / "missing_input.lib", good_netlists); });
    EXPECT_TRUE(test::mentions(message, "missing_input.lib:") && test::mentions(message, "cell fw_tri pin TE_B has no positive"))
        << message;
}

TEST(CapCheck, LaneWithoutItsDriverFails) {
    const fs::path library = cases / "no_driver.lib";
    const std::string message = test::error_of([&] { three_state_cells(sky130(), library, good_netlists); });
    EXPECT_TRUE(test::mentions(message, library.string() + ":34: lane fw_tri_comb0960 has no driver in the library"))
        << message;
}

TEST(CapCheck, MissingNetlistOrLineFails) {
    const auto folder = test::scratch_folder("cap-check", "netlists");
    std::string message = test::error_of([&] { three_state_cells(sky130(), good_lib, folder); });
    EXPECT_TRUE(test::mentions(message, (folder / "fw_tri.sp").string())) << message;

    // the lane's netlist without its line
    fs::copy_file(good_netlists / "fw_tri.sp", folder / "fw_tri.sp");
    write_text(folder / "fw_tri_serp0960.sp", read_text(good_netlists / "fw_tri.sp") +
                                                  ".subckt fw_tri_serp0960 A TE_B VGND VNB VPB VPWR Z\n"
                                                  "xdriver A TE_B VGND VNB VPB VPWR Z fw_tri\n.ends fw_tri_serp0960\n");
    message = test::error_of([&] { three_state_cells(sky130(), good_lib, folder); });
    EXPECT_TRUE(test::mentions(message, "no .subckt fw_tri_serp0960_line")) << message;
}
