#include <gtest/gtest.h>

#include <cmath>

#include "char/cells.hpp"
#include "char/characterise.hpp"
#include "char/energy.hpp"
#include "char/logic.hpp"
#include "char/three_state.hpp"
#include "common/error.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"
#include "support.hpp"

using namespace farwire;
using namespace farwire::characterise;

// 20 fC from the supply at 1.8 V is 36 fJ, and the leakage is 1.8 V x (1 + 3) / 2 nA x 2 ns = 0.0072 fJ.
// A moving output on 10 fF stores or gives back C V^2 / 2 = 10 fF x 1.8^2 / 2 = 16.2 fJ, so either edge
// gives 36 - 0.0072 - 16.2 = 19.7928 fJ. Taking off C V^2 (32.4 fJ, as the planted fault does) gives
// 3.5928 fJ and taking off nothing gives 35.9928 fJ. Both miss by 16.2 fJ against a bound of 1 fJ.
// A falling output draws about nothing from the supply, so with 0.5 fC (0.9 fJ) it comes to
// 0.9 - 0.0072 - 16.2 = -15.3072 fJ.
TEST(Energy, RisingAndFallingBookkeepingByHand) {
    const ChargeRecord record{20e-15, 1e-9, 3e-9, 2e-9};
    EXPECT_NEAR(leakage_energy(record, 1.8), 0.0072e-15, 1e-24);
    EXPECT_NEAR(internal_energy(record, 1.8, 10e-15, true), 19.7928e-15, 1e-22);
    EXPECT_NEAR(internal_energy(record, 1.8, 0, true), 35.9928e-15, 1e-22);
    EXPECT_NEAR(internal_energy({0.5e-15, 1e-9, 3e-9, 2e-9}, 1.8, 10e-15, true), -15.3072e-15, 1e-22);
    // load taken off twice or not at all
    EXPECT_GT(energy_error_of_bound(3.5928e-15, internal_energy(record, 1.8, 10e-15, true)), 16);
    EXPECT_GT(energy_error_of_bound(35.9928e-15, internal_energy(record, 1.8, 10e-15, true)), 16);
}

// The v i deck on the same edges, with the load term from the probe. 10 fF x 1.8 V = 18 fC goes into
// the load on the rising edge and comes back on the falling one, and 18 fC x 1.8 V / 2 = 16.2 fJ is
// taken off either way. Rising gives 36 - 16.2 - 0.0072 = 19.7928 fJ, as the arc deck gets from the
// load index, and falling gives 0.9 - 16.2 - 0.0072 = -15.3072 fJ.
// Each fC of probe charge short of C V raises the rising value by 0.9 fJ. With the v i value V as
// reference the bound is max(5% of V, 1 fJ), so 19.7928 fJ holds while the shortfall d stays below
// 0.05 (19.7928 + d), that is d < 1.0417 fJ. A probe charge of 16.86 fC (d = 1.026 fJ) holds and
// 16.84 fC (d = 1.044 fJ) does not.
TEST(Energy, PowerDeckAgreesOnAnIdealLoad) {
    const PowerRecord rising{36e-15, 18e-15, 1e-9, 3e-9, 2e-9};
    const PowerRecord falling{0.9e-15, -18e-15, 1e-9, 3e-9, 2e-9};
    EXPECT_NEAR(power_energy(rising, 1.8, true), 19.7928e-15, 1e-22);
    EXPECT_NEAR(power_energy(falling, 1.8, true), -15.3072e-15, 1e-22);
    EXPECT_NEAR(power_energy(rising, 1.8, true), internal_energy({20e-15, 1e-9, 3e-9, 2e-9}, 1.8, 10e-15, true), 1e-22);
    EXPECT_NEAR(power_energy(falling, 1.8, true), internal_energy({0.5e-15, 1e-9, 3e-9, 2e-9}, 1.8, 10e-15, true),
                1e-22);
    const double reference = internal_energy({20e-15, 1e-9, 3e-9, 2e-9}, 1.8, 10e-15, true);
    EXPECT_LE(energy_error_of_bound(reference, power_energy({36e-15, 16.86e-15, 1e-9, 3e-9, 2e-9}, 1.8, true)), 1);
    EXPECT_GT(energy_error_of_bound(reference, power_energy({36e-15, 16.84e-15, 1e-9, 3e-9, 2e-9}, 1.8, true)), 1);
}

