#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <optional>
#include <string>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "proof/lane_power.hpp"
#include "spice/pool.hpp"
#include "support.hpp"

using namespace farwire;
using namespace farwire::proof;

namespace {

const std::filesystem::path cases = std::filesystem::path(FARWIRE_TEST_CASES) / "lane_power";
const std::filesystem::path root = cases.parent_path().parent_path().parent_path();
const std::string plain_corner = "* corner\n.param vdd=1.8\n";

LaneCell test_cell(const std::string& body) {
    LaneCell cell;
    cell.name = "powercell";
    cell.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.input = "A";
    cell.output = "Y";
    cell.netlist = ".subckt powercell A VGND VNB VPB VPWR Y\n" + body + ".ends powercell\n";
    return cell;
}

Toggling toggling(double period, double slew, double load, int cycles = 6) {
    Toggling values;
    values.period_s = period;
    values.slew_s = slew;
    values.load_farad = load;
    values.cycles = cycles;
    return values;
}

double simulate(const LaneCell& cell, const Toggling& values, const liberty::Header& header, const std::string& name) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const auto folder = test::scratch_folder("lane-power", name);
    spice::PoolOptions pool;
    pool.jobs = 1;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const auto job = lane_power_job(kit, corner, header, cell, values, name, plain_corner, root / "decks");
    return spice::run_jobs({job}, pool).front().values.at("power");
}

using farwire::test::Outcome;
using farwire::test::run;

// The figures sta/lane_power.tcl prints, by name
std::map<std::string, double> figures_of(const std::string& output) {
    std::map<std::string, double> figures;
    std::size_t start = 0;
    while (start < output.size()) {
        std::size_t end = output.find('\n', start);
        if (end == std::string::npos) end = output.size();
        const std::string line = output.substr(start, end - start);
        const std::size_t equals = line.find(" = ");
        if (equals != std::string::npos) figures[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
        start = end + 1;
    }
    return figures;
}

Outcome sta_lane_power(const std::filesystem::path& liberty, const std::string& name) {
    const auto folder = test::scratch_folder("lane-power", name);
    return run("FARWIRE_LANE_LIBERTY='" + liberty.string() + "' FARWIRE_LANE_NETLIST='" + (cases / "lane.v").string() +
               "' FARWIRE_LANE_REPORT='" + (folder / "report.txt").string() +
               "' FARWIRE_LANE_PERIOD=10e-9 FARWIRE_LANE_SLEW=350e-12 FARWIRE_LANE_LOAD=65e-15 "
               "sta -no_init -no_splash -exit '" + (root / "sta" / "lane_power.tcl").string() + "'");
}

Outcome parse_report(const std::string& report) {
    const auto folder = test::scratch_folder("lane-power", "parse_" + report);
    write_text(folder / "parse.tcl", "source {" + (root / "sta" / "power_report.tcl").string() +
                                         "}\nputs [power_report::instance_power {" + (cases / report).string() +
                                         "} lane]\n");
    return run("sta -no_init -no_splash -exit '" + (folder / "parse.tcl").string() + "'");
}

}  // namespace

// Deck limits

TEST(LanePowerDeck, CyclesPeriodSlewAndLoadLimits) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const liberty::Header header;
    const LaneCell cell = test_cell("R1 A Y 1k\n");
    auto job = [&](const Toggling& values) {
        return test::error_of([&] { lane_power_job(kit, corner, header, cell, values, "limits", plain_corner, root / "decks"); });
    };

    EXPECT_TRUE(test::mentions(job(toggling(10e-9, 0.2e-9, 20e-15, 1)), "1 cycles leave none to average"));
    EXPECT_EQ(job(toggling(10e-9, 0.2e-9, 20e-15, 2)), "no error");

    // 20-80% ramps take slew / 0.6 each, so 3 ns is the longest slew that a 10 ns period holds
    EXPECT_TRUE(test::mentions(job(toggling(10e-9, 3.001e-9, 20e-15)), "do not fit in a period of 1e-08 s"));
    EXPECT_EQ(job(toggling(10e-9, 2.999e-9, 20e-15)), "no error");

    EXPECT_TRUE(test::mentions(job(toggling(0, 0.2e-9, 20e-15)), "period 0 s is not positive"));
    EXPECT_TRUE(test::mentions(job(toggling(10e-9, 0, 20e-15)), "slew 0 s is not positive"));
    EXPECT_TRUE(test::mentions(job(toggling(10e-9, 0.2e-9, -1e-18)), "load -1e-18 F is negative"));
    EXPECT_EQ(job(toggling(10e-9, 0.2e-9, 0)), "no error");

    LaneCell unported = cell;
    unported.output = "Z";
    EXPECT_TRUE(test::mentions(
        test::error_of([&] {
            lane_power_job(kit, corner, header, unported, toggling(10e-9, 0.2e-9, 0), "limits", plain_corner,
                           root / "decks");
        }),
        "pin Z is not a port of its subckt"));
}

