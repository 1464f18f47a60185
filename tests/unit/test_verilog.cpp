#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/library.hpp"
#include "support.hpp"
#include "three_state.hpp"
#include "verilog/model.hpp"

namespace fs = std::filesystem;
using farwire::liberty::Cell;
using farwire::liberty::Pin;
using farwire::liberty::Table;
using farwire::liberty::Timing;
using farwire::verilog::verilog_function;
using farwire::verilog::verilog_model;
using farwire::verilog::write_verilog_model;

namespace {

using farwire::test::error_of;
using farwire::test::mentions;
using farwire::test::three_state_buffer;

fs::path scratch(const std::string& name) {
    return farwire::test::scratch_folder("verilog", name);
}

// 2x2 table in ps, stored in seconds
Table table_ps(double first, double second, double third, double fourth) {
    Table table;
    table.index_1 = {20e-12, 400e-12};
    table.index_2 = {2e-15, 80e-15};
    table.values = {{first * 1e-12, second * 1e-12}, {third * 1e-12, fourth * 1e-12}};
    return table;
}

Table scaled(Table table, double factor) {
    for (auto& row : table.values) {
        for (double& entry : row) {
            entry *= factor;
        }
    }
    return table;
}

Timing timing(const std::string& related_pin, const std::string& sense, const Table& rise, const Table& fall) {
    Timing arc;
    arc.related_pin = related_pin;
    arc.sense = sense;
    arc.cell_rise = rise;
    arc.cell_fall = fall;
    arc.rise_transition = scaled(rise, 1.5);
    arc.fall_transition = scaled(fall, 1.25);
    return arc;
}

Pin input(const std::string& name, double capacitance_fF) {
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.rise_capacitance = capacitance_fF * 1e-15;
    pin.fall_capacitance = (capacitance_fF - 0.1) * 1e-15;
    return pin;
}

Pin output(const std::string& name, const std::string& function) {
    Pin pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    return pin;
}

Cell cell_named(const std::string& name) {
    Cell cell;
    cell.name = name;
    cell.area = 2.5;
    cell.pg_pins = {{"VGND", "primary_ground", ""}, {"VNB", "pwell", "VGND"},
                    {"VPB", "nwell", "VPWR"}, {"VPWR", "primary_power", ""}};
    return cell;
}

Cell inverter() {
    Cell cell = cell_named("fw_invw2");
    Pin y = output("Y", "(!A)");
    y.timings.push_back(timing("A", "negative_unate", table_ps(31, 412, 74, 468), table_ps(22, 287, 61, 339)));
    cell.pins = {input("A", 2.4), y};
    return cell;
}

// The two S groups are built so that the rise comes from one and the fall from the other.
Cell mux2(bool negative_select_first = false) {
    Cell cell = cell_named("fw_mux2w2");
    Pin x = output("X", "(A0&!S) | (A1&S)");
    x.timings.push_back(timing("A0", "positive_unate", table_ps(102, 481, 139, 526), table_ps(117, 396, 158, 447)));
    x.timings.push_back(timing("A1", "positive_unate", table_ps(106, 487, 143, 531), table_ps(121, 401, 163, 452)));
    const Timing select_up =
        timing("S", "positive_unate", table_ps(128, 509, 171, 563), table_ps(134, 418, 182, 476));
    const Timing select_down =
        timing("S", "negative_unate", table_ps(124, 503, 166, 557), table_ps(147, 429, 191, 488));
    if (negative_select_first) {
        x.timings.push_back(select_down);
        x.timings.push_back(select_up);
    } else {
        x.timings.push_back(select_up);
        x.timings.push_back(select_down);
    }
    cell.pins = {input("A0", 1.8), input("A1", 1.9), input("S", 3.5), x};
    return cell;
}

Cell three_inputs(const std::string& function) {
    Cell cell = cell_named("fw_logic3");
    cell.pins = {input("A", 1.7), input("B", 1.6), input("C", 1.5), output("Y", function)};
    return cell;
}

std::string translated(const std::string& function) {
    const Cell cell = three_inputs(function);
    return verilog_function(cell, cell.pins.back());
}

// An inverter whose only arc has the given cell_rise table
Cell inverter_with_rise(const Table& rise) {
    Cell cell = inverter();
    cell.pins[1].timings[0].cell_rise = rise;
    return cell;
}

std::string specify_line(const Cell& cell) {
    const std::string text = verilog_model(cell);
    const auto start = text.find("        (");
    return text.substr(start + 8, text.find('\n', start) - start - 8);
}

// The exit status of a command run through the shell, its output going to log
int run(const std::string& command, const fs::path& log) {
    return std::system((command + " > '" + log.string() + "' 2>&1").c_str());
}

}  // namespace

// text