// An input edge that leaves the output still stores nothing on the load, so it gives 36 - 0.0072 fJ
// whatever the probe or the load index says.
TEST(Energy, HiddenEdgeTakesNoLoadEnergyOff) {
    const PowerRecord still{36e-15, 0.2e-15, 1e-9, 3e-9, 2e-9};
    EXPECT_NEAR(power_energy(still, 1.8, false), 35.9928e-15, 1e-22);
    EXPECT_NEAR(internal_energy({20e-15, 1e-9, 3e-9, 2e-9}, 1.8, 10e-15, false), 35.9928e-15, 1e-22);
    // load taken off a hidden edge
    EXPECT_GT(energy_error_of_bound(internal_energy({20e-15, 1e-9, 3e-9, 2e-9}, 1.8, 10e-15, true), 35.9928e-15), 1);
}

TEST(Energy, JustInsideAndJustPastTheBound) {
    // 5% of 100 fJ
    EXPECT_LE(energy_error_of_bound(104.99e-15, 100e-15), 1);
    EXPECT_GT(energy_error_of_bound(105.01e-15, 100e-15), 1);
    EXPECT_LE(energy_error_of_bound(95.01e-15, 100e-15), 1);
    EXPECT_GT(energy_error_of_bound(94.99e-15, 100e-15), 1);
    // 1 fJ where 5% is less: at 10 fJ
    EXPECT_LE(energy_error_of_bound(10.99e-15, 10e-15), 1);
    EXPECT_GT(energy_error_of_bound(11.01e-15, 10e-15), 1);
    EXPECT_LE(energy_error_of_bound(-0.99e-15, 0), 1);
    EXPECT_GT(energy_error_of_bound(-1.01e-15, 0), 1);
    EXPECT_DOUBLE_EQ(energy_bound(-100e-15), 5e-15);
}

TEST(Energy, WorstOfAClassWhicheverComesFirst) {
    for (bool reversed : {false, true}) {
        ClassWorst worst;
        const auto small = [&] { take_worst(worst, 10.5e-15, 10e-15, "small"); };
        const auto large = [&] { take_worst(worst, 13e-15, 10e-15, "large"); };
        if (reversed) {
            large();
            small();
        } else {
            small();
            large();
        }
        EXPECT_EQ(worst.where, "large");
        EXPECT_NEAR(worst.error_of_bound, 3, 1e-9);
    }
    ClassWorst untouched;
    EXPECT_LT(untouched.error_of_bound, 0);
}

TEST(Energy, MissingOrGarbledMeasurementFails) {
    EXPECT_THROW(internal_energy({NAN, 0, 0, 1e-9}, 1.8, 1e-15, true), Error);
    EXPECT_THROW(internal_energy({1e-15, INFINITY, 0, 1e-9}, 1.8, 1e-15, true), Error);
    EXPECT_THROW(internal_energy({1e-15, 0, 0, 0}, 1.8, 1e-15, true), Error);
    EXPECT_THROW(power_energy({NAN, 0, 0, 0, 1e-9}, 1.8, true), Error);
    EXPECT_THROW(power_energy({1e-15, NAN, 0, 0, 1e-9}, 1.8, true), Error);
    EXPECT_THROW(energy_error_of_bound(NAN, 1e-15), Error);
}