TEST(LanePowerDeck, DeckSumsEveryHighSupplyOverTheLaterCycles) {
    Kit kit = load_kit("sky130A", root);
    const liberty::Header header;
    const auto job = lane_power_job(kit, kit.library_corner("tt_025C_1v80"), header, test_cell("R1 A Y 1k\n"),
                                    toggling(10e-9, 0.3e-9, 20e-15, 4), "deck", plain_corner, root / "decks");
    EXPECT_TRUE(test::mentions(job.deck, "vin A 0 pulse(0 {vdd} 0 5e-10 5e-10 4.5e-09 1e-08)")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "meas tran q_VPWR integ i(vVPWR) from=1e-08 to=4e-08")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "meas tran q_VPB integ i(vVPB) from=1e-08 to=4e-08")) << job.deck;
    EXPECT_FALSE(test::mentions(job.deck, "i(vVGND)")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "let power = -(q_VPWR + q_VPB) * 1.8 / (4e-08 - 1e-08)")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "cload Y 0 2e-14")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "meas tran low min v(Y) from=1e-08 to=4e-08\n"
                                         "meas tran high max v(Y) from=1e-08 to=4e-08\n")) << job.deck;
    EXPECT_EQ(job.expected, (std::vector<std::string>{"power", "low", "high"}));
}

// Decks with known answers

// 100 fF behind 1 kohm from the input: the input source delivers every charge.
TEST(LanePowerDeck, RcCellDrawsNothingFromTheSupplies) {
    const double power = simulate(test_cell("R1 A Y 1k\nC1 Y VGND 100f\n"), toggling(10e-9, 0.2e-9, 20e-15),
                                  liberty::Header(), "rc");
    EXPECT_NEAR(power, 0, 1e-12);
}

// 1.8^2 / 10 kohm = 324 uW from VPWR and 1.8^2 / 20 kohm = 162 uW from VPB
TEST(LanePowerDeck, ResistorsOnBothHighSupplies) {
    const double power = simulate(test_cell("R1 A Y 1k\nC1 Y VGND 100f\nR2 VPWR VGND 10k\nR3 VPB VNB 20k\n"),
                                  toggling(10e-9, 0.2e-9, 20e-15), liberty::Header(), "resistors");
    EXPECT_NEAR(power, 486e-6, 486e-6 * 1e-5);
}

// VPWR feeds v(A)^2 / (1.8 V x 10 kohm). A straight ramp of T holds v^2 at a third of its top
// value on average, so the power is 1.8^2 / 10 kohm x (1/2 - (Tr + Tf) / 6P). With 10-90% rising,
// 30-70% falling and a derate of 0.8, a 0.6 ns slew gives Tr = 0.6 ns and Tf = 1.2 ns: 152.28 uW.
TEST(LanePowerDeck, RampsFollowTheThresholdsAndDerate) {
    liberty::Header header;
    header.slew_lower_rise = 0.1;
    header.slew_upper_rise = 0.9;
    header.slew_lower_fall = 0.3;
    header.slew_upper_fall = 0.7;
    header.slew_derate = 0.8;
    const double power = simulate(test_cell("B1 VPWR VGND I = v(A) * v(A) / 18000\n"), toggling(10e-9, 0.6e-9, 20e-15),
                                  header, "ramps");
    EXPECT_NEAR(power, 3.24e-4 * (0.5 - 1.8 / 60), 152.28e-6 * 1e-4);
}

// 1 mA over the first 5 ns and 0.1 mA after: only the later cycles count, 1.8 V x 0.1 mA.
TEST(LanePowerDeck, FirstCycleIsLeftOut) {
    const LaneCell cell = test_cell("B1 VPWR VGND I = time < 5e-9 ? 1e-3 : 1e-4\n");
    EXPECT_NEAR(simulate(cell, toggling(10e-9, 0.2e-9, 20e-15), liberty::Header(), "first6"), 180e-6, 180e-6 * 1e-5);
    EXPECT_NEAR(simulate(cell, toggling(10e-9, 0.2e-9, 20e-15, 2), liberty::Header(), "first2"), 180e-6,
                180e-6 * 1e-5);
}

