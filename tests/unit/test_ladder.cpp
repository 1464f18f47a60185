#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"
#include "wire/ladder.hpp"
#include "wire/wire.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using farwire::Error;
using namespace farwire::wire;

namespace {

using farwire::test::error_of;
using farwire::test::mentions;

fs::path scratch(const std::string& name) {
    return farwire::test::scratch_folder("ladder", name);
}

const fs::path root = fs::path(FARWIRE_TEST_CASES) / ".." / "..";
const fs::path deck = root / "decks" / "ladder_check.sp";

farwire::Wire sky130_met1() {
    farwire::Wire wire;
    wire.layer = "met1";
    wire.magic_layer = "metal1";
    wire.width_um = 0.14;
    wire.sheet_ohm = 0.124;
    wire.thickness_um = 0.36;
    wire.height_um = 1.3761;
    wire.tc1 = 3.179e-3;
    wire.tc2 = 3.094e-7;
    wire.tref_c = 30;
    return wire;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        lines.push_back(line);
    }
    return lines;
}

std::string replace_line(const std::string& text, int number, const std::string& line) {
    auto lines = lines_of(text);
    lines.at(number - 1) = line;
    std::string out;
    for (const auto& each : lines) {
        out += each + "\n";
    }
    return out;
}

// R' and C' of the stored sky130A met1 extraction
PerLength met1_line() {
    PerLength line;
    line.layer = "met1";
    line.width_um = 0.14;
    line.length_um = 1000;
    line.resistance_ohm_per_um = 892.853 / 999.995;
    line.capacitance_fF_per_um = 0.0847606;
    return line;
}

farwire::spice::PoolOptions pool_options(const std::string& name) {
    farwire::spice::PoolOptions options;
    options.jobs = 2;
    options.run_root = scratch(name) / "runs";
    options.cache_dir = scratch(name + "-cache");
    options.progress = false;
    return options;
}

// A check whose ladder holds exactly 1000 ohm and 100 fF, against given R' L and C' L.
LadderCheck written_check(double resistance_ohm, double capacitance_fF) {
    LadderCheck check;
    check.job.name = "ladder_check_met1";
    check.ladder = ladder_subckt("wire_ladder", 1000, 100, 10, sky130_met1());
    check.resistance_ohm = resistance_ohm;
    check.capacitance_fF = capacitance_fF;
    check.hot_c = 100;
    check.hot_hand_ohm = resistance_at(resistance_ohm, sky130_met1(), 100);
    return check;
}

farwire::spice::Measures measures(double ladder_delay, double urc_delay, double hot_ohm) {
    return {{"ladder_delay", ladder_delay}, {"urc_delay", urc_delay}, {"ladder_hot_ohm", hot_ohm}};
}

}  // namespace

// writer

TEST(Ladder, TenSegmentsHoldTheTotals) {
    const std::string text = ladder_subckt("wire_ladder", 2571.4286, 244.1105, 10, sky130_met1());
    const LadderTotals totals = ladder_totals(text, "ladder");
    EXPECT_EQ(totals.resistors, 10);
    EXPECT_EQ(totals.capacitors, 20);
    EXPECT_NEAR(totals.resistance_ohm, 2571.4286, 2571.4286 * 1e-14);
    EXPECT_NEAR(totals.capacitance_fF, 244.1105, 244.1105 * 1e-14);
}

TEST(Ladder, WritesEverySegment) {
    const auto lines = lines_of(ladder_subckt("wire_ladder", 1000, 100, 10, sky130_met1()));
    ASSERT_EQ(lines.size(), 34u);
    EXPECT_EQ(lines[1], ".subckt wire_ladder in out");
    EXPECT_EQ(lines[2], ".model wire_ladder_wire r tc1=0.003179 tc2=3.094e-07 tnom=30");
    EXPECT_EQ(lines[3], "R1 in n1 wire_ladder_wire r=100");
    EXPECT_EQ(lines[4], "C1a in 0 5f");
    EXPECT_EQ(lines[5], "C1b n1 0 5f");
    EXPECT_EQ(lines[6], "R2 n1 n2 wire_ladder_wire r=100");
    EXPECT_EQ(lines[30], "R10 n9 out wire_ladder_wire r=100");
    EXPECT_EQ(lines[32], "C10b out 0 5f");
    EXPECT_EQ(lines[33], ".ends wire_ladder");
}