// sky130_fd_sc_hd__inv_2 at tt_025C_1v80 with a 0.2 ns input slew and 100 fF on Y, in one arc deck of
// the kit. The hand value of each output edge comes from the supply record of the same transient:
//     E = q VDD - VDD (I_before + I_after) / 2 window - C VDD^2 / 2,  C VDD^2 / 2 = 100 fF x 1.8^2 / 2 = 162 fJ
// With ngspice 45 the window is 3.5633 ns on both edges.
//   Y rising (A falling): q = 185.681 fC, q VDD = 334.226 fJ, leakage 1.8 V x (6.627 + 3.846) / 2 pA
//     x 3.5633 ns = 0.00003 fJ, E = 334.226 - 0.00003 - 162 = 172.226 fJ.
//   Y falling (A rising): q = -1.643 fC, q VDD = -2.957 fJ, leakage 1.8 V x (3.510 + 6.627) / 2 pA
//     x 3.5633 ns = 0.00003 fJ, E = -2.957 - 0.00003 - 162 = -164.957 fJ.
// Each edge is also held to its physics, which a factor of 2 on the load term or a swapped edge cannot
// pass. Besides the load, the supply charges only the cell's own few fF (its output diffusion, and
// through the gate capacitance the charge the input moves into or out of VPWR and VPB) and feeds the
// short-circuit current while both devices conduct. That share is of the order of the cell's own
// capacitance times VDD^2, and 16.2 fJ bounds it on either edge. This is a tenth of C VDD^2 / 2 and
// more than the input pin's whole 4.1 fF x 3.24 V^2 = 13.3 fJ.
//   Falling Y: the supply charges nothing outside the cell and here takes back a little more than the
//     short-circuit current draws (q VDD = -2.96 fJ), so E lies within 16.2 fJ of -C VDD^2 / 2, in
//     [-178.2, -145.8] fJ.
//   Rising Y: q is the load's C VDD = 180 fC (324 fJ) plus the cell's own share of 5.68 fC (10.23 fJ),
//     so E lies in [C VDD^2 / 2, C VDD^2 / 2 + 16.2 fJ], that is [162, 178.2] fJ.
// The old convention (C VDD^2 off a rising output, nothing off a falling one) gives +10.2 and -3.0 fJ,
// the planted fault (C VDD^2 off both) +10.2 and -327.0 fJ, and a swapped edge -165.0 and +172.2 fJ.
// Each misses its interval by more than 140 fJ.
TEST(Energy, KitInverterRiseAndFallByHand) {
    const std::filesystem::path root = std::filesystem::path(FARWIRE_TEST_CASES).parent_path().parent_path();
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    wire::PerLength met1;   // only lanes use it
    met1.layer = "met1";
    met1.width_um = 0.14;
    met1.resistance_ohm_per_um = 0.8929;
    met1.capacitance_fF_per_um = 0.08476;
    const CellSpec cell = pick_cells(library_cells(kit, met1), {"sky130_fd_sc_hd__inv_2"}).front();
    const auto arcs = arcs_of(Function(cell.function, cell.inputs), cell.inputs);
    ASSERT_EQ(arcs.size(), 1u);
    ASSERT_EQ(arcs[0].sense, "negative_unate");
    const double vdd = corner.vdd, load = 100e-15;
    ASSERT_DOUBLE_EQ(vdd, 1.8);

    const auto folder = test::scratch_folder("energy", "inv_2");
    spice::PoolOptions pool;
    pool.jobs = 2;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const auto job = arc_job(kit, corner, kit_header(kit, corner), cell, arcs[0], arcs[0].side_states[0],
                             {{0.2e-9, load}}, "inv_2", kit_corner_text(kit, corner), root / "decks");
    const auto result = spice::run_jobs({job}, pool).front();
    const Measured measured = read_point(result, 0, false, vdd, load, load);

    const double stored = load * vdd * vdd / 2;
    EXPECT_NEAR(stored, 162e-15, 1e-27);
    // negative arc, so A falling is Y rising
    const ChargeRecord rising = read_charge(result, "0f");
    const ChargeRecord falling = read_charge(result, "0r");
    const auto by_hand = [&](const ChargeRecord& r) {
        return r.charge * vdd - vdd * (r.current_before + r.current_after) / 2 * r.window - stored;
    };
    const double rise = by_hand(rising), fall = by_hand(falling);
    EXPECT_NEAR(rise, 172.226e-15, 1e-15);
    EXPECT_NEAR(fall, -164.957e-15, 1e-15);

    // written energies
    EXPECT_NEAR(measured.rise.energy, rise, 1e-18);
    EXPECT_NEAR(measured.fall.energy, fall, 1e-18);

    // falling Y within 16.2 fJ of -C VDD^2 / 2
    const double margin = 16.2e-15;
    EXPECT_GE(measured.fall.energy, -stored - margin);
    EXPECT_LE(measured.fall.energy, -stored + margin);
    // rising Y up to 16.2 fJ above C VDD^2 / 2
    EXPECT_GE(measured.rise.energy, stored);
    EXPECT_LE(measured.rise.energy, stored + margin);
    // supply charge just above C VDD rising, near zero falling
    EXPECT_GT(rising.charge, load * vdd);
    EXPECT_LT(rising.charge * vdd, load * vdd * vdd + margin);
    EXPECT_LT(std::fabs(falling.charge * vdd), margin);
}