TEST(Verilog, InverterModel) {
    EXPECT_EQ(verilog_model(inverter()),
              "`timescale 1ns/1ps\n"
              "\n"
              "module fw_invw2 (A, Y);\n"
              "    input A;\n"
              "    output Y;\n"
              "\n"
              "    assign Y = (~A);\n"
              "\n"
              "    specify\n"
              "        (A => Y) = (0.0310, 0.0220);\n"
              "    endspecify\n"
              "endmodule\n");
}

TEST(Verilog, Mux2Model) {
    EXPECT_EQ(verilog_model(mux2()),
              "`timescale 1ns/1ps\n"
              "\n"
              "module fw_mux2w2 (A0, A1, S, X);\n"
              "    input A0;\n"
              "    input A1;\n"
              "    input S;\n"
              "    output X;\n"
              "\n"
              "    assign X = (A0 & ~S) | (A1 & S);\n"
              "\n"
              "    specify\n"
              "        (A0 => X) = (0.1020, 0.1170);\n"
              "        (A1 => X) = (0.1060, 0.1210);\n"
              "        (S => X) = (0.1280, 0.1470);\n"
              "    endspecify\n"
              "endmodule\n");
}

TEST(Verilog, TwoSelectGroupsGiveTheLargerInEitherOrder) {
    EXPECT_EQ(verilog_model(mux2(true)), verilog_model(mux2(false)));
}

TEST(Verilog, NonUnateArcKeepsItsOwnEntries) {
    Cell cell = mux2();
    auto& timings = cell.pins.back().timings;
    timings.pop_back();
    timings.back().sense = "non_unate";
    EXPECT_TRUE(mentions(verilog_model(cell), "(S => X) = (0.1280, 0.1340);"));
}

TEST(Verilog, PortsFollowThePinOrder) {
    Cell cell = mux2();
    std::rotate(cell.pins.begin(), cell.pins.begin() + 2, cell.pins.end());
    const std::string text = verilog_model(cell);
    EXPECT_TRUE(mentions(text, "module fw_mux2w2 (S, X, A0, A1);\n"
                               "    input S;\n"
                               "    output X;\n"
                               "    input A0;\n"
                               "    input A1;\n"));
}

TEST(Verilog, RelatedPinListGivesAPathEach) {
    Cell cell = three_inputs("!(A&B)");
    cell.pins.back().timings.push_back(
        timing("A B", "negative_unate", table_ps(57, 402, 88, 447), table_ps(49, 318, 79, 362)));
    const std::string text = verilog_model(cell);
    EXPECT_TRUE(mentions(text, "        (A => Y) = (0.0570, 0.0490);\n"
                               "        (B => Y) = (0.0570, 0.0490);\n"));
}

TEST(Verilog, WritesTheModel) {
    const fs::path file = scratch("writes") / "fw_mux2w2.v";
    write_verilog_model(file, mux2());
    EXPECT_EQ(farwire::read_text(file), verilog_model(mux2()));

    const fs::path nowhere = scratch("writes") / "absent" / "fw_mux2w2.v";
    EXPECT_TRUE(mentions(error_of([&] { write_verilog_model(nowhere, mux2()); }), nowhere.string()));
}

// function

TEST(Verilog, TranslatesEachOperator) {
    EXPECT_EQ(translated("!A"), "~A");
    EXPECT_EQ(translated("A*B + C"), "A & B | C");
    EXPECT_EQ(translated("A&B|C"), "A & B | C");
    EXPECT_EQ(translated("!(A+B)"), "~(A | B)");
    EXPECT_EQ(translated("(A^B)"), "(A ^ B)");
    EXPECT_EQ(translated("A ^ B | C"), "A ^ B | C");
}

TEST(Verilog, KeepsLibertyGroupingOfXorAndAnd) {
    EXPECT_EQ(translated("A & B ^ C"), "A & (B ^ C)");
    EXPECT_EQ(translated("A ^ B * C"), "(A ^ B) & C");
    EXPECT_EQ(translated("!A ^ B & C"), "(~A ^ B) & C");
    EXPECT_EQ(translated("(A & B) ^ C"), "(A & B) ^ C");
}

TEST(Verilog, UnknownFunctionTokenFails) {
    Cell cell = inverter();
    cell.pins[1].function = "(A')";
    const std::string message = error_of([&] { verilog_model(cell); });
    EXPECT_TRUE(mentions(message, "fw_invw2")) << message;
    EXPECT_TRUE(mentions(message, "'''")) << message;
}

TEST(Verilog, MalformedFunctionsFail) {
    for (const std::string function : {"A B", "(A & B", "A &", "A & B)", "1", "A[0]", "", "!D"}) {
        const std::string message = error_of([&] { translated(function); });
        EXPECT_TRUE(mentions(message, "cell fw_logic3, pin Y")) << function << ": " << message;
    }
}

