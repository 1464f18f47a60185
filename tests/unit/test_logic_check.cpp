#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "proof/logic_check.hpp"
#include "spice/pool.hpp"
#include "support.hpp"

using namespace farwire;
using namespace farwire::proof;

namespace fs = std::filesystem;

namespace {

const fs::path cases = fs::path(FARWIRE_TEST_CASES) / "logic";
const fs::path root = cases.parent_path().parent_path().parent_path();
const fs::path fixtures = root / "tests" / "fixtures" / "logic";
const std::string corner_name = "tt_025C_1v80";
const std::string kit_cell = "sky130_fd_sc_hd__ebufn_2";
const std::string lane = "fw_ebufn_2_serp2880";

// A cell of a test library: its netlist and model, either left empty to leave the file out
struct Part {
    std::string cell;
    fs::path netlist;
    fs::path model;
};

Part kit_part(const std::string& model = kit_cell + ".v") {
    return {kit_cell, fixtures / (kit_cell + ".sp"), cases / model};
}

Part lane_part() {
    return {lane, fixtures / (lane + ".sp"), cases / (lane + ".v")};
}

// A library folder as char writes one
fs::path library_folder(const std::string& name, const std::string& liberty, const std::vector<Part>& parts) {
    const fs::path folder = test::scratch_folder("logic", name);
    fs::create_directories(folder / "lib" / corner_name);
    fs::create_directories(folder / "netlists" / corner_name);
    fs::create_directories(folder / "verilog");
    fs::copy_file(cases / liberty, folder / "lib" / corner_name / liberty);
    for (const auto& part : parts) {
        if (!part.netlist.empty()) fs::copy_file(part.netlist, folder / "netlists" / corner_name / (part.cell + ".sp"));
        if (!part.model.empty()) fs::copy_file(part.model, folder / "verilog" / (part.cell + ".v"));
    }
    return folder;
}

LogicCheck check(const fs::path& folder) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner(corner_name);
    const fs::path file = liberty::library_file(folder / "lib" / corner_name);
    spice::PoolOptions pool;
    pool.jobs = 2;
    pool.run_root = folder / "out" / "runs";
    pool.cache_dir = folder / "cache";
    pool.progress = false;
    return check_logic(kit, corner, liberty::read_library(file), file, folder, kit_corner_text(kit, corner),
                       root / "decks", pool, folder / "out");
}

LogicCell ebufn(const std::string& three_state = "TE_B") {
    LogicCell cell;
    cell.name = kit_cell;
    cell.inputs = {"A", "TE_B"};
    cell.outputs = {"Z"};
    cell.functions = {"A"};
    cell.three_states = {three_state};
    cell.ports = {"A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"};
    return cell;
}

std::vector<std::string> drives(const std::vector<std::vector<Drive>>& table) {
    std::vector<std::string> texts;
    for (const auto& row : table) {
        std::string text;
        for (Drive drive : row) text += drive_text(drive);
        texts.push_back(text);
    }
    return texts;
}

}  // namespace

// Drive from the two points, 10% of 1.8 V being 0.18 V

TEST(LogicDrive, JustInsideAndJustPastEachRail) {
    EXPECT_EQ(drive_of(1.8, 1.621, 1.8, "here"), Drive::high);
    EXPECT_EQ(drive_of(1.621, 1.8, 1.8, "here"), Drive::high);
    EXPECT_TRUE(test::mentions(test::error_of([] { drive_of(1.8, 1.619, 1.8, "cell A=1"); }), "cell A=1: "));
    EXPECT_TRUE(test::mentions(test::error_of([] { drive_of(1.619, 1.8, 1.8, "here"); }), "1.619 V pulled up"));

    EXPECT_EQ(drive_of(0.179, 0, 1.8, "here"), Drive::low);
    EXPECT_EQ(drive_of(0, 0.179, 1.8, "here"), Drive::low);
    EXPECT_NE(test::error_of([] { drive_of(0.181, 0, 1.8, "here"); }), "no error");
    EXPECT_NE(test::error_of([] { drive_of(0, 0.181, 1.8, "here"); }), "no error");

    EXPECT_EQ(drive_of(1.621, 0.179, 1.8, "here"), Drive::floating);
    EXPECT_NE(test::error_of([] { drive_of(1.619, 0.179, 1.8, "here"); }), "no error");
    EXPECT_NE(test::error_of([] { drive_of(1.621, 0.181, 1.8, "here"); }), "no error");
}

