#include <gtest/gtest.h>

#include <cmath>

#include "char/energy.hpp"
#include "common/error.hpp"

using namespace farwire;
using namespace farwire::characterise;

// 20 fC from the supply at 1.8 V is 36 fJ. Leakage: 1.8 V x (1 + 3) / 2 nA x 2 ns = 0.0072 fJ.
// A rising output into 10 fF takes 10 fF x 1.8^2 = 32.4 fJ of it: 36 - 0.0072 - 32.4 = 3.5928 fJ.
// A falling one takes nothing from the supply for the load: 35.9928 fJ.
TEST(Energy, RisingAndFallingBookkeepingByHand) {
    const ChargeRecord record{20e-15, 1e-9, 3e-9, 2e-9};
    EXPECT_NEAR(leakage_energy(record, 1.8), 0.0072e-15, 1e-24);
    EXPECT_NEAR(internal_energy(record, 1.8, 10e-15, true), 3.5928e-15, 1e-22);
    EXPECT_NEAR(internal_energy(record, 1.8, 10e-15, false), 35.9928e-15, 1e-22);
    EXPECT_NEAR(internal_energy(record, 1.8, 0, true), 35.9928e-15, 1e-22);
}

// The v i deck on the same edges: 16.2 fJ goes into the 10 fF load on the rising edge and comes
// back on the falling one, and C V^2 / 2 = 16.2 fJ is taken off either way.
TEST(Energy, PowerDeckAgreesOnAnIdealLoad) {
    const PowerRecord rising{36e-15, 16.2e-15, 1e-9, 3e-9, 2e-9};
    const PowerRecord falling{36e-15, -16.2e-15, 1e-9, 3e-9, 2e-9};
    EXPECT_NEAR(power_energy(rising, 1.8, 10e-15, true), 3.5928e-15, 1e-22);
    EXPECT_NEAR(power_energy(falling, 1.8, 10e-15, true), 35.9928e-15, 1e-22);
}

// An input edge that leaves the output still stores nothing on the load: 36 - 0.0072 fJ.
TEST(Energy, HiddenEdgeTakesNoLoadEnergyOff) {
    const PowerRecord still{36e-15, 0, 1e-9, 3e-9, 2e-9};
    EXPECT_NEAR(power_energy(still, 1.8, 10e-15, false), 35.9928e-15, 1e-22);
    EXPECT_NEAR(internal_energy({20e-15, 1e-9, 3e-9, 2e-9}, 1.8, 10e-15, false), 35.9928e-15, 1e-22);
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
    EXPECT_THROW(power_energy({NAN, 0, 0, 0, 1e-9}, 1.8, 1e-15, true), Error);
    EXPECT_THROW(energy_error_of_bound(NAN, 1e-15), Error);
}
