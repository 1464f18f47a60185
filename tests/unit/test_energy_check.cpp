#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "char/characterise.hpp"
#include "char/energy.hpp"
#include "char/jobs.hpp"
#include "char/three_state.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/render.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "proof/energy_check.hpp"
#include "support.hpp"

using namespace farwire;
using namespace farwire::characterise;
using farwire::proof::PointEnergy;
using farwire::proof::check_held_level;
using farwire::proof::costlier_cycle;
using farwire::proof::largest_over_states;
using farwire::proof::written_z_of;
using farwire::test::error_of;
using farwire::test::mentions;

namespace {

const std::filesystem::path cases = std::filesystem::path(FARWIRE_TEST_CASES) / "energy_check";

const liberty::Pin& pin_z(const liberty::Library& library) {
    for (const auto& pin : library.cells.at(0).pins)
        if (pin.name == "Z") return pin;
    throw Error("no pin Z");
}

wire::PerLength met1() {
    wire::PerLength line;
    line.layer = "met1";
    line.width_um = 0.14;
    line.resistance_ohm_per_um = 0.8929;
    line.capacitance_fF_per_um = 0.08476;
    return line;
}

// The whole check on a case library, which fails before any deck runs
std::string check_error(const std::string& name) {
    return error_of([&] {
        const std::filesystem::path root = std::filesystem::path(FARWIRE_TEST_CASES).parent_path().parent_path();
        const Kit kit = load_kit("sky130A", root);
        const Corner& corner = kit.library_corner("tt_025C_1v80");
        spice::PoolOptions pool;
        pool.jobs = 1;
        pool.run_root = test::scratch_folder("energy_check", name) / "runs";
        pool.cache_dir = pool.run_root.parent_path() / "cache";
        pool.progress = false;
        proof::check_energies(kit, corner, met1(), liberty::read_library(cases / name), kit_corner_text(kit, corner),
                              root / "decks", pool);
    });
}

}  // namespace

// A bus lane's edges at 1.8 V with 20 fF outside and C_Z of 250 fF rising and 240 fF falling.
// Leakage is 1.8 V x (1 + 3) / 2 nA x 20 ns = 0.072 fJ on every edge.
//   Z rising: 880 fJ from the supplies and 20 fF x 1.8 V = 36 fC through the probe, so
//     E = 880 - 36 x 1.8 / 2 - 250 x 1.8^2 / 2 - 0.072 = 880 - 32.4 - 405 - 0.072 = 442.528 fJ.
//   This is the characteriser's value for a supply charge of 880 / 1.8 fC and a load of
//   C_Z + outside = 270 fF, which takes 270 x 1.62 = 437.4 fJ off.
//   Z falling: 14 fJ from the supplies and 36 fC back through the probe, so
//     E = 14 - 32.4 - 240 x 1.62 - 0.072 = 14 - 32.4 - 388.8 - 0.072 = -407.272 fJ.
// Leaving C_Z out gives 847.528 and -18.472 fJ, which miss by 405 and 388.8 fJ.
TEST(EnergyCheck, ZCapacitanceComesOffEachMovingEdgeByHand) {
    const PowerRecord rising{880e-15, 36e-15, 1e-9, 3e-9, 20e-9};
    const PowerRecord falling{14e-15, -36e-15, 1e-9, 3e-9, 20e-9};
    EXPECT_NEAR(driven_energy(rising, 1.8, 250e-15), 442.528e-15, 1e-21);
    EXPECT_NEAR(driven_energy(falling, 1.8, 240e-15), -407.272e-15, 1e-21);
    EXPECT_NEAR(driven_energy(rising, 1.8, 250e-15),
                internal_energy({880e-15 / 1.8, 1e-9, 3e-9, 20e-9}, 1.8, 270e-15, true), 1e-21);

    // a plain cell's value is unchanged
    EXPECT_NEAR(power_energy(rising, 1.8, true), 847.528e-15, 1e-21);
    EXPECT_NEAR(power_energy(falling, 1.8, true), -18.472e-15, 1e-21);
    EXPECT_GT(energy_error_of_bound(power_energy(rising, 1.8, true), driven_energy(rising, 1.8, 250e-15)), 18);
    EXPECT_GT(energy_error_of_bound(power_energy(falling, 1.8, true), driven_energy(falling, 1.8, 240e-15)), 18);

    for (double z : {0.0, -250e-15, double(NAN), double(INFINITY)})
        EXPECT_THROW(driven_energy(rising, 1.8, z), Error) << z;
}