TEST(Ladder, OneSegmentRunsInToOut) {
    const auto lines = lines_of(ladder_subckt("one", 1000, 1, 1, sky130_met1()));
    ASSERT_EQ(lines.size(), 7u);
    EXPECT_EQ(lines[3], "R1 in out one_wire r=1000");
}

TEST(Ladder, ParameterLadderDividesTheTotals) {
    const std::string text = ladder_subckt_param("line", "rline", "cline", 10, sky130_met1());
    const auto lines = lines_of(text);
    ASSERT_EQ(lines.size(), 34u);
    EXPECT_EQ(lines[3], "R1 in n1 line_wire r={rline/10}");
    EXPECT_EQ(lines[4], "C1a in 0 {cline/20}");
    EXPECT_EQ(lines[32], "C10b out 0 {cline/20}");
    EXPECT_TRUE(mentions(error_of([&] { ladder_totals(text, "ring.sp"); }), "ring.sp:4: unparsed line"));
    EXPECT_TRUE(mentions(error_of([] { ladder_subckt_param("line", "r line", "cline", 10, sky130_met1()); }),
                         "SPICE names"));
}

TEST(Ladder, BadArgumentsFail) {
    const farwire::Wire wire = sky130_met1();
    EXPECT_TRUE(mentions(error_of([&] { ladder_subckt("wire ladder", 1000, 100, 10, wire); }), "SPICE name"));
    EXPECT_TRUE(mentions(error_of([&] { ladder_subckt("w", 1000, 100, 0, wire); }), "segment"));
    EXPECT_TRUE(mentions(error_of([&] { ladder_subckt("w", -1000, 100, 10, wire); }), "positive"));
    EXPECT_TRUE(mentions(error_of([&] { ladder_subckt("w", 1000, 0, 10, wire); }), "positive"));
    EXPECT_TRUE(mentions(error_of([&] { ladder_subckt("w", 1000, NAN, 10, wire); }), "positive"));
}

// totals

TEST(LadderTotals, GarbledValueNamesLine) {
    const std::string text = replace_line(ladder_subckt("w", 1000, 100, 10, sky130_met1()), 8, "C2a n1 0 5x3f");
    const std::string message = error_of([&] { ladder_totals(text, "lane.sp"); });
    EXPECT_TRUE(mentions(message, "lane.sp:8: unparsed line")) << message;
}

TEST(LadderTotals, GarbledResistorValueNamesLine) {
    const std::string text = replace_line(ladder_subckt("w", 1000, 100, 10, sky130_met1()), 7, "R2 n1 n2 w_wire r=1.0.0");
    const std::string message = error_of([&] { ladder_totals(text, "lane.sp"); });
    EXPECT_TRUE(mentions(message, "lane.sp:7: unparsed line")) << message;
}

TEST(LadderTotals, MissingValueNamesLine) {
    const std::string text = replace_line(ladder_subckt("w", 1000, 100, 10, sky130_met1()), 4, "R1 in n1");
    const std::string message = error_of([&] { ladder_totals(text, "lane.sp"); });
    EXPECT_TRUE(mentions(message, "lane.sp:4: unparsed line")) << message;
}

TEST(LadderTotals, ForeignElementNamesLine) {
    const std::string text = replace_line(ladder_subckt("w", 1000, 100, 10, sky130_met1()), 5, "L1 in 0 1n");
    const std::string message = error_of([&] { ladder_totals(text, "lane.sp"); });
    EXPECT_TRUE(mentions(message, "lane.sp:5: unparsed line")) << message;
}

TEST(LadderTotals, NegativeValueNamesLine) {
    const std::string text = replace_line(ladder_subckt("w", 1000, 100, 10, sky130_met1()), 4, "R1 in n1 -100 w_wire");
    const std::string message = error_of([&] { ladder_totals(text, "lane.sp"); });
    EXPECT_TRUE(mentions(message, "lane.sp:4: element value must be positive")) << message;
}

TEST(LadderTotals, EmptyNetlistFails) {
    const std::string message = error_of([] { ladder_totals("* nothing\n", "lane.sp"); });
    EXPECT_TRUE(mentions(message, "lane.sp: no ladder")) << message;
}