// A pull-down above the pull-up follows neither pull
TEST(LogicDrive, PointsAgainstTheirPullsFail) {
    const std::string message = test::error_of([] { drive_of(0.1, 1.7, 1.8, "fw_cell A=0 TE_B=1, Z"); });
    EXPECT_TRUE(test::mentions(message, "fw_cell A=0 TE_B=1, Z: 0.1 V pulled up and 1.7 V pulled down")) << message;
}

// What the Liberty says

TEST(LogicLiberty, ThreeStateOfEitherSense) {
    const auto states = logic_states(ebufn());
    ASSERT_EQ(states.size(), 4u);
    std::string right, inverted;
    for (const auto& state : states) {
        right += drive_text(liberty_drives(ebufn(), state).front());
        inverted += drive_text(liberty_drives(ebufn("!TE_B"), state).front());
    }
    // A is the lowest bit of the state's number
    EXPECT_EQ(right, "01zz");
    EXPECT_EQ(inverted, "zz01");
}

TEST(LogicLiberty, PlainOutputNeverFloats) {
    std::string plain;
    for (const auto& state : logic_states(ebufn(""))) plain += drive_text(liberty_drives(ebufn(""), state).front());
    EXPECT_EQ(plain, "0101");
}

// The deck and the testbench

TEST(LogicDeck, EveryStatePulledBothWays) {
    Kit kit = load_kit("sky130A", root);
    LogicCell cell = ebufn();
    cell.netlist = read_text(fixtures / (kit_cell + ".sp"));
    const auto job = logic_job(kit, cell, "deck", "* corner\n.param vdd=1.8\n", root / "decks");
    EXPECT_TRUE(test::mentions(job.deck, "ein_TE_B TE_B 0 farwire_high 0 0\n")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "rup_Z Z farwire_high 1000000\nrdown_Z Z 0 1e15\n")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2\n")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "* s2d: A=0 TE_B=1, outputs pulled down\nalter @ein_A[gain] = 0\n"
                                         "alter @ein_TE_B[gain] = 1\nalter @rup_Z[resistance] = 1e15\n"
                                         "alter @rdown_Z[resistance] = 1000000\nop\n"))
        << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "let s2d0 = v(Z)\n")) << job.deck;
    EXPECT_TRUE(test::mentions(job.deck, "let s2db0 = v(farwire_high) - v(Z)\n")) << job.deck;
    ASSERT_EQ(job.expected.size(), 17u);
    EXPECT_EQ(job.expected.front(), "high");
    EXPECT_EQ(job.expected.back(), "s3db0");
}

TEST(LogicVerilog, TestbenchDrivesEveryState) {
    const std::string bench = logic_testbench(ebufn());
    EXPECT_TRUE(test::mentions(bench, "sky130_fd_sc_hd__ebufn_2 dut (.A(A), .TE_B(TE_B), .Z(Z));")) << bench;
    EXPECT_TRUE(test::mentions(bench, "A = 1'b1; TE_B = 1'b1;\n        #1000;\n"
                                      "        $display(\"farwire: 3 Z %b\", Z);"))
        << bench;
}

TEST(LogicVerilog, LevelsOfEveryStateInAnyOrder) {
    const auto table = read_verilog_drives("farwire: 3 Z x\nfarwire: 1 Z 1\nfarwire: 0 Z 0\nfarwire: 2 Z Z\n", ebufn(),
                                           "vvp.out");
    EXPECT_EQ(drives(table), (std::vector<std::string>{"0", "1", "z", "x"}));
}