TEST(Verilog, OutputWithoutFunctionFails) {
    Cell cell = inverter();
    cell.pins[1].function.clear();
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(cell); }), "cell fw_invw2: output Y has no function"));
}

// specify

TEST(Verilog, EmptyTableFails) {
    Cell cell = inverter();
    cell.pins[1].timings[0].cell_fall.values.clear();
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(cell); }), "cell fw_invw2: A -> Y cell_fall is empty"));
}

TEST(Verilog, NotANumberFails) {
    Table rise = table_ps(31, 412, 74, 468);
    rise.values[1][0] = std::nan("");
    const std::string message = error_of([&] { verilog_model(inverter_with_rise(rise)); });
    EXPECT_TRUE(mentions(message, "cell fw_invw2: A -> Y cell_rise")) << message;
}

TEST(Verilog, OtherTimingTypeFails) {
    Cell cell = inverter();
    cell.pins[1].timings[0].type = "rising_edge";
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(cell); }),
                         "cell fw_invw2: A -> Y: timing_type rising_edge has no Verilog model here"));

    // on a three-state output too
    Cell buffer = three_state_buffer();
    buffer.pins[2].timings[0].type = "preset";
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(buffer); }),
                         "cell fw_ebuf_test: A -> Z: timing_type preset has no Verilog model here"));

    cell.pins[1].timings[0].type.clear();
    EXPECT_EQ(verilog_model(cell), verilog_model(inverter()));
}

TEST(Verilog, RelatedPinThatIsNoInputFails) {
    Cell cell = inverter();
    cell.pins[1].timings[0].related_pin = "B";
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(cell); }), "fw_invw2: B -> Y: B is no input pin"));
}

TEST(Verilog, LeastFirstEntryRoundsUpIntoTheRange) {
    EXPECT_EQ(specify_line(inverter_with_rise(table_ps(12.34, 412, 74, 468))), "(A => Y) = (0.0124, 0.0220);");
    EXPECT_EQ(specify_line(inverter_with_rise(table_ps(12.34, 412, 12.0, 468))), "(A => Y) = (0.0123, 0.0220);");
}

TEST(Verilog, GreatestFirstEntryRoundsDownIntoTheRange) {
    EXPECT_EQ(specify_line(inverter_with_rise(table_ps(98.76, 41.2, 74, 46.8))), "(A => Y) = (0.0987, 0.0220);");
    EXPECT_EQ(specify_line(inverter_with_rise(table_ps(98.76, 41.2, 98.8, 46.8))), "(A => Y) = (0.0988, 0.0220);");
}

TEST(Verilog, NarrowRangeGetsMoreDecimals) {
    Table rise;
    rise.index_1 = {20e-12};
    rise.index_2 = {2e-15};
    rise.values = {{12.3456e-12}};
    EXPECT_EQ(specify_line(inverter_with_rise(rise)), "(A => Y) = (0.0123456, 0.0220);");
}

// three-state

// Six delays in Verilog's order 0-1, 1-0, 0-z, z-1, 1-z, z-0: the enable's Z to 1 (83 ps) and
// Z to 0 (77 ps) stand in for 0-1 and 1-0, and the disable gives 0 to Z (46 ps) and 1 to Z (39 ps).
TEST(Verilog, ThreeStateBufferModel) {
    EXPECT_EQ(verilog_model(three_state_buffer()),
              "`timescale 1ns/1ps\n"
              "\n"
              "module fw_ebuf_test (A, TE_B, Z);\n"
              "    input A;\n"
              "    input TE_B;\n"
              "    output Z;\n"
              "\n"
              "    assign Z = TE_B ? 1'bz : A;\n"
              "\n"
              "    specify\n"
              "        (A => Z) = (0.0610, 0.0540);\n"
              "        (TE_B => Z) = (0.0830, 0.0770, 0.0460, 0.0830, 0.0390, 0.0770);\n"
              "    endspecify\n"
              "endmodule\n");
}

TEST(Verilog, ThreeStateGroupsInEitherOrder) {
    Cell cell = three_state_buffer();
    std::reverse(cell.pins[2].timings.begin(), cell.pins[2].timings.end());
    EXPECT_EQ(verilog_model(cell), verilog_model(three_state_buffer()));
}

TEST(Verilog, ThreeStateConditionKeepsItsOperators) {
    Cell cell = three_state_buffer();
    cell.pins[2].three_state = "!(TE_B & !A)";
    EXPECT_TRUE(mentions(verilog_model(cell), "    assign Z = ~(TE_B & ~A) ? 1'bz : A;\n"));
}