TEST(LadderTotals, SpiceNumbers) {
    double value = 0;
    EXPECT_TRUE(spice_number("10k", value));
    EXPECT_DOUBLE_EQ(value, 1e4);
    EXPECT_TRUE(spice_number("2.5f", value));
    EXPECT_DOUBLE_EQ(value, 2.5e-15);
    EXPECT_TRUE(spice_number("1Meg", value));
    EXPECT_DOUBLE_EQ(value, 1e6);
    EXPECT_TRUE(spice_number("1e-3", value));
    EXPECT_DOUBLE_EQ(value, 1e-3);
    EXPECT_TRUE(spice_number("3ohm", value));
    EXPECT_DOUBLE_EQ(value, 3);
    for (const char* bad : {"", "abc", "5x3", "nan", "inf", "0x10", "1f2", " 1"}) {
        EXPECT_FALSE(spice_number(bad, value)) << bad;
    }
}

// figures and bounds

TEST(LadderFigures, TotalsErrorIsTheWorseOfRAndC) {
    // R off by 0.05 %, C by -0.02 %, then the other way round
    LadderFigures figures = ladder_figures(written_check(1000 / 1.0005, 100 / 0.9998), measures(1e-10, 1e-10, 1));
    EXPECT_NEAR(figures.totals_error_pct, 0.05, 1e-9);
    figures = ladder_figures(written_check(1000 / 0.9998, 100 / 1.0005), measures(1e-10, 1e-10, 1));
    EXPECT_NEAR(figures.totals_error_pct, 0.05, 1e-9);
    figures = ladder_figures(written_check(1000 / 0.9995, 100 / 1.0002), measures(1e-10, 1e-10, 1));
    EXPECT_NEAR(figures.totals_error_pct, -0.05, 1e-9);
    figures = ladder_figures(written_check(1000 / 1.0002, 100 / 0.9995), measures(1e-10, 1e-10, 1));
    EXPECT_NEAR(figures.totals_error_pct, -0.05, 1e-9);
}

TEST(LadderFigures, TotalsJustPastTenthOfAPercent) {
    const auto totals = [](double ratio) {
        return ladder_figures(written_check(1000 / ratio, 100), measures(1e-10, 1e-10, 1)).totals_error_pct;
    };
    EXPECT_FALSE(within(totals(1.00101), totals_bound_pct));
    EXPECT_TRUE(within(totals(1.00099), totals_bound_pct));
    EXPECT_TRUE(within(totals(0.99901), totals_bound_pct));
    EXPECT_FALSE(within(totals(0.99899), totals_bound_pct));
}

TEST(LadderFigures, DelayJustPastThreePercent) {
    const auto delay = [](double ladder) {
        return ladder_figures(written_check(1000, 100), measures(ladder, 1e-10, 1)).delay_error_pct;
    };
    EXPECT_FALSE(within(delay(1.0301e-10), delay_bound_pct));
    EXPECT_TRUE(within(delay(1.0299e-10), delay_bound_pct));
    EXPECT_TRUE(within(delay(0.9701e-10), delay_bound_pct));
    EXPECT_FALSE(within(delay(0.9699e-10), delay_bound_pct));
}

TEST(LadderFigures, HotResistanceAgainstHand) {
    const LadderCheck check = written_check(1000, 100);
    const LadderFigures figures = ladder_figures(check, measures(1e-10, 1e-10, 1224.04606 * 1.01));
    EXPECT_NEAR(check.hot_hand_ohm, 1224.04606, 1e-6);
    EXPECT_NEAR(figures.hot_error_pct, 1, 1e-9);
}

TEST(LadderFigures, MissingValueFails) {
    const std::string message = error_of([] {
        ladder_figures(written_check(1000, 100), {{"ladder_delay", 1e-10}, {"ladder_hot_ohm", 1}});
    });
    EXPECT_TRUE(mentions(message, "ladder_check_met1: no value for urc_delay")) << message;
}

TEST(LadderFigures, NonPositiveValueFails) {
    EXPECT_TRUE(mentions(error_of([] { ladder_figures(written_check(1000, 100), measures(-1e-10, 1e-10, 1)); }),
                         "delay is not positive"));
    EXPECT_TRUE(mentions(error_of([] { ladder_figures(written_check(1000, 100), measures(1e-10, 1e-10, 0)); }),
                         "hot resistance"));
}

// deck