// A disable edge leaves Z floating, so 5 fJ given back to the supplies comes to -5 - 0.072 =
// -5.072 fJ whatever the probe's charge or C_Z. The same record taken as a moving edge with C_Z of
// 250 fF would give -5 - 16.2 - 405 - 0.072 = -426.272 fJ.
TEST(EnergyCheck, DisableEdgeTakesNothingOff) {
    for (double probe : {0.0, 18e-15, -36e-15})
        EXPECT_NEAR(floating_energy({-5e-15, probe, 1e-9, 3e-9, 20e-9}, 1.8), -5.072e-15, 1e-21) << probe;
    EXPECT_NEAR(driven_energy({-5e-15, 18e-15, 1e-9, 3e-9, 20e-9}, 1.8, 250e-15), -426.272e-15, 1e-21);
    EXPECT_THROW(floating_energy({NAN, 0, 1e-9, 3e-9, 20e-9}, 1.8), Error);
    EXPECT_THROW(floating_energy({-5e-15, 0, 1e-9, 3e-9, 0}, 1.8), Error);
}

// 5% of 442.528 fJ is 22.1264 fJ; below 20 fJ the bound is 1 fJ, so the disable edge of -5.072 fJ
// holds from -6.072 to -4.072 fJ.
TEST(EnergyCheck, ThreeStatePointsJustInsideAndJustPastTheBound) {
    const double enabled = driven_energy({880e-15, 36e-15, 1e-9, 3e-9, 20e-9}, 1.8, 250e-15);
    EXPECT_LE(energy_error_of_bound(enabled + 22.12e-15, enabled), 1);
    EXPECT_GT(energy_error_of_bound(enabled + 22.13e-15, enabled), 1);
    EXPECT_LE(energy_error_of_bound(enabled - 22.12e-15, enabled), 1);
    EXPECT_GT(energy_error_of_bound(enabled - 22.13e-15, enabled), 1);
    const double disabled = floating_energy({-5e-15, 0, 1e-9, 3e-9, 20e-9}, 1.8);
    EXPECT_LE(energy_error_of_bound(-6.07e-15, disabled), 1);
    EXPECT_GT(energy_error_of_bound(-6.08e-15, disabled), 1);
    EXPECT_LE(energy_error_of_bound(-4.08e-15, disabled), 1);
    EXPECT_GT(energy_error_of_bound(-4.06e-15, disabled), 1);
}

// Each edge takes its own largest state, and a less negative energy is the larger
TEST(EnergyCheck, LargestOverStatesInBothOrders) {
    const PointEnergy first{5e-15, -6.5e-15};
    const PointEnergy second{2e-15, -6.3e-15};
    for (const auto& states : {std::vector<PointEnergy>{first, second}, std::vector<PointEnergy>{second, first}}) {
        const PointEnergy largest = largest_over_states(states);
        EXPECT_DOUBLE_EQ(largest.rise, 5e-15);
        EXPECT_DOUBLE_EQ(largest.fall, -6.3e-15);
    }
    EXPECT_THROW(largest_over_states({}), Error);
    EXPECT_THROW(largest_over_states({first, {NAN, 0}}), Error);
}