TEST(Verilog, EnableWithoutDisableFails) {
    Cell cell = three_state_buffer();
    cell.pins[2].timings.pop_back();
    EXPECT_EQ(error_of([&] { verilog_model(cell); }),
              "cell fw_ebuf_test: TE_B -> Z has an enable but no disable group");

    cell = three_state_buffer();
    cell.pins[2].timings.erase(cell.pins[2].timings.begin() + 1);
    EXPECT_EQ(error_of([&] { verilog_model(cell); }),
              "cell fw_ebuf_test: TE_B -> Z has a disable but no enable group");

    cell = three_state_buffer();
    cell.pins[2].timings.push_back(cell.pins[2].timings[1]);
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(cell); }),
                         "cell fw_ebuf_test: TE_B -> Z three_state_enable: a second three_state_enable group"));
}

TEST(Verilog, ThreeStateGroupOnPlainOutputFails) {
    Cell cell = three_state_buffer();
    cell.pins[2].three_state.clear();
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(cell); }),
                         "cell fw_ebuf_test: TE_B -> Z: timing_type three_state_enable on an output with no three_state"));
}

TEST(Verilog, GarbledThreeStateFails) {
    for (const std::string three_state : {"TE_B &", "OE", "Z", "TE_B $"}) {
        Cell cell = three_state_buffer();
        cell.pins[2].three_state = three_state;
        const std::string message = error_of([&] { verilog_model(cell); });
        EXPECT_TRUE(mentions(message, "cell fw_ebuf_test, pin Z three_state: function \"" + three_state + "\""))
            << message;
    }
}

TEST(Verilog, EmptyDisableTableFails) {
    Cell cell = three_state_buffer();
    cell.pins[2].timings[2].cell_fall.values.clear();
    EXPECT_TRUE(mentions(error_of([&] { verilog_model(cell); }),
                         "cell fw_ebuf_test: TE_B -> Z three_state_disable cell_fall is empty"));
}

// simulation

TEST(Verilog, IcarusRunsTheModels) {
    const fs::path folder = scratch("icarus");
    write_verilog_model(folder / "fw_invw2.v", inverter());
    write_verilog_model(folder / "fw_mux2w2.v", mux2());
    farwire::write_text(folder / "bench.v", R"(`timescale 1ps/1ps
module bench;
    reg A = 0;
    reg A0 = 0;
    reg A1 = 0;
    reg S = 0;
    wire Y;
    wire X;
    time start;
    integer vector;
    integer errors = 0;

    fw_invw2 inverter (.A(A), .Y(Y));
    fw_mux2w2 mux (.A0(A0), .A1(A1), .S(S), .X(X));

    initial begin
        for (vector = 0; vector < 16; vector = vector + 1) begin
            {A, S, A1, A0} = vector;
            #1000;
            if (Y !== ~A || X !== (S ? A1 : A0)) begin
                errors = errors + 1;
            end
        end
        $display("vectors 16 errors %0d", errors);

        A = 0;
        #1000 start = $time;
        A = 1;
        @(Y) $display("A Y fall %0d", $time - start);
        #1000 start = $time;
        A = 0;
        @(Y) $display("A Y rise %0d", $time - start);

        {A0, A1, S} = 3'b010;
        #1000 start = $time;
        S = 1;
        @(X) $display("S X rise %0d", $time - start);
        {A0, A1, S} = 3'b100;
        #1000 start = $time;
        S = 1;
        @(X) $display("S X fall %0d", $time - start);
        $finish;
    end
endmodule
)");

    const std::string compile = "iverilog -g2012 -gspecify -o '" + (folder / "bench.vvp").string() + "' '"
                                + (folder / "bench.v").string() + "' '" + (folder / "fw_invw2.v").string() + "' '"
                                + (folder / "fw_mux2w2.v").string() + "'";
    ASSERT_EQ(run(compile, folder / "iverilog.log"), 0)
        << "iverilog failed or is not on PATH:\n" << farwire::read_text(folder / "iverilog.log");
    ASSERT_EQ(run("vvp -n '" + (folder / "bench.vvp").string() + "'", folder / "vvp.log"), 0)
        << farwire::read_text(folder / "vvp.log");

    const std::string log = farwire::read_text(folder / "vvp.log");
    EXPECT_TRUE(mentions(log, "vectors 16 errors 0\n")) << log;

    const Cell cell = inverter();
    const Timing& arc = cell.pins[1].timings[0];
    EXPECT_TRUE(mentions(log, "A Y fall " + std::to_string(std::lround(arc.cell_fall.values[0][0] * 1e12)) + "\n"))
        << log;
    EXPECT_TRUE(mentions(log, "A Y rise " + std::to_string(std::lround(arc.cell_rise.values[0][0] * 1e12)) + "\n"))
        << log;
    EXPECT_TRUE(mentions(log, "S X rise 128\n")) << log;
    EXPECT_TRUE(mentions(log, "S X fall 147\n")) << log;
}