TEST(LadderDeck, RendersWithoutModels) {
    const LadderCheck check = ladder_check(deck, met1_line(), sky130_met1(), LadderSetup{});
    const auto lines = lines_of(check.job.deck);
    EXPECT_EQ(lines.at(0).rfind("* ladder check of met1", 0), 0u);
    EXPECT_NE(check.job.deck.find(check.ladder), std::string::npos);
    EXPECT_NE(check.job.deck.find("set num_threads=1"), std::string::npos);
    EXPECT_EQ(check.job.deck.find("${"), std::string::npos);
    EXPECT_NEAR(check.resistance_ohm, 892.853 / 999.995 * 2880, 1e-9);
    EXPECT_NEAR(check.capacitance_fF, 0.0847606 * 2880, 1e-9);
    EXPECT_EQ(check.job.expected, (std::vector<std::string>{"ladder_delay", "urc_delay", "ladder_hot_ohm"}));
}

TEST(LadderDeck, MissingDeckFails) {
    const std::string message =
        error_of([] { ladder_check(root / "decks" / "nokit.sp", met1_line(), sky130_met1(), LadderSetup{}); });
    EXPECT_TRUE(mentions(message, "nokit.sp")) << message;
}

TEST(LadderDeck, NoExtractionFails) {
    const std::string message = error_of([] { ladder_check(deck, PerLength{}, sky130_met1(), LadderSetup{}); });
    EXPECT_TRUE(mentions(message, "no extracted")) << message;
}

// ngspice runs (about a second each)

TEST(LadderNgspice, ModelResistorReadsHandValueAt100C) {
    farwire::spice::Job job;
    job.name = "one_kohm";
    job.deck = "* 1 kohm model resistor at 100 C\n" + ladder_subckt("one", 1000, 1, 1, sky130_met1()) +
               ladder_subckt_param("oneparam", "rline", "cline", 1, sky130_met1()) +
               ".param rline=1000 cline=1f\n"
               "Vtest a 0 dc 1\nXone a b one\nVsense b 0 dc 0\n"
               "Vparam c 0 dc 1\nXparam c d oneparam\nVparam_sense d 0 dc 0\n"
               ".control\nset num_threads=1\noption temp=100\nop\n"
               "let r = 1 / i(vsense)\nlet rparam = 1 / i(vparam_sense)\n"
               "echo \"farwire: r_hot = $&r\"\necho \"farwire: rparam_hot = $&rparam\"\n.endc\n.end\n";
    job.expected = {"r_hot", "rparam_hot"};
    const auto results = farwire::spice::run_jobs({job}, pool_options("one"));
    // 1000 x (1 + 3.179e-3 x 70 + 3.094e-7 x 70^2) = 1224.04606 ohm, echoed to six digits
    EXPECT_NEAR(results.at(0).values.at("r_hot"), 1224.04606, 0.005);
    EXPECT_NEAR(results.at(0).values.at("rparam_hot"), 1224.04606, 0.005);
}

TEST(LadderNgspice, ChecksSky130Met1Ladder) {
    const LadderCheck check = ladder_check(deck, met1_line(), sky130_met1(), LadderSetup{});
    const auto results = farwire::spice::run_jobs({check.job}, pool_options("bare"));
    const LadderFigures figures = ladder_figures(check, results.at(0).values);
    std::cout << "ladder " << figures.ladder_delay_s << " s, URC " << figures.urc_delay_s << " s, delay error "
              << figures.delay_error_pct << " %, totals error " << figures.totals_error_pct << " %, hot "
              << figures.hot_ohm << " ohm (" << figures.hot_error_pct << " %)\n";
    EXPECT_TRUE(within(figures.totals_error_pct, totals_bound_pct));
    EXPECT_TRUE(within(figures.delay_error_pct, delay_bound_pct));
    EXPECT_NEAR(figures.hot_error_pct, 0, 1e-3);
}

TEST(LadderNgspice, ChecksWithSky130Models) {
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
    LadderSetup setup;
    setup.models = ".lib " + std::string(pdk) + "/sky130A/libs.tech/combined/sky130.lib.spice tt";
    LadderCheck check = ladder_check(deck, met1_line(), sky130_met1(), setup);
    check.job.files[".spiceinit"] = "set ngbehavior=hsa\nset ng_nomodcheck\n";
    const auto results = farwire::spice::run_jobs({check.job}, pool_options("kit"));
    const LadderFigures figures = ladder_figures(check, results.at(0).values);
    EXPECT_TRUE(within(figures.totals_error_pct, totals_bound_pct));
    EXPECT_TRUE(within(figures.delay_error_pct, delay_bound_pct)) << figures.delay_error_pct;
    EXPECT_NEAR(figures.hot_error_pct, 0, 1e-3);
}