// 1% of 1.8 V is 18 mV
TEST(EnergyCheck, HeldLevelJustInsideAndJustPastOnePercent) {
    EXPECT_NO_THROW(check_held_level(0.0179, true, 1.8));
    EXPECT_NO_THROW(check_held_level(-0.0179, true, 1.8));
    EXPECT_THROW(check_held_level(0.0181, true, 1.8), Error);
    EXPECT_NO_THROW(check_held_level(1.7821, false, 1.8));
    EXPECT_THROW(check_held_level(1.7819, false, 1.8), Error);
    EXPECT_THROW(check_held_level(0.0, false, 1.8), Error);
    EXPECT_THROW(check_held_level(NAN, true, 1.8), Error);
}

TEST(EnergyCheck, ReadsZCapacitanceOfEachEdge) {
    const auto library = liberty::read_library(cases / "bus.lib");
    const ZCapacitance z = written_z_of(pin_z(library), "sky130_fd_sc_hd__ebufn_2", cases / "bus.lib");
    EXPECT_NEAR(z.rise, 3.1e-15, 1e-24);
    EXPECT_NEAR(z.fall, 3.0e-15, 1e-24);
}

TEST(EnergyCheck, MissingOrNegativeZCapacitanceFails) {
    for (const std::string name : {"missing_cz.lib", "negative_cz.lib"}) {
        const auto library = liberty::read_library(cases / name);
        const std::string message =
            error_of([&] { written_z_of(pin_z(library), "sky130_fd_sc_hd__ebufn_2", cases / name); });
        EXPECT_TRUE(mentions(message, name + ": cell sky130_fd_sc_hd__ebufn_2 pin Z: ")) << message;

        const std::string whole = check_error(name);
        EXPECT_TRUE(mentions(whole, name + ": cell sky130_fd_sc_hd__ebufn_2 pin Z: ")) << whole;
    }
    EXPECT_TRUE(mentions(check_error("missing_cz.lib"), "rise_capacitance 0 fF is missing or not above zero"));
    EXPECT_TRUE(mentions(check_error("negative_cz.lib"), "fall_capacitance -3 fF is missing or not above zero"));
    const liberty::Pin not_a_number = [] {
        liberty::Pin pin;
        pin.name = "Z";
        pin.rise_capacitance = NAN;
        pin.fall_capacitance = 3e-15;
        return pin;
    }();
    EXPECT_THROW(written_z_of(not_a_number, "fw_ebuf", "bus.lib"), Error);
}

TEST(EnergyCheck, GarbledZCapacitanceFails) {
    const std::string message = check_error("garbled_cz.lib");
    EXPECT_TRUE(mentions(message, "garbled_cz.lib:57: ")) << message;
    EXPECT_TRUE(mentions(message, "'3.1.7' is not a number")) << message;
}

TEST(EnergyCheck, OutputWithoutItsThreeStateFails) {
    const std::string message = check_error("no_three_state.lib");
    EXPECT_TRUE(mentions(message, "no_three_state.lib: cell sky130_fd_sc_hd__ebufn_2 pin Z: three_state \"\" where "
                                  "the kit's cell has \"(TE_B)\"")) << message;
}

TEST(EnergyCheck, GroupOrIndexThatFitsNoPointFails) {
    const std::string group = check_error("no_group.lib");
    EXPECT_TRUE(mentions(group, "internal_power from TE_B when \"!TE_B\" matches no arc")) << group;
    const std::string loads = check_error("loads_differ.lib");
    EXPECT_TRUE(mentions(loads, "leaves 25 fF outside the cell on its rise index and 26 fF on its fall index"))
        << loads;
    const std::string inside = check_error("inside_cz.lib");
    EXPECT_TRUE(mentions(inside, "leaves no load outside the cell")) << inside;
}