// Netlists and libraries

TEST(LanePowerCell, SubcktPortsAcrossContinuationLines) {
    const std::string netlist =
        "* two cells\n.subckt inner A Y\nR1 A Y 1k\n.ends\n"
        ".SUBCKT lane A VGND\n+ VPWR Y params: w=1\nxinner A Y inner\n.ends lane\n";
    EXPECT_EQ(subckt_ports(netlist, "lane.sp", "lane"), (std::vector<std::string>{"A", "VGND", "VPWR", "Y"}));
    EXPECT_EQ(subckt_ports(netlist, "lane.sp", "inner"), (std::vector<std::string>{"A", "Y"}));
}

TEST(LanePowerCell, MissingOrRepeatedSubcktFails) {
    EXPECT_EQ(test::error_of([] { subckt_ports("* empty\n.subckt other A Y\n.ends\n", "lane.sp", "lane"); }),
              "lane.sp: no .subckt lane");
    EXPECT_TRUE(test::mentions(test::error_of([] {
                                   subckt_ports(".subckt lane A Y\n.ends\n\n.subckt lane A Y\n.ends\n", "lane.sp", "lane");
                               }),
                               "lane.sp:4: a second .subckt lane (the first is on line 1)"));
    EXPECT_TRUE(test::mentions(test::error_of([] { subckt_ports(".subckt lane\n.ends\n", "lane.sp", "lane"); }),
                               "lane.sp:1: .subckt lane has no ports"));
}

TEST(LanePowerCell, WrittenCellFromNetlistAndLiberty) {
    const auto folder = test::scratch_folder("lane-power", "written");
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    std::filesystem::create_directories(folder / "netlists" / corner.name);
    std::filesystem::create_directories(folder / "lib" / corner.name);
    const std::string netlist = "* written\n.subckt fw_invw4_serp1000 A VGND VNB VPB VPWR Y\nR1 A Y 1k\n.ends\n";
    write_text(folder / "netlists" / corner.name / "fw_invw4_serp1000.sp", netlist);

    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_invw4_serp1000"); }),
              (folder / "lib" / corner.name).string() + ": no Liberty file");

    std::filesystem::copy_file(cases / "lane.lib", folder / "lib" / corner.name / "lane.lib");
    const LaneCell cell = written_cell(folder, corner, "fw_invw4_serp1000");
    EXPECT_EQ(cell.input, "A");
    EXPECT_EQ(cell.output, "Y");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(cell.netlist, netlist);

    EXPECT_TRUE(test::mentions(test::error_of([&] { written_cell(folder, corner, "fw_invw9_serp1000"); }),
                               "fw_invw9_serp1000.sp: cannot read"));
    write_text(folder / "netlists" / corner.name / "fw_invw9_serp1000.sp", ".subckt fw_invw9_serp1000 A Y\n.ends\n");
    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_invw9_serp1000"); }),
              (folder / "lib" / corner.name / "lane.lib").string() + ": no cell fw_invw9_serp1000");

    std::filesystem::copy_file(cases / "lane.lib", folder / "lib" / corner.name / "second.lib");
    EXPECT_TRUE(test::mentions(test::error_of([&] { written_cell(folder, corner, "fw_invw4_serp1000"); }),
                               "2 Liberty files where one was expected"));
}

TEST(LanePowerCell, CellOfSeveralInputsFails) {
    const auto folder = test::scratch_folder("lane-power", "mux");
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    std::filesystem::create_directories(folder / "netlists" / corner.name);
    std::filesystem::create_directories(folder / "lib" / corner.name);
    write_text(folder / "netlists" / corner.name / "fw_mux.sp", ".subckt fw_mux A0 A1 S VGND VPWR X\n.ends\n");
    write_text(folder / "lib" / corner.name / "mux.lib", read_text(cases / "mux.lib"));
    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_mux"); }),
              (folder / "lib" / corner.name / "mux.lib").string() +
                  ": cell fw_mux has 3 inputs and 1 outputs, where the lane-power deck drives one of each");
}

// OpenSTA on a library of our own

