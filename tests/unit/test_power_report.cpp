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