// sky130_fd_sc_hd__ebufn_2 enabled by TE_B falling with A high, at 0.2 ns and 20 fF outside. The
// v i deck holds Z at 0 through its switch and the characteriser's deck through its own pull, and
// both take the same C_Z off, so the two enable energies must agree within the bound whatever C_Z
// is. The disable edge from Z high leaves the output floating and draws a few fJ at most.
TEST(EnergyCheck, EnableDeckAgreesWithTheCharacteriser) {
    const std::filesystem::path root = std::filesystem::path(FARWIRE_TEST_CASES).parent_path().parent_path();
    const Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const CellSpec cell = pick_cells(library_cells(kit, met1()), {"sky130_fd_sc_hd__ebufn_2"}).front();
    const auto groups = enable_groups(cell);
    const auto rising =
        std::find_if(groups.begin(), groups.end(), [](const EnableGroup& group) { return group.enable_rises; });
    ASSERT_NE(rising, groups.end());
    ASSERT_EQ(rising->states.size(), 1u);
    const State& state = rising->states.front();
    ASSERT_TRUE(state.at("A"));

    const auto folder = test::scratch_folder("energy_check", "enable");
    spice::PoolOptions pool;
    pool.jobs = 2;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const auto header = kit_header(kit, corner);
    const std::string corner_text = kit_corner_text(kit, corner);
    const double vdd = corner.vdd, outside = 20e-15, z = 3.1e-15;
    const auto results = spice::run_jobs(
        {power_enable_job(kit, corner, header, cell, rising->enable, rising->disable, state, {{0.2e-9, outside}}, "vi",
                          corner_text, root / "decks"),
         enable_job(kit, corner, header, cell, rising->enable, state, {{0.2e-9, outside}}, "enable", corner_text,
                    root / "decks")},
        pool);

    // Z starts its window at the held 0 V
    EXPECT_LT(std::fabs(results[0].values.at("h0e")), 5e-3);

    const auto record = [&](const std::string& name) {
        const ChargeRecord charge = read_charge(results[0], name);
        return PowerRecord{results[0].values.at("e" + name), results[0].values.at("c" + name), charge.current_before,
                           charge.current_after, charge.window};
    };
    const double vi = driven_energy(record("0e"), vdd, z);
    const double written = read_enable_point(results[1], 0, true, vdd, z + outside).rise.energy;
    EXPECT_LE(energy_error_of_bound(written, vi), 1) << written << " J written, " << vi << " J from v i";
    // the outside load's 20 fF x 1.8 V came through the probe
    EXPECT_NEAR(record("0e").load_charge, outside * vdd, 0.01 * outside * vdd);

    const double disabled = floating_energy(record("0d"), vdd);
    EXPECT_LT(std::fabs(disabled), 20e-15);
}

// The bus at 0 costs 1.4 + 9.3 = 10.7 fJ a cycle and at 1 -0.4 + 11.3 = 10.9 fJ, so both edges come
// from the bus at 1, although the bus at 0 has the larger rising edge.
TEST(EnergyCheck, CostlierBusLevelInBothOrders) {
    const PointEnergy low{1.4e-15, 9.3e-15}, high{-0.4e-15, 11.3e-15};
    for (const auto& levels : {std::vector{low, high}, std::vector{high, low}}) {
        const PointEnergy costlier = costlier_cycle(levels);
        EXPECT_DOUBLE_EQ(costlier.rise, -0.4e-15);
        EXPECT_DOUBLE_EQ(costlier.fall, 11.3e-15);
    }
    EXPECT_TRUE(mentions(error_of([] { costlier_cycle({}); }), "no bus level"));
    EXPECT_TRUE(mentions(error_of([&] { costlier_cycle({low, {std::nan(""), 1e-15}}); }), "not a number"));
}

TEST(EnergyCheck, OutputFloatsOnlyWhileDisabled) {
    const CellSpec cell = pick_cells(library_cells(load_kit("sky130A", std::filesystem::path(FARWIRE_TEST_CASES)
                                                                             .parent_path()
                                                                             .parent_path()),
                                                   met1()),
                                     {"sky130_fd_sc_hd__ebufn_2"})
                              .front();
    EXPECT_TRUE(output_floats(cell, "A", {{"TE_B", true}}));
    EXPECT_FALSE(output_floats(cell, "A", {{"TE_B", false}}));
    EXPECT_FALSE(output_floats(cell, "TE_B", {{"A", true}}));
    CellSpec plain = cell;
    plain.three_state.clear();
    EXPECT_FALSE(output_floats(plain, "A", {{"TE_B", true}}));
}