// At 350 ps and 65 fF both tables are read in their last interval, a quarter along the slew
// index and three quarters along the load index:
//   rise 0.1875 x 115 + 0.5625 x 136 + 0.0625 x 124 + 0.1875 x 150 = 133.9375 fJ
//   fall 0.1875 x 26 + 0.5625 x 30 + 0.0625 x 35 + 0.1875 x 41 = 31.625 fJ
// Internal (133.9375 + 31.625) fJ / 10 ns = 16.55625 uW, switching 0.5 x 65 fF x 1.8^2 x 2 / 10 ns
// = 21.06 uW, leakage half of 3 nW and half of 5 nW = 4 nW, total 37.62025 uW.
TEST(StaLanePower, HandTotalOnOwnLibrary) {
    const Outcome outcome = sta_lane_power(cases / "lane.lib", "hand");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    const auto figures = figures_of(outcome.output);
    ASSERT_EQ(figures.size(), 4u) << outcome.output;
    EXPECT_NEAR(figures.at("sta_power_W"), 37.62025e-6, 37.62025e-6 * 1e-6);
    EXPECT_NEAR(figures.at("sta_internal_W"), 16.55625e-6, 16.55625e-6 * 1e-6);
    EXPECT_NEAR(figures.at("sta_switching_W"), 21.06e-6, 21.06e-6 * 1e-6);
    EXPECT_NEAR(figures.at("sta_leakage_W"), 4e-9, 4e-9 * 1e-6);
}

TEST(StaLanePower, LibraryWithoutPowerGroupsFails) {
    const Outcome outcome = sta_lane_power(cases / "no_power.lib", "no_power");
    EXPECT_NE(outcome.status, 0);
    EXPECT_TRUE(test::mentions(outcome.output, "no_power.lib: no internal power for fw_invw4_serp1000")) << outcome.output;
    EXPECT_FALSE(test::mentions(outcome.output, "sta_power_W")) << outcome.output;
}

TEST(StaLanePower, MissingSettingFails) {
    const Outcome outcome = run("env -u FARWIRE_LANE_LIBERTY sta -no_init -no_splash -exit '" +
                                (root / "sta" / "lane_power.tcl").string() + "'");
    EXPECT_NE(outcome.status, 0);
    EXPECT_TRUE(test::mentions(outcome.output, "FARWIRE_LANE_LIBERTY is not set")) << outcome.output;
}

TEST(StaPowerReport, GoodReport) {
    const Outcome outcome = parse_report("report_good.txt");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_TRUE(test::mentions(outcome.output, "internal 1.65562487e-05 switching 2.10599992e-05 leakage "
                                               "3.99999989e-09 total 3.76202515e-05"))
        << outcome.output;
}

TEST(StaPowerReport, UnparsableReportsFail) {
    const std::map<std::string, std::string> expected = {
        {"report_milliwatts.txt", "report_milliwatts.txt:2: power in (mW), where Watts was expected"},
        {"report_nan.txt", "report_nan.txt:4: 'NaN' is not a number"},
        {"report_stray_line.txt", "report_stray_line.txt:5: unexpected line 'Warning: lane has no activity'"},
        {"report_no_row.txt", "report_no_row.txt: no row for lane"},
    };
    for (const auto& [report, message] : expected) {
        const Outcome outcome = parse_report(report);
        EXPECT_NE(outcome.status, 0) << report;
        EXPECT_TRUE(test::mentions(outcome.output, message)) << outcome.output;
    }
}

// Held side inputs

namespace {

const std::filesystem::path bus_cases = cases.parent_path() / "bus_lane_power";
const std::filesystem::path bus_fixture = root / "tests" / "fixtures" / "logic" / "fw_ebufn_2_serp2880.sp";

// A library folder of the case tables and the fixture netlist
std::filesystem::path bus_folder(const Corner& corner, const std::string& name) {
    const auto folder = test::scratch_folder("lane-power", name);
    std::filesystem::create_directories(folder / "netlists" / corner.name);
    std::filesystem::create_directories(folder / "lib" / corner.name);
    std::filesystem::copy_file(bus_fixture, folder / "netlists" / corner.name / "fw_ebufn_2_serp2880.sp");
    std::filesystem::copy_file(bus_cases / "bus_lane.lib", folder / "lib" / corner.name / "bus_lane.lib");
    return folder;
}

Outcome sta_bus_lane_power(const std::string& library, const std::string& period, const std::string& level,
                           const std::string& name) {
    const auto folder = test::scratch_folder("lane-power", name);
    return run("FARWIRE_LANE_LIBERTY='" + (bus_cases / library).string() + "' FARWIRE_LANE_NETLIST='" +
               (bus_cases / "top.v").string() + "' FARWIRE_LANE_REPORT='" + (folder / "report.txt").string() +
               "' FARWIRE_LANE_PERIOD=" + period + " FARWIRE_LANE_SLEW=200e-12 FARWIRE_LANE_LOAD=20e-15 "
               "FARWIRE_LANE_ENABLE_LEVEL=" + level + " sta -no_init -no_splash -exit '" +
               (root / "sta" / "bus_lane_power.tcl").string() + "'");
}

}  // namespace

