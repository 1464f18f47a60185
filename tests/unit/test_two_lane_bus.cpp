#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <string>

#include <gtest/gtest.h>

#include "char/characterise.hpp"
#include "char/jobs.hpp"
#include "char/logic.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "proof/two_lane_bus.hpp"
#include "spice/pool.hpp"
#include "support.hpp"
#include "wire/wire.hpp"

using namespace farwire;
using namespace farwire::characterise;
using namespace farwire::proof;
namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(FARWIRE_TEST_CASES) / "two_lane_bus";
const fs::path root = cases.parent_path().parent_path().parent_path();
const fs::path fixtures = root / "tests" / "fixtures" / "logic";
const std::string lane_cell = "fw_ebufn_2_serp2880";
const std::string receiver_name = "sky130_fd_sc_hd__inv_2";
const std::string plain_corner = "* corner\n.param vdd=1.8\n";

const Kit& sky130() {
    static const Kit kit = load_kit("sky130A", root);
    return kit;
}

const Corner& tt() { return sky130().library_corner("tt_025C_1v80"); }

// A library folder as farwire char writes one: lib/CORNER/LIB and netlists/CORNER/CELL.sp
void library_folder(const fs::path& folder, const fs::path& liberty, const std::map<std::string, fs::path>& netlists) {
    fs::create_directories(folder / "lib" / tt().name);
    fs::create_directories(folder / "netlists" / tt().name);
    if (!liberty.empty()) fs::copy_file(liberty, folder / "lib" / tt().name / liberty.filename());
    for (const auto& [cell, netlist] : netlists)
        fs::copy_file(netlist, folder / "netlists" / tt().name / (cell + ".sp"));
}

// The bus folder (case library, the probe lane's netlist) and the plain one (case library, the
// inverter's written netlist) below folder
TwoLaneNet case_net(const fs::path& folder) {
    library_folder(folder / "bus", cases / "bus.lib", {{lane_cell, fixtures / (lane_cell + ".sp")}});
    library_folder(folder / "plain", cases / "plain.lib", {{receiver_name, fixtures / (receiver_name + ".sp")}});
    return two_lane_net(folder / "bus", folder / "plain", tt(), lane_cell, receiver_name);
}

spice::PoolOptions pool_in(const fs::path& folder) {
    spice::PoolOptions pool;
    pool.jobs = 2;
    pool.run_root = folder / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    return pool;
}

using farwire::test::Outcome;
using farwire::test::run;

Outcome sta_two_lane(const fs::path& bus, const fs::path& plain, const fs::path& netlist = cases / "top.v") {
    return run("FARWIRE_BUS_LIBERTY='" + bus.string() + "' FARWIRE_BUS_PLAIN_LIBERTY='" + plain.string() +
               "' FARWIRE_BUS_NETLIST='" + netlist.string() + "' FARWIRE_BUS_SLEW=0.2e-9 " +
               "sta -no_init -no_splash -exit '" + (root / "sta" / "two_lane_bus.tcl").string() + "'");
}

const std::string good_sta =
    "sta_rise_s = 4.275e-09\nsta_fall_s = 1.8e-09\nsta_net_load_F = 4.9898497e-13\nsta_max_cap_violations = 1\n";

}  // namespace

// The error and its edge

TEST(TwoLaneError, WorseEdgeInEitherOrder) {
    // rise 10% off, fall 2% off
    BusError error = worse_edge(4.4e-9, 4.0e-9, 1.02e-9, 1.0e-9);
    EXPECT_TRUE(error.rise);
    EXPECT_NEAR(error.error_pct, 10, 1e-9);
    EXPECT_NEAR(error.rise_pct, 10, 1e-9);
    EXPECT_NEAR(error.fall_pct, 2, 1e-9);

    // the same errors the other way round, and STA below ngspice
    error = worse_edge(3.92e-9, 4.0e-9, 0.9e-9, 1.0e-9);
    EXPECT_FALSE(error.rise);
    EXPECT_NEAR(error.error_pct, 10, 1e-9);
    EXPECT_NEAR(error.rise_pct, 2, 1e-9);
    EXPECT_NEAR(error.fall_pct, 10, 1e-9);
}