// fw_ebufn_2_serp2880 at tt_025C_1v80 from A with TE_B low, 0.2 ns input slew and 20 fF outside
// the cell, in the characteriser's own decks. Z's capacitance with the driver off, C_Z, comes from
// the Z deck as it is written, 247.262 fF on both edges with ngspice 45, so each moving edge takes
//     (C_Z + outside) VDD^2 / 2 = 267.262 fF x 1.8^2 / 2 = 432.964 fJ
// off the supply energy. The window is 28.706 ns, and leakage over it is under 0.001 fJ.
//   Z rising: q = 480.683 fC, q VDD = 865.229 fJ, E = 865.229 - 432.964 = 432.265 fJ.
//   Z falling: q = 7.759 fC, q VDD = 13.966 fJ, E = 13.966 - 432.964 = -418.998 fJ.
// Besides the line and the load, the supply charges only the driver's own nodes and feeds the
// short-circuit current, which stays inside 20 fJ on either edge here, so each edge is held to
// within 20 fJ of +432.964 or -432.964 fJ. Taking C VDD^2 off (the planted fault) gives -0.7 fJ
// rising, leaving C_Z out gives 832.8 fJ, and a swapped edge -419.0 fJ: each misses by over
// 380 fJ.
// A toggling while TE_B is high leaves Z floating, so nothing comes off. The bus holds Z at 1.8 V and
// A makes one whole cycle before each measured edge:
//   A rising: q = 0.097 fC, E = 0.174 fJ. A falling: q = 5.929 fC, E = 10.673 fJ.
// Both lie in [-1, 20] fJ, where the 32.4 fJ of the outside load alone would not.
TEST(Energy, BusLaneRiseFallAndHiddenByHand) {
    const std::filesystem::path root = std::filesystem::path(FARWIRE_TEST_CASES).parent_path().parent_path();
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    wire::PerLength met1;
    met1.layer = "met1";
    met1.width_um = 0.14;
    met1.resistance_ohm_per_um = 0.8929;
    met1.capacitance_fF_per_um = 0.08476;
    const CellSpec cell = pick_cells(library_cells(kit, met1), {"fw_ebufn_2_serp2880"}).front();
    const auto arcs = timed_arcs(cell);
    ASSERT_EQ(arcs[0].input, "A");
    ASSERT_EQ(arcs[0].sense, "positive_unate");
    ASSERT_EQ(arcs[0].side_states.size(), 1u);
    const double vdd = corner.vdd, outside = 20e-15, slew = 0.2e-9;

    const auto folder = test::scratch_folder("energy", "bus_lane");
    spice::PoolOptions pool;
    pool.jobs = 3;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const auto header = kit_header(kit, corner);
    const std::string corner_text = kit_corner_text(kit, corner);
    const auto states = floating_states(cell);
    const auto results = spice::run_jobs(
        {z_job(kit, corner, cell, states, "z", corner_text, root / "decks"),
         arc_job(kit, corner, header, cell, arcs[0], arcs[0].side_states[0], {{slew, outside}}, "data", corner_text,
                 root / "decks"),
         floating_hidden_job(kit, corner, header, cell, "A", State{{"TE_B", true}}, {slew}, outside, true, "hidden",
                             corner_text, root / "decks")},
        pool);
    std::vector<ZCapacitance> measured_z;
    for (std::size_t state = 0; state < states.size(); ++state)
        measured_z.push_back(read_z(results[0], std::to_string(state)));
    const ZCapacitance z = written_z(largest_z(measured_z));
    const Measured measured = read_point(results[1], 0, true, vdd, outside + z.rise, outside + z.fall);

    // data arc, positive, so A rising is Z rising
    const ChargeRecord rising = read_charge(results[1], "0r");
    const ChargeRecord falling = read_charge(results[1], "0f");
    const auto by_hand = [&](const ChargeRecord& r, double stored) {
        return r.charge * vdd - vdd * (r.current_before + r.current_after) / 2 * r.window - stored;
    };
    const double stored_rise = (z.rise + outside) * vdd * vdd / 2;
    const double stored_fall = (z.fall + outside) * vdd * vdd / 2;
    const double rise = by_hand(rising, stored_rise), fall = by_hand(falling, stored_fall);
    EXPECT_NEAR(z.rise, 247.262e-15, 0.01e-15);
    EXPECT_NEAR(z.fall, 247.262e-15, 0.01e-15);
    EXPECT_NEAR(stored_rise, 432.964e-15, 0.02e-15);
    EXPECT_NEAR(rise, 432.265e-15, 0.1e-15);
    EXPECT_NEAR(fall, -418.998e-15, 0.1e-15);

    // written energies
    EXPECT_NEAR(measured.rise.energy, rise, 1e-18);
    EXPECT_NEAR(measured.fall.energy, fall, 1e-18);

    // each edge within 20 fJ of the stored energy, of its own sign
    const double margin = 20e-15;
    EXPECT_NEAR(measured.rise.energy, stored_rise, margin);
    EXPECT_NEAR(measured.fall.energy, -stored_fall, margin);

    // hidden: A toggles while the driver is off
    const ChargeRecord hidden_rise = read_charge(results[2], "0r");
    const ChargeRecord hidden_fall = read_charge(results[2], "0f");
    const double still_rise = internal_energy(hidden_rise, vdd, outside, false);
    const double still_fall = internal_energy(hidden_fall, vdd, outside, false);
    EXPECT_NEAR(still_rise, by_hand(hidden_rise, 0), 1e-20);
    EXPECT_NEAR(still_fall, by_hand(hidden_fall, 0), 1e-20);
    EXPECT_NEAR(still_rise, 0.174e-15, 0.01e-15);
    EXPECT_NEAR(still_fall, 10.673e-15, 0.01e-15);
    for (double energy : {still_rise, still_fall}) {
        EXPECT_GE(energy, -1e-15);
        EXPECT_LE(energy, margin);
    }
}