TEST(LanePowerHold, LevelsAndGarbledHolds) {
    const auto holds = parse_holds({"TE_B=1", "S=0"});
    ASSERT_EQ(holds.size(), 2u);
    EXPECT_EQ(holds[0].pin, "TE_B");
    EXPECT_TRUE(holds[0].high);
    EXPECT_EQ(holds[1].pin, "S");
    EXPECT_FALSE(holds[1].high);
    EXPECT_TRUE(parse_holds({}).empty());

    for (const std::string text : {"TE_B=2", "TE_B=01", "TE_B=", "TE_B", "=1", "TE_B=high"})
        EXPECT_EQ(test::error_of([&] { parse_holds({text}); }), "hold '" + text + "': expected PIN=0 or PIN=1");
    EXPECT_EQ(test::error_of([] { parse_holds({"TE_B=0", "TE_B=1"}); }), "hold 'TE_B=1': TE_B is held twice");
}

TEST(LanePowerHold, WrittenCellWithTheEnableHeld) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const auto folder = bus_folder(corner, "held");
    const std::string library = (folder / "lib" / corner.name / "bus_lane.lib").string();

    const LaneCell cell = written_cell(folder, corner, "fw_ebufn_2_serp2880", {{"TE_B", true}});
    EXPECT_EQ(cell.input, "A");
    EXPECT_EQ(cell.output, "Z");
    ASSERT_EQ(cell.holds.size(), 1u);
    EXPECT_EQ(cell.holds[0].pin, "TE_B");
    EXPECT_TRUE(cell.holds[0].high);

    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_ebufn_2_serp2880"); }),
              library + ": cell fw_ebufn_2_serp2880 has 2 inputs and 1 outputs, where the lane-power deck drives one of each");
    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_ebufn_2_serp2880", {{"TE", true}}); }),
              library + ": cell fw_ebufn_2_serp2880 has no input TE to hold");
    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_ebufn_2_serp2880", {{"Z", false}}); }),
              library + ": cell fw_ebufn_2_serp2880 has no input Z to hold");
    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_ebufn_2_serp2880", {{"TE_B", true}, {"A", false}}); }),
              library + ": cell fw_ebufn_2_serp2880 has 2 inputs (2 held) and 1 outputs, where the lane-power deck "
                        "drives one of each");
}

TEST(LanePowerHold, DeckHoldsTheLevel) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const liberty::Header header;
    LaneCell cell = test_cell("R1 A Y 1k\n");
    cell.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.netlist = ".subckt powercell A TE_B VGND VNB VPB VPWR Y\nR1 A Y 1k\n.ends powercell\n";
    const auto deck = [&](const std::vector<Hold>& holds) {
        LaneCell held = cell;
        held.holds = holds;
        return lane_power_job(kit, corner, header, held, toggling(10e-9, 0.2e-9, 20e-15), "held", plain_corner,
                              root / "decks")
            .deck;
    };

    const std::string high = deck({{"TE_B", true}});
    EXPECT_TRUE(test::mentions(high, "vhold_TE_B TE_B 0 {vdd}\nxdut A TE_B VGND VNB VPB VPWR Y powercell")) << high;
    EXPECT_TRUE(test::mentions(high, "2e-14 F on Y, TE_B held at 1\n")) << high;
    const std::string low = deck({{"TE_B", false}});
    EXPECT_TRUE(test::mentions(low, "vhold_TE_B TE_B 0 0\nxdut ")) << low;
    EXPECT_TRUE(test::mentions(low, "TE_B held at 0\n")) << low;
    const std::string plain = deck({});
    EXPECT_FALSE(test::mentions(plain, "vhold")) << plain;
    EXPECT_TRUE(test::mentions(plain, "2e-14 F on Y\n")) << plain;

    const auto error = [&](const std::vector<Hold>& holds) { return test::error_of([&] { deck(holds); }); };
    EXPECT_EQ(error({{"EN", true}}), "powercell: held pin EN is not a port of its subckt");
    EXPECT_EQ(error({{"A", true}}), "powercell: pin A cannot be held, since the deck toggles it");
    EXPECT_EQ(error({{"Y", false}}), "powercell: pin Y cannot be held, since the deck loads it");
    EXPECT_EQ(error({{"TE_B", false}, {"TE_B", true}}), "powercell: pin TE_B is held twice");
}