TEST(LogicVerilog, GarbledRepeatedOrMissingLinesFail) {
    const auto error = [](const std::string& output) {
        return test::error_of([&] { read_verilog_drives(output, ebufn(), "vvp.out"); });
    };
    EXPECT_TRUE(test::mentions(error("farwire: 0 Z 0\nfarwire: 1 Z 1\nZ is 1\n"), "vvp.out:3: 'Z is 1' is no line"));
    EXPECT_TRUE(test::mentions(error("farwire: 0 Z 0\nfarwire: 0 Z 0\n"), "vvp.out:2: a second line for state 0"));
    EXPECT_TRUE(test::mentions(error("farwire: 4 Z 0\n"), "vvp.out:1: 'farwire: 4 Z 0' names no state"));
    EXPECT_TRUE(test::mentions(error("farwire: 0 Y 0\n"), "names no state and output"));
    EXPECT_TRUE(test::mentions(error("farwire: 0 Z 0\nfarwire: 1 Z 1\nfarwire: 3 Z z\n"),
                               "vvp.out: no line for state 2 (A=0 TE_B=1) of Z"));
}

// Missing and garbled inputs, before anything runs

TEST(LogicCell, MissingNetlistOrModelFails) {
    const auto no_netlist = library_folder("no_netlist", "bus.lib", {{kit_cell, "", cases / (kit_cell + ".v")}, lane_part()});
    std::string message = test::error_of([&] { check(no_netlist); });
    EXPECT_TRUE(test::mentions(message, "netlists/tt_025C_1v80/sky130_fd_sc_hd__ebufn_2.sp")) << message;
    EXPECT_FALSE(fs::exists(no_netlist / "out" / "runs"));

    const auto no_model = library_folder("no_model", "bus.lib", {kit_part(), {lane, fixtures / (lane + ".sp"), ""}});
    message = test::error_of([&] { check(no_model); });
    EXPECT_TRUE(test::mentions(message, "verilog/fw_ebufn_2_serp2880.v: no such file")) << message;
    EXPECT_FALSE(fs::exists(no_model / "out" / "runs"));
}

TEST(LogicCell, GarbledLibertyFailsWithFileAndLine) {
    const auto folder = library_folder("garbled", "garbled.lib", {kit_part(), lane_part()});
    const std::string message = test::error_of([&] { check(folder); });
    EXPECT_TRUE(test::mentions(message, "garbled.lib:59: ")) << message;
}

TEST(LogicCell, PinsAndPortsMustMatch) {
    Kit kit = load_kit("sky130A", root);
    const Corner& corner = kit.library_corner(corner_name);
    const auto folder = library_folder("ports", "inverter.lib", {});
    const fs::path file = folder / "lib" / corner_name / "inverter.lib";
    const auto library = liberty::read_library(file);
    fs::copy_file(cases / "sky130_fd_sc_hd__inv_2.v", folder / "verilog" / "sky130_fd_sc_hd__inv_2.v");
    const fs::path netlist = folder / "netlists" / corner_name / "sky130_fd_sc_hd__inv_2.sp";

    write_text(netlist, ".subckt sky130_fd_sc_hd__inv_2 A VGND VPWR Y\n.ends\n");
    EXPECT_EQ(test::error_of([&] { logic_cell(kit, library.cells.front(), folder, corner, file); }), "no error");

    write_text(netlist, ".subckt sky130_fd_sc_hd__inv_2 A B VGND VPWR Y\n.ends\n");
    EXPECT_TRUE(test::mentions(test::error_of([&] { logic_cell(kit, library.cells.front(), folder, corner, file); }),
                               "port B of sky130_fd_sc_hd__inv_2 is neither a pin"));

    write_text(netlist, ".subckt sky130_fd_sc_hd__inv_2 A VGND VPWR X\n.ends\n");
    EXPECT_TRUE(test::mentions(test::error_of([&] { logic_cell(kit, library.cells.front(), folder, corner, file); }),
                               "port X of sky130_fd_sc_hd__inv_2 is neither a pin"));
}

// The transistors against the Liberty and the model