TEST(TwoLaneError, JustPastAndJustInsideTheBound) {
    ASSERT_EQ(two_lane_bound_pct, 5);
    // 4.180 ns in ngspice: 5.01% is 4.389418 ns, 4.99% is 4.388582 ns
    const double spice = 4.180e-9;
    const BusError past = worse_edge(spice * 1.0501, spice, 1e-9, 1e-9);
    EXPECT_GT(past.error_pct, two_lane_bound_pct);
    EXPECT_NEAR(past.error_pct, 5.01, 1e-9);
    const BusError inside = worse_edge(spice * 1.0499, spice, 1e-9, 1e-9);
    EXPECT_LE(inside.error_pct, two_lane_bound_pct);
    EXPECT_NEAR(inside.error_pct, 4.99, 1e-9);

    // on the falling edge, STA fast
    const BusError past_low = worse_edge(1e-9, 1e-9, 1.8e-9 * 0.9499, 1.8e-9);
    EXPECT_FALSE(past_low.rise);
    EXPECT_GT(past_low.error_pct, two_lane_bound_pct);
    const BusError inside_low = worse_edge(1e-9, 1e-9, 1.8e-9 * 0.9501, 1.8e-9);
    EXPECT_LE(inside_low.error_pct, two_lane_bound_pct);
}

TEST(TwoLaneError, ValueThatIsNoDelayFails) {
    EXPECT_TRUE(test::mentions(test::error_of([] { delay_error_pct(1e-9, 0); }), "delay error of 1e-09 s against 0 s"));
    EXPECT_TRUE(test::mentions(test::error_of([] { delay_error_pct(-1e-9, 1e-9); }), "delay error"));
    EXPECT_TRUE(test::mentions(test::error_of([] { delay_error_pct(NAN, 1e-9); }), "delay error"));
    EXPECT_TRUE(test::mentions(test::error_of([] { worse_edge(1e-9, 1e-9, 1e-9, INFINITY); }), "delay error"));
}

// OpenSTA's lines

TEST(StaBusOutput, GoodOutput) {
    const StaBus sta = read_sta_bus("\n" + good_sta + "\n", "sta.txt");
    EXPECT_DOUBLE_EQ(sta.rise, 4.275e-9);
    EXPECT_DOUBLE_EQ(sta.fall, 1.8e-9);
    EXPECT_DOUBLE_EQ(sta.net_load, 4.9898497e-13);
    EXPECT_EQ(sta.max_cap_violations, 1);
    EXPECT_EQ(read_sta_bus("sta_max_cap_violations = 0\nsta_net_load_F = 5e-13\nsta_fall_s = 1e-9\nsta_rise_s = 2e-9\n",
                           "sta.txt")
                  .max_cap_violations,
              0);
}

TEST(StaBusOutput, MissingOrGarbledOutputFails) {
    const auto folder = test::scratch_folder("two-lane-bus", "sta_output");
    EXPECT_TRUE(test::mentions(test::error_of([&] { read_sta_bus_file(folder / "sta.txt"); }),
                               (folder / "sta.txt").string()));
    EXPECT_EQ(test::error_of([] { read_sta_bus("", "sta.txt"); }), "sta.txt: no sta_rise_s");

    const std::map<std::string, std::string> garbled = {
        // OpenSTA's warnings and errors
        {"Warning: bus.lib line 40, library bus not found.\n" + good_sta,
         "sta.txt:1: unexpected line 'Warning: bus.lib line 40, library bus not found.'"},
        {good_sta + "Error: two_lane_bus.tcl, 12 no net bus\n", "sta.txt:5: unexpected line 'Error: two_lane_bus.tcl"},
        // a figure left out, or printed twice
        {"sta_rise_s = 4.275e-09\nsta_fall_s = 1.8e-09\nsta_max_cap_violations = 1\n", "sta.txt: no sta_net_load_F"},
        {good_sta + "sta_rise_s = 4.3e-09\n", "sta.txt:5: a second sta_rise_s (the first is on line 1)"},
        // values
        {"sta_rise_s = 4.275ns\nsta_fall_s = 1.8e-09\nsta_net_load_F = 5e-13\nsta_max_cap_violations = 1\n",
         "sta.txt:1: sta_rise_s = '4.275ns' is not a number"},
        {"sta_rise_s = nan\nsta_fall_s = 1.8e-09\nsta_net_load_F = 5e-13\nsta_max_cap_violations = 1\n",
         "sta.txt:1: sta_rise_s = 'nan' is not a number"},
        {"sta_rise_s = 4e-9\nsta_fall_s = -1.8e-09\nsta_net_load_F = 5e-13\nsta_max_cap_violations = 1\n",
         "sta.txt:2: sta_fall_s = '-1.8e-09' is not positive"},
        {"sta_rise_s = 4e-9\nsta_fall_s = 1.8e-09\nsta_net_load_F = 0\nsta_max_cap_violations = 1\n",
         "sta.txt:3: sta_net_load_F = '0' is not positive"},
        {"sta_rise_s = 4e-9\nsta_fall_s = 1.8e-09\nsta_net_load_F = 5e-13\nsta_max_cap_violations = 1.5\n",
         "sta.txt:4: sta_max_cap_violations = '1.5' is not a count"},
        {"sta_rise_s = 4e-9\nsta_fall_s = 1.8e-09\nsta_net_load_F = 5e-13\nsta_max_cap_violations =\n",
         "sta.txt:4: unexpected line 'sta_max_cap_violations ='"},
        {"sta_rise_s=4e-9\n", "sta.txt:1: unexpected line 'sta_rise_s=4e-9'"},
    };
    for (const auto& [text, message] : garbled)
        EXPECT_TRUE(test::mentions(test::error_of([&] { read_sta_bus(text, "sta.txt"); }), message))
            << test::error_of([&] { read_sta_bus(text, "sta.txt"); });
}