// Output on the bus

TEST(LanePowerBus, LevelsAndGarbledLevels) {
    EXPECT_FALSE(parse_bus({}).has_value());
    EXPECT_EQ(parse_bus({"0"}), std::optional<bool>(false));
    EXPECT_EQ(parse_bus({"1"}), std::optional<bool>(true));

    for (const std::string text : {"2", "01", "", "high", "Z=1", "-1"})
        EXPECT_EQ(test::error_of([&] { parse_bus({text}); }), "bus '" + text + "': expected 0 or 1");
    EXPECT_EQ(test::error_of([] { parse_bus({"0", "1"}); }), "bus '1': the bus level is given twice");
    EXPECT_EQ(test::error_of([] { parse_bus({"1", "1"}); }), "bus '1': the bus level is given twice");
    EXPECT_EQ(test::error_of([] { parse_bus({"1", "x"}); }), "bus 'x': expected 0 or 1");
}

TEST(LanePowerBus, BusOnlyWhereTheDriverIsOff) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const auto folder = bus_folder(corner, "bus");
    const std::string library = (folder / "lib" / corner.name / "bus_lane.lib").string();

    for (const bool level : {false, true}) {
        const LaneCell cell = written_cell(folder, corner, "fw_ebufn_2_serp2880", {{"TE_B", true}}, level);
        EXPECT_TRUE(cell.floating);
        EXPECT_EQ(cell.bus, std::optional<bool>(level));
    }
    EXPECT_FALSE(written_cell(folder, corner, "fw_ebufn_2_serp2880", {{"TE_B", false}}).floating);

    EXPECT_EQ(test::error_of([&] { written_cell(folder, corner, "fw_ebufn_2_serp2880", {{"TE_B", false}}, true); }),
              library + ": cell fw_ebufn_2_serp2880: the bus can hold Z only where the holds turn its driver off "
                        "(three_state \"(TE_B)\")");

    // a cell without three_state
    const auto plain = test::scratch_folder("lane-power", "bus_plain");
    std::filesystem::create_directories(plain / "netlists" / corner.name);
    std::filesystem::create_directories(plain / "lib" / corner.name);
    write_text(plain / "netlists" / corner.name / "fw_invw4_serp1000.sp",
               ".subckt fw_invw4_serp1000 A VGND VNB VPB VPWR Y\nR1 A Y 1k\n.ends\n");
    std::filesystem::copy_file(cases / "lane.lib", plain / "lib" / corner.name / "lane.lib");
    EXPECT_FALSE(written_cell(plain, corner, "fw_invw4_serp1000").floating);
    EXPECT_EQ(test::error_of([&] { written_cell(plain, corner, "fw_invw4_serp1000", {}, false); }),
              (plain / "lib" / corner.name / "lane.lib").string() +
                  ": cell fw_invw4_serp1000: the bus can hold Y only where the holds turn its driver off, and it "
                  "has no three_state");
}

TEST(LanePowerBus, DeckHoldsTheOutputAndLeavesItOutOfThePower) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    const liberty::Header header;
    LaneCell cell = test_cell("R1 A Y 1k\n");
    cell.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Y"};
    cell.netlist = ".subckt powercell A TE_B VGND VNB VPB VPWR Y\nR1 A Y 1k\n.ends powercell\n";
    cell.holds = {{"TE_B", true}};
    cell.floating = true;
    const auto deck = [&](std::optional<bool> bus) {
        LaneCell held = cell;
        held.bus = bus;
        return lane_power_job(kit, corner, header, held, toggling(10e-9, 0.2e-9, 20e-15), "bus", plain_corner,
                              root / "decks")
            .deck;
    };

    const std::string high = deck(true);
    EXPECT_TRUE(test::mentions(high, "vhold_TE_B TE_B 0 {vdd}\nvbus Y 0 {vdd}\nxdut ")) << high;
    EXPECT_TRUE(test::mentions(high, "TE_B held at 1, Y on the bus at 1\n")) << high;
    EXPECT_TRUE(test::mentions(high, "let power = -(q_VPWR + q_VPB) * 1.8")) << high;
    EXPECT_FALSE(test::mentions(high, "i(vbus)")) << high;
    const std::string low = deck(false);
    EXPECT_TRUE(test::mentions(low, "vbus Y 0 0\nxdut ")) << low;
    EXPECT_TRUE(test::mentions(low, "Y on the bus at 0\n")) << low;
    EXPECT_FALSE(test::mentions(deck(std::nullopt), "vbus")) << deck(std::nullopt);

    cell.floating = false;
    EXPECT_EQ(test::error_of([&] { deck(false); }), "powercell: the bus can hold Y only while its driver is off");
}