TEST(LogicCheck, CorrectBusCellsAgree) {
    const auto result = check(library_folder("bus", "bus.lib", {kit_part(), lane_part()}));
    EXPECT_EQ(result.states.size(), 8u);
    EXPECT_EQ(result.liberty_disagreements, 0);
    EXPECT_EQ(result.verilog_disagreements, 0);
    EXPECT_NEAR(result.vdd, 1.8, 1e-9);

    // driven states within 1% of the rail against the pull, the floating ones at their pulls
    for (const auto& state : result.states) {
        const auto& output = state.outputs.front();
        const char* expected = state.state.at("TE_B") ? "z" : state.state.at("A") ? "1" : "0";
        EXPECT_EQ(drive_text(output.transistors), expected) << state.cell;
        if (output.transistors == Drive::high) {
            EXPECT_GT(output.pulled_down, 1.782) << state.cell;
        }
        if (output.transistors == Drive::low) {
            EXPECT_LT(output.pulled_up, 0.018) << state.cell;
        }
        if (output.transistors == Drive::floating) {
            EXPECT_GT(output.pulled_up, 1.79) << state.cell;
            EXPECT_LT(output.pulled_down, 0.01) << state.cell;
        }
    }
}

// The planted fault: the written three-state sense inverted. The model is right.
TEST(LogicCheck, InvertedThreeStateDisagreesInEveryState) {
    const auto result = check(library_folder("inverted", "bus_inverted.lib", {kit_part(), lane_part()}));
    EXPECT_EQ(result.states.size(), 8u);
    EXPECT_EQ(result.liberty_disagreements, 8);
    EXPECT_EQ(result.verilog_disagreements, 0);
}

// The other order: the Liberty right, the kit cell's model of the wrong sense
TEST(LogicCheck, ModelOfTheWrongSenseDisagreesInEveryState) {
    const auto result = check(library_folder("sense", "bus.lib", {kit_part("ebufn_2_sense.v"), lane_part()}));
    EXPECT_EQ(result.states.size(), 8u);
    EXPECT_EQ(result.liberty_disagreements, 0);
    EXPECT_EQ(result.verilog_disagreements, 4);
    for (const auto& state : result.states) EXPECT_EQ(state.verilog_differs, state.cell == kit_cell) << state.cell;
}

// An inverted function differs only where the driver is on
TEST(LogicCheck, ModelOfTheWrongFunctionDisagreesWhereDriven) {
    const auto result = check(library_folder("function", "bus.lib", {kit_part("ebufn_2_function.v"), lane_part()}));
    EXPECT_EQ(result.liberty_disagreements, 0);
    EXPECT_EQ(result.verilog_disagreements, 2);
}

TEST(LogicCheck, PlainCells) {
    const Part inverter{"sky130_fd_sc_hd__inv_2", fixtures / "sky130_fd_sc_hd__inv_2.sp", cases / "sky130_fd_sc_hd__inv_2.v"};
    auto result = check(library_folder("inverter", "inverter.lib", {inverter}));
    EXPECT_EQ(result.states.size(), 2u);
    EXPECT_EQ(result.liberty_disagreements, 0);
    EXPECT_EQ(result.verilog_disagreements, 0);

    result = check(library_folder("buffer", "inverter_buffer.lib", {inverter}));
    EXPECT_EQ(result.liberty_disagreements, 2);
    EXPECT_EQ(result.verilog_disagreements, 0);

    // a three-state driver written without its three_state is expected to drive in every state
    result = check(library_folder("plain", "bus_plain.lib", {kit_part()}));
    EXPECT_EQ(result.states.size(), 4u);
    EXPECT_EQ(result.liberty_disagreements, 2);
    EXPECT_EQ(result.verilog_disagreements, 0);
}

TEST(LogicCheck, IcarusFailureFails) {
    const auto folder = library_folder("icarus", "bus.lib", {kit_part("ebufn_2_garbled.v"), lane_part()});
    const std::string message = test::error_of([&] { check(folder); });
    EXPECT_TRUE(test::mentions(message, "verilog/sky130_fd_sc_hd__ebufn_2/iverilog.log: iverilog exited with")) << message;
}

TEST(LogicCheck, OperatingPointThatFailsFails) {
    const auto folder = library_folder("no_op", "no_op.lib", {{"fw_noop", cases / "no_op.sp", cases / "fw_noop.v"}});
    const std::string message = test::error_of([&] { check(folder); });
    EXPECT_TRUE(test::mentions(message, "logic_fw_noop")) << message;
    EXPECT_FALSE(fs::exists(folder / "cache") && !fs::is_empty(folder / "cache"));
}