// The net from the library folders

TEST(TwoLaneNet, PinsLevelsAndCapacitancesFromTheLibraries) {
    const auto folder = test::scratch_folder("two-lane-bus", "net");
    const TwoLaneNet net = case_net(folder);
    EXPECT_EQ(net.lane.name, lane_cell);
    EXPECT_EQ(net.lane.data, "A");
    EXPECT_EQ(net.lane.enable, "TE_B");
    EXPECT_EQ(net.lane.output, "Z");
    EXPECT_TRUE(net.lane.off_level);
    EXPECT_TRUE(net.lane.positive);
    EXPECT_EQ(net.lane.ports, (std::vector<std::string>{"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"}));
    EXPECT_NEAR(net.lane.rise_capacitance, 247.2425e-15, 1e-21);
    EXPECT_NEAR(net.lane.fall_capacitance, 247.2425e-15, 1e-21);
    EXPECT_EQ(net.receiver.name, receiver_name);
    EXPECT_EQ(net.receiver.input, "A");
    EXPECT_EQ(net.receiver.output, "Y");
    EXPECT_NEAR(net.receiver_rise_capacitance, 4.5e-15, 1e-21);
    EXPECT_DOUBLE_EQ(net.header.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(net.header.output_threshold_fall, 0.5);
}

TEST(TwoLaneNet, MissingNetlistOrCellFails) {
    const auto folder = test::scratch_folder("two-lane-bus", "missing");
    library_folder(folder / "bus", cases / "bus.lib", {});
    library_folder(folder / "plain", cases / "plain.lib", {{receiver_name, fixtures / (receiver_name + ".sp")}});
    const fs::path lane_netlist = folder / "bus" / "netlists" / tt().name / (lane_cell + ".sp");
    EXPECT_TRUE(test::mentions(
        test::error_of([&] { two_lane_net(folder / "bus", folder / "plain", tt(), lane_cell, receiver_name); }),
        lane_netlist.string() + ": cannot read"));

    // the receiver's netlist
    fs::copy_file(fixtures / (lane_cell + ".sp"), lane_netlist);
    fs::remove(folder / "plain" / "netlists" / tt().name / (receiver_name + ".sp"));
    EXPECT_TRUE(test::mentions(
        test::error_of([&] { two_lane_net(folder / "bus", folder / "plain", tt(), lane_cell, receiver_name); }),
        (folder / "plain" / "netlists" / tt().name / (receiver_name + ".sp")).string() + ": cannot read"));

    // each cell from its own library: the bus library holds no inverter, the plain one no lane
    fs::copy_file(fixtures / (receiver_name + ".sp"), folder / "plain" / "netlists" / tt().name / (receiver_name + ".sp"));
    fs::copy_file(fixtures / (receiver_name + ".sp"), folder / "bus" / "netlists" / tt().name / (receiver_name + ".sp"));
    fs::copy_file(fixtures / (lane_cell + ".sp"), folder / "plain" / "netlists" / tt().name / (lane_cell + ".sp"));
    EXPECT_EQ(test::error_of([&] { two_lane_net(folder / "plain", folder / "bus", tt(), lane_cell, receiver_name); }),
              (folder / "plain" / "lib" / tt().name / "plain.lib").string() + ": no cell " + lane_cell);
    EXPECT_EQ(test::error_of([&] { two_lane_net(folder / "bus", folder / "bus", tt(), lane_cell, receiver_name); }),
              (folder / "bus" / "lib" / tt().name / "bus.lib").string() + ": no cell " + receiver_name);
    EXPECT_EQ(test::error_of([&] { two_lane_net(folder / "bus", folder / "plain", tt(), lane_cell, receiver_name); }),
              "no error");

    // no Liberty file
    fs::remove(folder / "plain" / "lib" / tt().name / "plain.lib");
    EXPECT_TRUE(test::mentions(
        test::error_of([&] { two_lane_net(folder / "bus", folder / "plain", tt(), lane_cell, receiver_name); }),
        ": no Liberty file"));
}

TEST(TwoLaneNet, LaneWithoutThreeStateOrSubcktDefinedTwiceFails) {
    const auto folder = test::scratch_folder("two-lane-bus", "refused");
    // the inverter as the lane: its output never floats
    library_folder(folder / "plain", cases / "plain.lib", {{receiver_name, fixtures / (receiver_name + ".sp")}});
    EXPECT_TRUE(test::mentions(
        test::error_of([&] { two_lane_net(folder / "plain", folder / "plain", tt(), receiver_name, receiver_name); }),
        "cell sky130_fd_sc_hd__inv_2 has 1 outputs, where the two-lane bench needs one with a three_state"));

    // a receiver netlist that carries the lane's driver too
    library_folder(folder / "bus", cases / "bus.lib", {{lane_cell, fixtures / (lane_cell + ".sp")}});
    write_text(folder / "plain" / "netlists" / tt().name / (receiver_name + ".sp"),
               read_text(fixtures / (receiver_name + ".sp")) + read_text(fixtures / "sky130_fd_sc_hd__ebufn_2.sp"));
    EXPECT_TRUE(test::mentions(
        test::error_of([&] { two_lane_net(folder / "bus", folder / "plain", tt(), lane_cell, receiver_name); }),
        ": .subckt sky130_fd_sc_hd__ebufn_2 is defined in the netlist of fw_ebufn_2_serp2880 too"));
}

// The deck

TEST(TwoLaneDeck, BothLanesOnOneNetWithTheIdleLaneOff) {
    const auto folder = test::scratch_folder("two-lane-bus", "deck");
    const TwoLaneNet net = case_net(folder);
    BusEdge edge;
    edge.slew_s = 0.2e-9;
    const auto job = two_lane_job(sky130(), tt(), net, edge, "deck", plain_corner, root / "decks");
    const std::string& deck = job.deck;
    // both lanes from the lane's netlist, Z of each on the net, and the receiver's A there too
    EXPECT_TRUE(test::mentions(deck, ".subckt fw_ebufn_2_serp2880 A TE_B VGND VNB VPB VPWR Z")) << deck;
    EXPECT_TRUE(test::mentions(deck, ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y")) << deck;
    EXPECT_TRUE(test::mentions(deck, "\nxlane0 lane0_A lane0_TE_B VGND VNB VPB VPWR bus fw_ebufn_2_serp2880\n")) << deck;
    EXPECT_TRUE(test::mentions(deck, "\nxlane1 lane1_A lane1_TE_B VGND VNB VPB VPWR bus fw_ebufn_2_serp2880\n")) << deck;
    EXPECT_TRUE(test::mentions(deck, "\nxreceiver bus VGND VNB VPB VPWR receiver_Y sky130_fd_sc_hd__inv_2\n")) << deck;
    // lane0 driven, lane1 off with A held
    EXPECT_TRUE(test::mentions(deck, "\nvhold_lane0_TE_B lane0_TE_B 0 0\n")) << deck;
    EXPECT_TRUE(test::mentions(deck, "\nvhold_lane1_TE_B lane1_TE_B 0 {vdd}\n")) << deck;
    EXPECT_TRUE(test::mentions(deck, "\nvhold_lane1_A lane1_A 0 0\n")) << deck;
    // the ramp on lane0's A: 0.2 ns between 20% and 80% is 1/3 ns rail to rail
    EXPECT_TRUE(test::mentions(deck, "\nvin lane0_A 0 pwl(0 0 1e-10 0 4.3333333e-10 1.8 4.0433333e-08 1.8)\n")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_in when v(lane0_A)=0.9 rise=1")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_out when v(bus)=0.9 rise=1")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_first when v(bus)=0.36 rise=1")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_second when v(bus)=1.44 rise=1")) << deck;
    EXPECT_EQ(job.expected, (std::vector<std::string>{"delay", "transition"}));
}

// The ramp and thresholds come from the header, as the characteriser's arc decks take them:
// 30-70% falling with a derate of 0.8 makes 0.2 ns of slew a ramp of 0.4 ns; the delay runs
// from 40% on the input to 60% on the net, both falling.
TEST(TwoLaneDeck, FallingEdgeAtTheHeaderThresholds) {
    const auto folder = test::scratch_folder("two-lane-bus", "thresholds");
    TwoLaneNet net = case_net(folder);
    net.header.slew_lower_fall = 0.3;
    net.header.slew_upper_fall = 0.7;
    net.header.slew_derate = 0.8;
    net.header.input_threshold_fall = 0.4;
    net.header.output_threshold_fall = 0.6;
    BusEdge edge;
    edge.input_rises = false;
    edge.slew_s = 0.2e-9;
    const std::string deck = two_lane_job(sky130(), tt(), net, edge, "fall", plain_corner, root / "decks").deck;
    EXPECT_TRUE(test::mentions(deck, "\nvin lane0_A 0 pwl(0 1.8 1e-10 1.8 5e-10 0 4.05e-08 0)\n")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_in when v(lane0_A)=0.72 fall=1")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_out when v(bus)=1.08 fall=1")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_first when v(bus)=1.26 fall=1")) << deck;
    EXPECT_TRUE(test::mentions(deck, "meas tran t_second when v(bus)=0.54 fall=1")) << deck;
    EXPECT_TRUE(test::mentions(deck, "let transition = (t_second - t_first) / 0.8")) << deck;

    net.header.slew_upper_fall = 0.3;
    EXPECT_TRUE(test::mentions(
        test::error_of([&] { two_lane_job(sky130(), tt(), net, edge, "fall", plain_corner, root / "decks"); }),
        "slew thresholds 0.3 and 0.3 leave no swing between them"));
    edge.slew_s = 0;
    EXPECT_TRUE(test::mentions(
        test::error_of([&] { two_lane_job(sky130(), tt(), net, edge, "fall", plain_corner, root / "decks"); }),
        "slew 0 s is not positive"));
}

// A net of known answer: each lane is a switch of 10 kohm from A to Z, closed while TE_B is
// low, and 100 fF on Z; the receiver is 10 fF on its input. With lane1 off the net is one pole
// of tau = 10 kohm x 210 fF = 2.1 ns driven by the ramp of A. For a ramp of T from 0 to 1, the
// output after the ramp is 1 - (tau/T)(e^(T/tau) - 1) e^(-t/tau), so its 50% point lies at
// tau ln(2 (tau/T)(e^(T/tau) - 1)), and the delay is that less T/2. Both edges agree.
// A second lane left off the net reads 110/210 of it, a receiver left off 200/210, and a lane1
// that drives reads a divider that never crosses.
TEST(TwoLaneDeck, KnownAnswerOfSwitchedLanes) {
    const auto folder = test::scratch_folder("two-lane-bus", "known");
    TwoLaneNet net = case_net(folder);
    net.lane.netlist =
        ".subckt fw_ebufn_2_serp2880 A TE_B VGND VNB VPB VPWR Z\n"
        "S1 A Z VGND TE_B lane_switch\n"
        ".model lane_switch sw vt=-0.9 vh=0 ron=10k roff=1e13\n"
        "C1 Z VGND 100f\n"
        ".ends fw_ebufn_2_serp2880\n";
    net.receiver.netlist =
        ".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y\nC1 A VGND 10f\nR1 Y VGND 1k\n.ends\n";
    int cached = -1;
    const BusDelays delays =
        two_lane_delays(sky130(), tt(), net, 0.2e-9, plain_corner, root / "decks", pool_in(folder), &cached);
    EXPECT_EQ(cached, 0);

    const double tau = 10e3 * 210e-15, ramp = 0.2e-9 / 0.6;
    const double expected = tau * std::log(2 * (tau / ramp) * (std::exp(ramp / tau) - 1)) - ramp / 2;
    EXPECT_NEAR(expected, 1.4578e-9, 0.0001e-9);
    EXPECT_NEAR(delays.rise, expected, expected * 2e-3);
    EXPECT_NEAR(delays.fall, expected, expected * 2e-3);
    // 20% to 80% of a settled single pole is tau ln 4, less a little for the ramp's start
    EXPECT_NEAR(delays.rise_slew, tau * std::log(4.0), tau * std::log(4.0) * 2e-3);
    EXPECT_NEAR(delays.fall_slew, tau * std::log(4.0), tau * std::log(4.0) * 2e-3);
}

// The arc deck that fills the lane's tables, with the rest of the net lumped outside the cell,
// gives the entry OpenSTA looks up at the net total (2 x 247.2425 + 4.5 = 498.985 fF). With
// lane1 lumped, the bench's deck must agree with it within 0.5% (they read 0.2% apart, the arc
// deck taking coarser steps), and a receiver left off (0.9% of the net) shows. The real net is
// faster, because lane1 puts 244 fF of its 247 fF behind its 2.57 kohm line. It reads 1.8%
// rising and 4.9% falling against the bench's delay, so the bound there is 8%. The edges differ
// by a factor of 2.4, so a swapped edge, a factor of 2 or a lane left off the net falls far
// outside either bound.
TEST(TwoLaneDeck, NgspiceAgainstTheArcDeckAtTheNetTotal) {
    const auto folder = test::scratch_folder("two-lane-bus", "second_route");
    const TwoLaneNet net = case_net(folder);
    const Kit& kit = sky130();
    const Corner& corner = tt();
    const std::string corner_text = kit_corner_text(kit, corner);
    const BusDelays bench =
        two_lane_delays(kit, corner, net, 0.2e-9, corner_text, root / "decks", pool_in(folder / "bench"));

    // the bench's decks with lane1 lumped
    std::vector<spice::Job> lumped;
    for (bool input_rises : {true, false}) {
        BusEdge edge;
        edge.input_rises = input_rises;
        edge.slew_s = 0.2e-9;
        auto job = two_lane_job(kit, corner, net, edge, input_rises ? "lumped_rise" : "lumped_fall", corner_text,
                                root / "decks");
        const std::string instance = "\nxlane1 lane1_A lane1_TE_B VGND VNB VPB VPWR bus fw_ebufn_2_serp2880\n";
        const std::size_t at = job.deck.find(instance);
        ASSERT_NE(at, std::string::npos) << job.deck;
        job.deck.replace(at, instance.size(), "\nclane1 bus 0 " + number_text(net.lane.rise_capacitance) + "\n");
        lumped.push_back(job);
    }
    const auto lumped_results = spice::run_jobs(lumped, pool_in(folder / "lumped"));
    const double lumped_rise = lumped_results[0].values.at("delay");
    const double lumped_fall = lumped_results[1].values.at("delay");

    // the lane as the characteriser simulates it, from the same netlist
    wire::PerLength met1;
    met1.layer = "met1";
    met1.width_um = 0.14;
    met1.resistance_ohm_per_um = 0.8929;
    met1.capacitance_fF_per_um = 0.08476;
    CellSpec spec = pick_cells(library_cells(kit, met1), {lane_cell}).front();
    ASSERT_EQ(spec.ports, net.lane.ports);
    spec.netlist = net.lane.netlist;
    ASSERT_EQ(spec.function, "(A)");
    ASSERT_EQ(spec.three_state, "(TE_B)");
    Arc data;   // the data arc of a three-state cell, measured with TE_B low
    data.input = "A";
    data.sense = "positive_unate";
    data.side_states = {State{{"TE_B", false}}};
    const double outside = net.lane.rise_capacitance + net.receiver_rise_capacitance;
    EXPECT_NEAR(outside + net.lane.rise_capacitance, 498.985e-15, 1e-20);
    const auto job = arc_job(kit, corner, net.header, spec, data, data.side_states.front(), {{0.2e-9, outside}},
                             "arc", corner_text, root / "decks");
    const Measured table = read_point(spice::run_jobs({job}, pool_in(folder / "arc")).front(), 0, true, corner.vdd,
                                      outside, outside);

    std::printf("arc deck rise %.4f ns fall %.4f ns; bench lumped rise %.4f ns fall %.4f ns; bench rise %.4f ns "
                "fall %.4f ns\n",
                table.rise.delay * 1e9, table.fall.delay * 1e9, lumped_rise * 1e9, lumped_fall * 1e9,
                bench.rise * 1e9, bench.fall * 1e9);
    EXPECT_NEAR(lumped_rise, table.rise.delay, 0.005 * table.rise.delay);
    EXPECT_NEAR(lumped_fall, table.fall.delay, 0.005 * table.fall.delay);

    EXPECT_NEAR(bench.rise, table.rise.delay, 0.08 * table.rise.delay);
    EXPECT_NEAR(bench.fall, table.fall.delay, 0.08 * table.fall.delay);
    EXPECT_LT(bench.rise, table.rise.delay);
    EXPECT_LT(bench.fall, table.fall.delay);
    // the edges stand far apart, so either bound tells them apart
    EXPECT_GT(bench.rise, 2 * bench.fall);
}

// OpenSTA on the case libraries

// At 200 ps and 2 x 247.2425 + 4.5 = 498.985 fF each table is read halfway along the slew index
// and 248.985 / 400 along the load index:
//   rise 1100 + 0.6224625 x 4000 = 3589.85 ps, fall 550 + 0.6224625 x 2000 = 1794.925 ps.
// bus.lib stops the lane's max_capacitance at 403 fF, so both lane outputs are past it;
// bus_wide.lib sets 644 fF. The inverter's library is in ns and pF, the bus library in ps and fF.
TEST(StaTwoLaneBus, FiguresWorkedOutOnOwnLibraries) {
    for (const auto& [library, violations] : {std::pair{"bus.lib", 2}, {"bus_wide.lib", 0}}) {
        const Outcome outcome = sta_two_lane(cases / library, cases / "plain.lib");
        ASSERT_EQ(outcome.status, 0) << outcome.output;
        const StaBus sta = read_sta_bus(outcome.output, library);
        EXPECT_NEAR(sta.rise, 3589.85e-12, 3589.85e-12 * 1e-6) << library;
        EXPECT_NEAR(sta.fall, 1794.925e-12, 1794.925e-12 * 1e-6) << library;
        EXPECT_NEAR(sta.net_load, 498.985e-15, 498.985e-15 * 1e-6) << library;
        EXPECT_EQ(sta.max_cap_violations, violations) << library;
    }
}

TEST(StaTwoLaneBus, CellFromTheWrongLibraryFails) {
    // the libraries swapped: the lanes and the inverter are all found, each in the other file
    Outcome outcome = sta_two_lane(cases / "plain.lib", cases / "bus.lib");
    EXPECT_NE(outcome.status, 0);
    EXPECT_TRUE(test::mentions(outcome.output, "lane0: fw_ebufn_2_serp2880 comes from")) << outcome.output;
    EXPECT_FALSE(test::mentions(outcome.output, "sta_rise_s")) << outcome.output;

    // a netlist with no second lane
    const auto folder = test::scratch_folder("two-lane-bus", "one_lane");
    write_text(folder / "top.v", "module top (a, te0, a1, te1, y);\n  input a;\n  input te0;\n  input a1;\n"
                                 "  input te1;\n  output y;\n  wire bus;\n\n"
                                 "  fw_ebufn_2_serp2880 lane0 (.A(a), .TE_B(te0), .Z(bus));\n"
                                 "  sky130_fd_sc_hd__inv_2 receiver (.A(bus), .Y(y));\nendmodule\n");
    outcome = sta_two_lane(cases / "bus.lib", cases / "plain.lib", folder / "top.v");
    EXPECT_NE(outcome.status, 0);
    EXPECT_TRUE(test::mentions(outcome.output, "top.v: no instance lane1")) << outcome.output;
}

TEST(StaTwoLaneBus, MissingSettingOrFileFails) {
    Outcome outcome = run("env -u FARWIRE_BUS_LIBERTY sta -no_init -no_splash -exit '" +
                          (root / "sta" / "two_lane_bus.tcl").string() + "'");
    EXPECT_NE(outcome.status, 0);
    EXPECT_TRUE(test::mentions(outcome.output, "FARWIRE_BUS_LIBERTY is not set")) << outcome.output;

    outcome = sta_two_lane(cases / "missing.lib", cases / "plain.lib");
    EXPECT_NE(outcome.status, 0);
    EXPECT_TRUE(test::mentions(outcome.output, "missing.lib: cannot be read")) << outcome.output;
}