// The hand check of the disabled stimulus on the lane's netlist, TE_B at 1 and Z held by the
// bus at each rail. Only A's hidden energy and leakage are drawn. At 0.2 ns the written Liberty
// at tt_025C_1v80 (ci_bus) gives
//   hidden rise 0.0615 + 0.0682 x (0.1879 - 0.0615) = 0.0701 fJ
//   hidden fall 10.588 + 0.0682 x (10.971 - 10.588) = 10.614 fJ
// 0.0682 being 0.2 ns's place between the index points 0.180 and 0.472 ns, and leakage
// (14.18 + 16.71) / 2 pW = 15.4 pW, so (0.0701 + 10.614) fJ / 20 ns + 15.4 pW = 0.5342 uW.
// ngspice draws 0.4989 uW with the bus at 0 and 0.5461 uW at 1, 2.2% over the hand figure, since
// the library writes the bus level whose cycle costs more. We hold the larger power to 5%, which
// a Z left floating (0.452 uW, 15% under), a lost edge or a driver left on cannot pass.
TEST(BusLanePowerDeck, DisabledLaneDrawsHiddenEnergyAndLeakage) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner("tt_025C_1v80");
    LaneCell cell;
    cell.name = "fw_ebufn_2_serp2880";
    cell.netlist = read_text(bus_fixture);
    cell.ports = subckt_ports(cell.netlist, bus_fixture.string(), cell.name);
    cell.input = "A";
    cell.output = "Z";
    cell.holds = {{"TE_B", true}};
    cell.floating = true;

    const auto folder = test::scratch_folder("lane-power", "hidden");
    spice::PoolOptions pool;
    pool.jobs = 1;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    const auto on_bus = [&](bool level) {
        LaneCell held = cell;
        held.bus = level;
        const LanePower power = lane_power(kit, corner, held, toggling(20e-9, 0.2e-9, 20e-15), root / "decks", pool);
        const double rail = level ? corner.vdd : 0;
        EXPECT_NEAR(power.low_v, rail, 1e-3) << level;
        EXPECT_NEAR(power.high_v, rail, 1e-3) << level;
        return power.power_w;
    };
    const double low = on_bus(false);
    const double high = on_bus(true);
    EXPECT_GT(high, low);

    const double hand = (0.0701e-15 + 10.614e-15) / 20e-9 + 15.4e-12;
    EXPECT_NEAR(std::max(low, high), hand, 0.05 * hand) << low << " " << high;
}

