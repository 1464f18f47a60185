#include <gtest/gtest.h>

#include "common/error.hpp"
#include "report/power_report.hpp"
#include "support.hpp"

using namespace farwire;

namespace {

const std::filesystem::path cases = std::filesystem::path(FARWIRE_TEST_CASES) / "power";

liberty::Table constant(double value) {
    liberty::Table table;
    table.index_1 = {0.1e-9, 1e-9};
    table.index_2 = {1e-15, 100e-15};
    table.values = {{value, value}, {value, value}};
    return table;
}

liberty::Table by_slew(double first, double last) {
    liberty::Table table;
    table.index_1 = {0.1e-9, 1e-9};
    table.values = {{first, last}};
    return table;
}

liberty::Cell mux() {
    liberty::Cell cell;
    cell.name = "fw_mux2_4_serp2880";
    liberty::Pin a0{"A0", "input", "", "", 2e-15, 2e-15, 0, "VPWR", "VGND", {}, {}};
    a0.internal_powers.push_back({"", "S", by_slew(2e-15, 11e-15), by_slew(1e-15, 10e-15)});
    liberty::Pin x{"X", "output", "(A0&!S) | (A1&S)", "", 0, 0, 0, "VPWR", "VGND", {}, {}};
    x.internal_powers.push_back({"A1", "S", constant(10e-15), constant(4e-15)});
    cell.pins = {a0, x};
    return cell;
}

}  // namespace

TEST(PowerReport, BenchFigures) {
    const auto figures = report::bench_figures(cases / "figures.out");
    EXPECT_DOUBLE_EQ(figures.at("sta_power_uW"), 91.6636);
    EXPECT_DOUBLE_EQ(figures.at("lane_power_error_pct"), 0.0557);
    EXPECT_EQ(figures.size(), 3u);
    EXPECT_TRUE(test::mentions(test::error_of([] { report::bench_figures(cases / "garbled.out"); }),
                               "garbled.out:2: spice_power_uW = '9l.6' is no number"));
    EXPECT_TRUE(test::mentions(test::error_of([] { report::bench_figures(cases / "absent.out"); }), "cannot read"));
}

// Hidden at 0.2 ns: rising 2 + (0.1 / 0.9) x 9 = 3 fJ, falling 1 + 1 = 2 fJ, so 5 fJ a cycle.
// Active: 10 + 4 fJ internal and 10 fF x 1.8^2 = 32.4 fJ for the load, 46.4 fJ a cycle.
TEST(PowerReport, IdleShareByHand) {
    const auto share = report::idle_share(mux(), 0.2e-9, 10e-15, 1.8);
    EXPECT_NEAR(share.hidden, 5e-15, 1e-24);
    EXPECT_NEAR(share.active, 46.4e-15, 1e-24);
    EXPECT_TRUE(test::mentions(test::error_of([] { report::idle_share(mux(), 2e-9, 10e-15, 1.8); }), "outside its index"));
    auto bare = mux();
    bare.pins[0].internal_powers.clear();
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::idle_share(bare, 0.2e-9, 10e-15, 1.8); }), "no hidden power"));
}

namespace {

// Z holds 200 fF with the driver off on both edges. A's hidden power at 0.2 ns is 3 fJ rising and
// 2 fJ falling; from A, Z's internal energy is 400 fJ rising and -390 fJ falling everywhere.
liberty::Cell bus_lane() {
    liberty::Cell cell;
    cell.name = "fw_ebufn_2_serp2880";
    liberty::Pin a{"A", "input", "", "", 2e-15, 2e-15, 0, "VPWR", "VGND", {}, {}};
    a.internal_powers.push_back({"", "TE_B", by_slew(2e-15, 11e-15), by_slew(1e-15, 10e-15)});
    liberty::Pin enable{"TE_B", "input", "", "", 3e-15, 3e-15, 0, "VPWR", "VGND", {}, {}};
    liberty::Pin z{"Z", "output", "(A)", "(TE_B)", 200e-15, 200e-15, 0, "VPWR", "VGND", {}, {}};
    liberty::Table rise = constant(400e-15), fall = constant(-390e-15);
    for (liberty::Table* table : {&rise, &fall}) table->index_2 = {201e-15, 300e-15};
    z.internal_powers.push_back({"A", "!TE_B", rise, fall});
    cell.pins = {a, enable, z};
    cell.leakage = {{"!A&!TE_B", 1e-9}, {"A&!TE_B", 2e-9}, {"!A&TE_B", 4e-9}, {"A&TE_B", 8e-9}};
    return cell;
}

}  // namespace

// Idle: 3 + 2 fJ of hidden power a cycle, and leakage (4 + 8) / 2 = 6 nW in the states with TE_B
// high, where Z floats. Active into 10 fF: 400 - 390 fJ internal and 210 fF x 1.8^2 = 680.4 fJ,
// 690.4 fJ a cycle. Counting the driven states' leakage would give 3.75 nW, and leaving C_Z out of
// the active cycle 42.4 fJ.
TEST(PowerReport, BusIdleByHand) {
    const auto idle = report::bus_idle(bus_lane(), 0.2e-9, 10e-15, 1.8);
    EXPECT_NEAR(idle.hidden, 5e-15, 1e-24);
    EXPECT_NEAR(idle.floating_leakage, 6e-9, 1e-18);
    EXPECT_NEAR(idle.active, 690.4e-15, 1e-24);

    auto no_z = bus_lane();
    no_z.pins[2].rise_capacitance = 0;
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::bus_idle(no_z, 0.2e-9, 10e-15, 1.8); }),
                               "no capacitance with the driver off"));
    auto driven_only = bus_lane();
    driven_only.leakage.resize(2);
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::bus_idle(driven_only, 0.2e-9, 10e-15, 1.8); }),
                               "no leakage state in which Z floats"));
    auto no_hidden = bus_lane();
    no_hidden.pins[0].internal_powers.clear();
    EXPECT_TRUE(test::mentions(test::error_of([&] { report::bus_idle(no_hidden, 0.2e-9, 10e-15, 1.8); }),
                               "no hidden power of A"));
    EXPECT_TRUE(test::mentions(test::error_of([] { report::bus_idle(bus_lane(), 2e-9, 10e-15, 1.8); }),
                               "outside its index"));
}