// A toggling fw_ebufn_2_serp2880 while TE_B is high and the bus holds Z at 1.8 V, at 0.2 ns input
// slew. The floating hidden deck (one whole cycle of A, then each measured edge) must give the
// energy a cycle that a second simulation, six periods of 20 ns of A, draws from the supplies in
// its last period. The DC start that the hidden deck had before reads 10.36 fJ a cycle against
// 10.95 fJ from the periodic run, 5% off. Each edge is also held within 1 fJ of the v i deck.
TEST(EnergyCheck, FloatingHiddenDeckAgreesWithAPeriodicRun) {
    const std::filesystem::path root = std::filesystem::path(FARWIRE_TEST_CASES).parent_path().parent_path();
    const Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const CellSpec cell = pick_cells(library_cells(kit, met1()), {"fw_ebufn_2_serp2880"}).front();
    const State disabled{{"TE_B", true}};
    const auto folder = test::scratch_folder("energy_check", "floating");
    spice::PoolOptions pool;
    pool.jobs = 3;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const auto header = kit_header(kit, corner);
    const std::string corner_text = kit_corner_text(kit, corner);
    const double vdd = corner.vdd, slew = 0.2e-9, load = 20e-15;

    // six periods of A with a ramp of 0.2 ns between the slew thresholds, the last one measured
    const double ramp = slew * header.slew_derate / (header.slew_upper_rise - header.slew_lower_rise);
    const double period = 20e-9;
    std::string pulse = "0 0";
    for (int cycle = 0; cycle < 6; ++cycle) {
        const double at = 1e-9 + cycle * period;
        pulse += " " + number_text(at) + " 0 " + number_text(at + ramp) + " {vdd} " + number_text(at + period / 2) +
                 " {vdd} " + number_text(at + period / 2 + ramp) + " 0";
    }
    const double from = 1e-9 + 5 * period, to = from + period;
    const std::string deck = read_text(root / "tests" / "cases" / "energy_check" / "periodic.sp");
    spice::Job periodic;
    periodic.name = "periodic";
    periodic.deck = spice::render(deck,
                                  {{"corner", corner_text}, {"netlist", cell.netlist}, {"pulse", pulse},
                                   {"from", number_text(from)}, {"to", number_text(to)},
                                   {"stop", number_text(to)}, {"step", number_text(ramp / 10)}},
                                  "periodic.sp");
    periodic.expected = {"cycle"};
    set_up_run(kit, periodic);

    const auto results = spice::run_jobs(
        {floating_hidden_job(kit, corner, header, cell, "A", disabled, {slew}, load, true, "hidden", corner_text,
                             root / "decks"),
         power_floating_job(kit, corner, header, cell, "A", disabled, {{slew, load}}, true, "vi", corner_text,
                            root / "decks"),
         periodic},
        pool);
    const double rise = internal_energy(read_charge(results[0], "0r"), vdd, 0, false);
    const double fall = internal_energy(read_charge(results[0], "0f"), vdd, 0, false);
    const double cycle = results[2].values.at("cycle");
    EXPECT_LE(energy_error_of_bound(rise + fall, cycle), 1) << (rise + fall) << " J against " << cycle << " J";
    EXPECT_NEAR(cycle, 10.95e-15, 0.5e-15);

    const auto record = [&](const std::string& name) {
        const ChargeRecord charge = read_charge(results[1], name);
        return PowerRecord{results[1].values.at("e" + name), results[1].values.at("c" + name), charge.current_before,
                           charge.current_after, charge.window};
    };
    EXPECT_LE(energy_error_of_bound(rise, floating_energy(record("0r"), vdd)), 1);
    EXPECT_LE(energy_error_of_bound(fall, floating_energy(record("0f"), vdd)), 1);
}