// OpenSTA on the case library, TE_B held at each level
//
// At 200 ps and 270 fF (C_Z 250 fF and 20 fF outside) the tables of A to Z are read halfway
// along the slew index and a quarter along the load index, from 265 to 285 fF:
//   rise (410 + 0.25 x 20 + 416 + 0.25 x 24) / 2 = 418.5 fJ
//   fall (-398 - 0.25 x 16 - 395 - 0.25 x 17) / 2 = -400.625 fJ
// Enabled, internal (418.5 - 400.625) fJ / 10 ns = 1.7875 uW, switching
// 0.5 x 270 fF x 1.8^2 x 2 / 10 ns = 87.48 uW and leakage (20 + 16) / 2 nW = 18 nW, 89.2855 uW
// in all. The groups of TE_B weigh nothing, since TE_B never moves.
// Disabled, A's hidden energy at 200 ps is 4 fJ rising and 11 fJ falling, so internal
// 15 fJ / 10 ns = 1.5 uW, no switching, and leakage (14 + 18) / 2 nW = 16 nW, 1.516 uW in all.
// At the bench's 20 ns period internal and switching power halve, which gives 44.65175 uW
// enabled and 0.766 uW disabled.
TEST(StaBusLanePower, HandTotalsEnabledAndDisabled) {
    const Outcome enabled = sta_bus_lane_power("bus_lane.lib", "10e-9", "0", "enabled");
    ASSERT_EQ(enabled.status, 0) << enabled.output;
    auto figures = figures_of(enabled.output);
    ASSERT_EQ(figures.size(), 4u) << enabled.output;
    EXPECT_NEAR(figures.at("sta_power_W"), 89.2855e-6, 89.2855e-6 * 1e-6);
    EXPECT_NEAR(figures.at("sta_internal_W"), 1.7875e-6, 1.7875e-6 * 1e-6);
    EXPECT_NEAR(figures.at("sta_switching_W"), 87.48e-6, 87.48e-6 * 1e-6);
    EXPECT_NEAR(figures.at("sta_leakage_W"), 18e-9, 18e-9 * 1e-6);

    const Outcome disabled = sta_bus_lane_power("bus_lane.lib", "10e-9", "1", "disabled");
    ASSERT_EQ(disabled.status, 0) << disabled.output;
    figures = figures_of(disabled.output);
    ASSERT_EQ(figures.size(), 4u) << disabled.output;
    EXPECT_NEAR(figures.at("sta_power_W"), 1.516e-6, 1.516e-6 * 1e-6);
    EXPECT_NEAR(figures.at("sta_internal_W"), 1.5e-6, 1.5e-6 * 1e-6);
    EXPECT_EQ(figures.at("sta_switching_W"), 0);
    EXPECT_NEAR(figures.at("sta_leakage_W"), 16e-9, 16e-9 * 1e-6);
}

TEST(StaBusLanePower, MissingHiddenOrLeakagePowerFails) {
    const Outcome hidden = sta_bus_lane_power("no_hidden.lib", "10e-9", "1", "no_hidden");
    EXPECT_NE(hidden.status, 0);
    EXPECT_TRUE(test::mentions(hidden.output, "no_hidden.lib: no hidden power of A for fw_ebufn_2_serp2880 while disabled"))
        << hidden.output;
    EXPECT_FALSE(test::mentions(hidden.output, "sta_power_W")) << hidden.output;

    for (const std::string level : {"0", "1"}) {
        const Outcome leakage = sta_bus_lane_power("no_leakage.lib", "10e-9", level, "no_leakage" + level);
        EXPECT_NE(leakage.status, 0);
        EXPECT_TRUE(test::mentions(leakage.output, "no_leakage.lib: no leakage power for fw_ebufn_2_serp2880"))
            << leakage.output;
    }
}

// Z's slews at 200 ps and 270 fF are 2950 ps rising and 1075 ps falling, so OpenSTA caps Z's
// density at 1 / 2012.5 ps = 4.969e8/s. A 4 ns period asks for 5e8/s, just past it, and
// 4.05 ns for 4.938e8/s, just short of it.
TEST(StaBusLanePower, DensityCappedOnZFails) {
    const Outcome capped = sta_bus_lane_power("bus_lane.lib", "4e-9", "0", "capped");
    EXPECT_NE(capped.status, 0);
    EXPECT_TRUE(test::mentions(capped.output, "lane/Z toggles at 4.96894e+08/s with duty 0.5, not 5e+08/s with duty 0.5"))
        << capped.output;
    EXPECT_FALSE(test::mentions(capped.output, "sta_power_W")) << capped.output;

    const Outcome below = sta_bus_lane_power("bus_lane.lib", "4.05e-9", "0", "below_cap");
    EXPECT_EQ(below.status, 0) << below.output;

    // disabled, Z is given no activity and nothing caps it
    const Outcome disabled = sta_bus_lane_power("bus_lane.lib", "4e-9", "1", "capped_disabled");
    EXPECT_EQ(disabled.status, 0) << disabled.output;
}

TEST(StaBusLanePower, GarbledLevelFails) {
    for (const std::string level : {"2", "high", ""}) {
        const Outcome outcome = sta_bus_lane_power("bus_lane.lib", "10e-9", level, "level_" + level);
        EXPECT_NE(outcome.status, 0);
        EXPECT_TRUE(test::mentions(outcome.output, level.empty() ? "FARWIRE_LANE_ENABLE_LEVEL is not set"
                                                                  : "FARWIRE_LANE_ENABLE_LEVEL = '" + level +
                                                                        "' is neither 0 nor 1"))
            << outcome.output;
    }
}
