#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
#include "liberty/library.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "support.hpp"
#include "three_state.hpp"

using namespace farwire;
using namespace farwire::liberty;
namespace fs = std::filesystem;

namespace {

using farwire::test::error_of;
using farwire::test::mentions;
using farwire::test::table_in_ps;

const fs::path cases = FARWIRE_TEST_CASES;
const fs::path liberty_cases = cases / "liberty";
const fs::path sky130_lib = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const fs::path ihp_lib = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

fs::path scratch(const std::string& name) { return farwire::test::scratch_folder("liberty", name); }

// What a three_state_disable group holds in place of transition tables
const std::string scalar_transitions = "        rise_transition (scalar) {\n          values (\"0\");\n        }\n"
                                       "        fall_transition (scalar) {\n          values (\"0\");\n        }\n";

// The written text with the disable group's two transition tables replaced
std::string disable_transitions_as(const std::string& written, const std::string& replacement) {
    const auto disable = written.find("timing_type : three_state_disable;");
    const auto rise = written.find("        rise_transition (farwire_2x2) {", disable);
    const auto fall = written.find("        fall_transition (farwire_2x2) {", disable);
    EXPECT_NE(disable, std::string::npos);
    EXPECT_NE(fall, std::string::npos);
    if (disable == std::string::npos || rise == std::string::npos || fall == std::string::npos) return written;
    const auto fall_end = written.find("        }\n", fall) + std::string("        }\n").size();
    return written.substr(0, rise) + replacement + written.substr(fall_end);
}

std::vector<std::string> names_of(const Header& header) {
    std::vector<std::string> names;
    for (const auto& attribute : header.attributes) names.push_back(attribute.first);
    return names;
}

std::string attribute(const Header& header, const std::string& name) {
    for (const auto& [key, text] : header.attributes)
        if (key == name) return text;
    return "(none)";
}

// 1-based line of the first `part`
int line_of(const std::string& text, const std::string& part) {
    std::size_t at = text.find(part);
    if (at == std::string::npos) return -1;
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(at), '\n'));
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
constexpr double fJ = 1e-15;
constexpr double nW = 1e-9;

// Two transitions by three loads, no two values alike
Table table_of(double scale) {
    Table table;
    table.index_1 = {10 * ps, 200 * ps};
    table.index_2 = {1 * fF, 20 * fF, 150 * fF};
    table.values = {{21.5 * ps * scale, 48.25 * ps * scale, 190.125 * ps * scale},
                    {35.75 * ps * scale, 66.5 * ps * scale, 214.8765432109 * ps * scale}};
    return table;
}

// Energy by transition and load, on table_of's grid
Table power_table(const std::vector<std::vector<double>>& femtojoules) {
    Table table;
    table.index_1 = {10 * ps, 200 * ps};
    table.index_2 = {1 * fF, 20 * fF, 150 * fF};
    for (const auto& row : femtojoules) {
        table.values.emplace_back();
        for (double energy : row) table.values.back().push_back(energy * fJ);
    }
    return table;
}

// Energy by transition alone, three points so its template differs from the timing grid
Table hidden_table(const std::vector<double>& femtojoules) {
    Table table;
    table.index_1 = {10 * ps, 60 * ps, 200 * ps};
    table.values.emplace_back();
    for (double energy : femtojoules) table.values.back().push_back(energy * fJ);
    return table;
}

// Inverter with sky130 supply pins at the header's voltage, and a spare input S that moves no
// output
Library test_library(const Header& header) {
    Library library;
    library.name = "farwire_test";
    library.header = header;
    library.voltage_map = {{"VGND", 0}, {"VNB", 0}, {"VPB", header.voltage}, {"VPWR", header.voltage}};
    Cell cell;
    cell.name = "fw_inv_test";
    cell.area = 3.7536;
    cell.dont_use = true;
    cell.pg_pins = {{"VGND", "primary_ground", "VNB"},
                    {"VNB", "pwell", ""},
                    {"VPB", "nwell", ""},
                    {"VPWR", "primary_power", "VPB"}};
    Pin a;
    a.name = "A";
    a.direction = "input";
    a.rise_capacitance = 12.3 * fF;
    a.fall_capacitance = 11.8 * fF;
    Pin y;
    y.name = "Y";
    y.direction = "output";
    y.function = "(!A)";
    Timing timing;
    timing.related_pin = "A";
    timing.sense = "negative_unate";
    timing.cell_rise = table_of(1);
    timing.cell_fall = table_of(0.75);
    timing.rise_transition = table_of(1.5);
    timing.fall_transition = table_of(1.25);
    y.timings.push_back(timing);

    // Internal power from A. In a pF and V library energies are in pJ: 12.3 fJ is written
    // 0.0123, 14.85 fJ 0.01485, 33.05 fJ 0.03305 and -0.42 fJ -0.00042. The fall at the
    // shortest transition and lightest load is negative, as a falling output can return charge
    // to the supply.
    InternalPower arc;
    arc.related_pin = "A";
    arc.rise_power = power_table({{12.3, 14.85, 31.2}, {13.95, 16.4, 33.05}});
    arc.fall_power = power_table({{-0.42, 2.35, 17.8}, {1.15, 3.6, 19.25}});
    y.internal_powers.push_back(arc);

    // Hidden power of S while A is high: 0.82 fJ is written 0.00082
    Pin spare;
    spare.name = "S";
    spare.direction = "input";
    spare.rise_capacitance = 1.7 * fF;
    spare.fall_capacitance = 1.6 * fF;
    InternalPower hidden;
    hidden.when = "A";
    hidden.rise_power = hidden_table({0.82, 1.04, 1.37});
    hidden.fall_power = hidden_table({0.64, 0.87, 1.21});
    spare.internal_powers.push_back(hidden);

    // Leakage by state, in a nW library 7.9 and 0.55; cell_leakage_power (7.9 + 0.55) / 2 = 4.225
    cell.leakage = {{"A", 7.9 * nW}, {"!A", 0.55 * nW}};
    cell.pins = {a, y, spare};
    library.cells.push_back(cell);
    return library;
}

Header pf_header() { return read_header(liberty_cases / "header_pf.lib"); }
Header ff_header() { return read_header(liberty_cases / "header_ff.lib"); }

bool close(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b)); }

void expect_close(double a, double b, const std::string& what) { EXPECT_TRUE(close(a, b)) << what << ": " << a << " against " << b; }

void expect_same_table(const Table& a, const Table& b, const std::string& what) {
    ASSERT_EQ(a.index_1.size(), b.index_1.size()) << what;
    ASSERT_EQ(a.index_2.size(), b.index_2.size()) << what;
    ASSERT_EQ(a.values.size(), b.values.size()) << what;
    for (std::size_t i = 0; i < a.index_1.size(); ++i) expect_close(a.index_1[i], b.index_1[i], what + " index_1");
    for (std::size_t j = 0; j < a.index_2.size(); ++j) expect_close(a.index_2[j], b.index_2[j], what + " index_2");
    for (std::size_t i = 0; i < a.values.size(); ++i) {
        ASSERT_EQ(a.values[i].size(), b.values[i].size()) << what;
        for (std::size_t j = 0; j < a.values[i].size(); ++j) expect_close(a.values[i][j], b.values[i][j], what + " values");
    }
}

// All but header.source, numbers to 1e-6 relative
void expect_same(const Library& a, const Library& b) {
    EXPECT_EQ(a.name, b.name);
    const Header &h = a.header, &g = b.header;
    for (auto [x, y, what] : {std::tuple{h.time_unit, g.time_unit, "time_unit"},
                              {h.capacitance_unit, g.capacitance_unit, "capacitance_unit"},
                              {h.voltage_unit, g.voltage_unit, "voltage_unit"},
                              {h.leakage_unit, g.leakage_unit, "leakage_unit"},
                              {h.input_threshold_rise, g.input_threshold_rise, "input_threshold_rise"},
                              {h.input_threshold_fall, g.input_threshold_fall, "input_threshold_fall"},
                              {h.output_threshold_rise, g.output_threshold_rise, "output_threshold_rise"},
                              {h.output_threshold_fall, g.output_threshold_fall, "output_threshold_fall"},
                              {h.slew_lower_rise, g.slew_lower_rise, "slew_lower_rise"},
                              {h.slew_lower_fall, g.slew_lower_fall, "slew_lower_fall"},
                              {h.slew_upper_rise, g.slew_upper_rise, "slew_upper_rise"},
                              {h.slew_upper_fall, g.slew_upper_fall, "slew_upper_fall"},
                              {h.slew_derate, g.slew_derate, "slew_derate"},
                              {h.nom_process, g.nom_process, "nom_process"},
                              {h.nom_temperature, g.nom_temperature, "nom_temperature"},
                              {h.nom_voltage, g.nom_voltage, "nom_voltage"},
                              {h.process, g.process, "process"},
                              {h.temperature, g.temperature, "temperature"},
                              {h.voltage, g.voltage, "voltage"}})
        expect_close(x, y, what);
    EXPECT_EQ(h.operating_conditions, g.operating_conditions);
    EXPECT_EQ(h.attributes, g.attributes);
    ASSERT_EQ(a.voltage_map.size(), b.voltage_map.size());
    for (std::size_t i = 0; i < a.voltage_map.size(); ++i) {
        EXPECT_EQ(a.voltage_map[i].first, b.voltage_map[i].first);
        EXPECT_DOUBLE_EQ(a.voltage_map[i].second, b.voltage_map[i].second);
    }
    ASSERT_EQ(a.cells.size(), b.cells.size());
    for (std::size_t c = 0; c < a.cells.size(); ++c) {
        const Cell &x = a.cells[c], &y = b.cells[c];
        EXPECT_EQ(x.name, y.name);
        expect_close(x.area, y.area, x.name + " area");
        EXPECT_EQ(x.dont_use, y.dont_use);
        ASSERT_EQ(x.leakage.size(), y.leakage.size());
        for (std::size_t l = 0; l < x.leakage.size(); ++l) {
            EXPECT_EQ(x.leakage[l].when, y.leakage[l].when);
            expect_close(x.leakage[l].power, y.leakage[l].power, x.name + " leakage_power");
        }
        ASSERT_EQ(x.pg_pins.size(), y.pg_pins.size());
        for (std::size_t p = 0; p < x.pg_pins.size(); ++p) {
            EXPECT_EQ(x.pg_pins[p].name, y.pg_pins[p].name);
            EXPECT_EQ(x.pg_pins[p].type, y.pg_pins[p].type);
            EXPECT_EQ(x.pg_pins[p].related_bias, y.pg_pins[p].related_bias);
        }
        ASSERT_EQ(x.pins.size(), y.pins.size());
        for (std::size_t p = 0; p < x.pins.size(); ++p) {
            const Pin &u = x.pins[p], &v = y.pins[p];
            EXPECT_EQ(u.name, v.name);
            EXPECT_EQ(u.direction, v.direction);
            EXPECT_EQ(u.function, v.function);
            EXPECT_EQ(u.related_power, v.related_power);
            EXPECT_EQ(u.related_ground, v.related_ground);
            EXPECT_EQ(u.three_state, v.three_state);
            if (u.direction == "input" || !u.three_state.empty()) {
                expect_close(u.rise_capacitance, v.rise_capacitance, u.name + " rise_capacitance");
                expect_close(u.fall_capacitance, v.fall_capacitance, u.name + " fall_capacitance");
            }
            ASSERT_EQ(u.timings.size(), v.timings.size());
            for (std::size_t t = 0; t < u.timings.size(); ++t) {
                const Timing &s = u.timings[t], &r = v.timings[t];
                EXPECT_EQ(s.related_pin, r.related_pin);
                EXPECT_EQ(s.sense, r.sense);
                EXPECT_EQ(s.type, r.type);
                EXPECT_EQ(s.when, r.when);
                expect_same_table(s.cell_rise, r.cell_rise, "cell_rise");
                expect_same_table(s.cell_fall, r.cell_fall, "cell_fall");
                expect_same_table(s.rise_transition, r.rise_transition, "rise_transition");
                expect_same_table(s.fall_transition, r.fall_transition, "fall_transition");
            }
            ASSERT_EQ(u.internal_powers.size(), v.internal_powers.size());
            for (std::size_t w = 0; w < u.internal_powers.size(); ++w) {
                const InternalPower &s = u.internal_powers[w], &r = v.internal_powers[w];
                EXPECT_EQ(s.related_pin, r.related_pin);
                EXPECT_EQ(s.when, r.when);
                expect_same_table(s.rise_power, r.rise_power, u.name + " rise_power");
                expect_same_table(s.fall_power, r.fall_power, u.name + " fall_power");
            }
        }
    }
}

// OpenSTA's output for a script; status 127 means no sta on PATH
std::string run_sta_script(const std::string& commands, const fs::path& folder, int& status) {
    const fs::path script = folder / "run.tcl";
    const fs::path log = folder / "sta.log";
    write_text(script, commands);
    std::string command = "sta -no_splash -no_init -exit '" + script.string() + "' > '" + log.string() + "' 2>&1";
    int raw = std::system(command.c_str());
    status = raw == -1 ? -1 : WIFEXITED(raw) ? WEXITSTATUS(raw) : 128 + WTERMSIG(raw);
    return fs::exists(log) ? read_text(log) : "";
}

// OpenSTA's output for read_liberty and a cell count
std::string run_sta(const fs::path& lib, const fs::path& folder, int& status) {
    return run_sta_script("read_liberty " + lib.string() + "\nputs \"farwire: [llength [get_lib_cells */*]] cells\"\nexit\n",
                          folder, status);
}

// Internal and leakage power in W of one fw_inv_test in OpenSTA's report_power: inputs at 100 ps
// and activity 0.1 on a 10 ns clock, Y loaded with 50 fF. SDC numbers are in the library's units.
std::pair<double, double> sta_power(const Library& library, const std::string& name) {
    const fs::path folder = scratch("sta-power-" + name);
    const fs::path lib = folder / (name + ".lib");
    write_library(lib, library);
    write_text(folder / "top.v", "module top (a, s, y);\n  input a, s;\n  output y;\n"
                                 "  fw_inv_test u1 (.A(a), .S(s), .Y(y));\nendmodule\n");
    const Header& header = library.header;
    std::ostringstream commands;
    commands << "read_liberty " << lib.string() << "\nread_verilog " << (folder / "top.v").string()
             << "\nlink_design top\ncreate_clock -name clk -period " << in_time_unit(10e-9, header)
             << "\nset_input_transition " << in_time_unit(100 * ps, header) << " [all_inputs]"
             << "\nset_load " << in_capacitance_unit(50 * fF, header) << " [all_outputs]"
             << "\nset_power_activity -input -activity 0.1\nreport_power -digits 6\nexit\n";
    int status = 0;
    const std::string printed = run_sta_script(commands.str(), folder, status);
    EXPECT_EQ(status, 0) << "sta (OpenSTA) must be on PATH and report the power of " << lib << ":\n" << printed;
    EXPECT_FALSE(mentions(printed, "Warning")) << printed;
    EXPECT_FALSE(mentions(printed, "Error")) << printed;

    // Group, internal, switching, leakage, total
    std::istringstream lines(printed);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream row(line);
        std::string group;
        double internal = 0, switching = 0, leakage = 0;
        if (row >> group >> internal >> switching >> leakage && group == "Combinational") return {internal, leakage};
    }
    ADD_FAILURE() << "no Combinational row in OpenSTA's report_power:\n" << printed;
    return {std::nan(""), std::nan("")};
}

void expect_sta_reads(const Library& library, const std::string& name) {
    const fs::path folder = scratch("sta-" + name);
    const fs::path lib = folder / (name + ".lib");
    write_library(lib, library);
    int status = 0;
    std::string printed = run_sta(lib, folder, status);
    EXPECT_EQ(status, 0) << "sta (OpenSTA) must be on PATH and read " << lib << ":\n" << printed;
    EXPECT_FALSE(mentions(printed, "Warning")) << printed;
    EXPECT_FALSE(mentions(printed, "Error")) << printed;
    EXPECT_TRUE(mentions(printed, "farwire: " + std::to_string(library.cells.size()) + " cells")) << printed;
}

}  // namespace

// Header

TEST(LibertyHeader, ReadsSky130Header) {
    Header header = read_header(sky130_lib);
    EXPECT_EQ(header.source, sky130_lib);
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1);
    EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.8);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1);
    EXPECT_DOUBLE_EQ(header.nom_process, 1);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
    EXPECT_EQ(header.operating_conditions, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(header.process, 1);
    EXPECT_DOUBLE_EQ(header.temperature, 25);
    EXPECT_DOUBLE_EQ(header.voltage, 1.8);
    using Map = std::vector<std::pair<std::string, double>>;
    EXPECT_EQ(header.voltage_map, (Map{{"VSS", 0}, {"KAPWR", 1.8}, {"LOWLVPWR", 1.8}, {"VGND", 0}, {"VNB", 0},
                                       {"VPB", 1.8}, {"VPWR", 1.8}, {"VPWRIN", 1.8}}));
    // File order and file text
    EXPECT_EQ(names_of(header),
              (std::vector<std::string>{"delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
                                        "pulling_resistance_unit", "capacitive_load_unit",
                                        "default_operating_conditions", "input_threshold_pct_fall",
                                        "input_threshold_pct_rise", "nom_process", "nom_temperature", "nom_voltage",
                                        "output_threshold_pct_fall", "output_threshold_pct_rise",
                                        "slew_derate_from_library", "slew_lower_threshold_pct_fall",
                                        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                                        "slew_upper_threshold_pct_rise"}));
    EXPECT_EQ(attribute(header, "delay_model"), "\"table_lookup\"");
    EXPECT_EQ(attribute(header, "time_unit"), "\"1ns\"");
    EXPECT_EQ(attribute(header, "current_unit"), "\"1mA\"");
    EXPECT_EQ(attribute(header, "leakage_power_unit"), "\"1nW\"");
    EXPECT_EQ(attribute(header, "capacitive_load_unit"), "1.0000000000, \"pf\"");
    EXPECT_EQ(attribute(header, "slew_upper_threshold_pct_fall"), "80.00000000");
    EXPECT_EQ(attribute(header, "default_operating_conditions"), "\"tt_025C_1v80\"");
}

TEST(LibertyHeader, ReadsIhpHeader) {
    Header header = read_header(ihp_lib);
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1);
    EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.8);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1);
    EXPECT_DOUBLE_EQ(header.nom_process, 1);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);
    EXPECT_EQ(header.operating_conditions, "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(header.process, 1);
    EXPECT_DOUBLE_EQ(header.temperature, 25);
    EXPECT_DOUBLE_EQ(header.voltage, 1.2);
    EXPECT_TRUE(header.voltage_map.empty());
    EXPECT_EQ(names_of(header),
              (std::vector<std::string>{"delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
                                        "pulling_resistance_unit", "time_unit", "voltage_unit",
                                        "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process",
                                        "nom_temperature", "nom_voltage", "output_threshold_pct_fall",
                                        "output_threshold_pct_rise", "slew_derate_from_library",
                                        "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                                        "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                                        "default_operating_conditions"}));
    EXPECT_EQ(attribute(header, "delay_model"), "table_lookup");
    EXPECT_EQ(attribute(header, "capacitive_load_unit"), "1,pf");
    EXPECT_EQ(attribute(header, "current_unit"), "\"1uA\"");
    EXPECT_EQ(attribute(header, "leakage_power_unit"), "\"1pW\"");
    EXPECT_EQ(attribute(header, "default_operating_conditions"), "sg13g2_stdcell_typ_1p20V_25C");
}

// The lines after header_ff.lib's first `cell (` are garbage, so it reads only if the reader
// stops there.
TEST(LibertyHeader, ReadsFemtofaradHeaderAndStopsAtFirstCell) {
    Header header = ff_header();
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-15);
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1e-3);
    EXPECT_DOUBLE_EQ(header.leakage_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 0.55);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 0.45);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 0.52);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 0.48);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 0.3);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 0.7);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 0.1);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 0.9);
    EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
    EXPECT_DOUBLE_EQ(header.nom_temperature, -40);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.32);
    EXPECT_EQ(header.operating_conditions, "fast_1p32V_m40C");
    EXPECT_DOUBLE_EQ(header.temperature, -40);
    EXPECT_DOUBLE_EQ(header.voltage, 1.32);
    EXPECT_TRUE(header.voltage_map.empty());
    EXPECT_EQ(attribute(header, "capacitive_load_unit"), "1,ff");
    EXPECT_EQ(attribute(header, "default_operating_conditions"), "(none)");
}

TEST(LibertyHeader, MissingThresholdNamesFile) {
    std::string message = error_of([] { read_header(liberty_cases / "header_missing_threshold.lib"); });
    EXPECT_TRUE(mentions(message, "header_missing_threshold.lib")) << message;
    EXPECT_TRUE(mentions(message, "output_threshold_pct_fall")) << message;
}

TEST(LibertyHeader, GarbledNumberNamesFileAndLine) {
    std::string message = error_of([] { read_header(liberty_cases / "header_garbled.lib"); });
    EXPECT_TRUE(mentions(message, "header_garbled.lib:14")) << message;
    EXPECT_TRUE(mentions(message, "nom_voltage")) << message;
}

TEST(LibertyHeader, MissingFileNamesIt) {
    std::string message = error_of([] { read_header(liberty_cases / "no_such_header.lib"); });
    EXPECT_TRUE(mentions(message, "no_such_header.lib")) << message;
}

TEST(LibertyHeader, UnitsAsWritten) {
    EXPECT_DOUBLE_EQ(unit_value("\"1ns\"", "s"), 1e-9);
    EXPECT_DOUBLE_EQ(unit_value("\"10ps\"", "s"), 10e-12);
    EXPECT_DOUBLE_EQ(unit_value("\"1kohm\"", "ohm"), 1e3);
    EXPECT_DOUBLE_EQ(unit_value("\"100mV\"", "V"), 0.1);
    EXPECT_DOUBLE_EQ(capacitance_unit_value("1.0000000000, \"pf\""), 1e-12);
    EXPECT_DOUBLE_EQ(capacitance_unit_value("1,ff"), 1e-15);
    EXPECT_TRUE(std::isnan(unit_value("\"1ns\"", "V")));
    EXPECT_TRUE(std::isnan(unit_value("\"1xs\"", "s")));
    EXPECT_TRUE(std::isnan(capacitance_unit_value("1,nf")));
    EXPECT_TRUE(std::isnan(capacitance_unit_value("pf")));
}

// Writer

TEST(LibertyWriter, WritesGoldenText) {
    std::string text = liberty_text(test_library(pf_header()));
    std::string golden = read_text(liberty_cases / "inverter_pf.lib");
    EXPECT_EQ(text, golden);
    if (text != golden) write_text(scratch("golden") / "inverter_pf.lib", text);
}

TEST(LibertyWriter, CommentComesFirst) {
    Library library = test_library(pf_header());
    library.comment = "Generated by farwire sample from x.lib";
    const std::string text = liberty_text(library);
    EXPECT_EQ(text.rfind("/* Generated by farwire sample from x.lib */\nlibrary (", 0), 0u) << text.substr(0, 80);
    library.comment = "a */ b";
    EXPECT_THROW(liberty_text(library), Error);
}

// Ten significant digits are written, so 214.8765432109 ps comes out as 0.2148765432 in an ns
// library and 214.8765432 in a ps one.
TEST(LibertyWriter, ScalesToHeaderUnits) {
    Header pf = pf_header(), ff = ff_header();
    EXPECT_NEAR(in_capacitance_unit(12.3 * fF, pf), 0.0123, 1e-15);
    EXPECT_NEAR(in_capacitance_unit(12.3 * fF, ff), 12.3, 1e-12);
    EXPECT_NEAR(in_time_unit(214.8765432109 * ps, pf), 0.2148765432109, 1e-15);
    EXPECT_NEAR(in_time_unit(214.8765432109 * ps, ff), 214.8765432109, 1e-10);
    EXPECT_NEAR(in_voltage_unit(1.32, ff), 1320, 1e-9);

    // Energy in pF x V^2 = pJ, and in fF x mV^2 = 1e-21 J
    EXPECT_NEAR(in_energy_unit(12.3 * fJ, pf), 0.0123, 1e-15);
    EXPECT_NEAR(in_energy_unit(12.3 * fJ, ff), 12.3e6, 1e-6);
    EXPECT_NEAR(in_energy_unit(-0.42 * fJ, pf), -0.00042, 1e-15);
    EXPECT_NEAR(in_leakage_unit(7.9 * nW, pf), 7.9, 1e-12);
    EXPECT_NEAR(in_leakage_unit(0.55 * nW, ff), 550, 1e-9);

    std::string in_pf = liberty_text(test_library(pf));
    EXPECT_TRUE(mentions(in_pf, "      capacitance : 0.0123;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "      rise_capacitance : 0.0123;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "      fall_capacitance : 0.0118;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "index_2 (\"0.001, 0.02, 0.15\");")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "0.2148765432\");")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "    voltage : 1.8;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "values (\"0.0123, 0.01485, 0.0312\", \\\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "values (\"-0.00042, 0.00235, 0.0178\", \\\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "values (\"0.00082, 0.00104, 0.00137\");")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "    cell_leakage_power : 4.225;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "      value : 0.55;\n")) << in_pf;

    std::string in_ff = liberty_text(test_library(ff));
    EXPECT_TRUE(mentions(in_ff, "  capacitive_load_unit (1,ff);\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "  time_unit : \"1ps\";\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "      capacitance : 12.3;\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "      fall_capacitance : 11.8;\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "index_1 (\"10, 200\");")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "index_2 (\"1, 20, 150\");")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "214.8765432\");")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "    voltage : 1320;\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "  voltage_map (VPWR, 1320);\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "values (\"12300000, 14850000, 31200000\", \\\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "values (\"820000, 1040000, 1370000\");")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "    cell_leakage_power : 4225;\n")) << in_ff;
    EXPECT_TRUE(mentions(in_ff, "      value : 7900;\n")) << in_ff;
}

TEST(LibertyWriter, BadTableFailsNamingCellPinAndTable) {
    const Library good = test_library(pf_header());
    auto fails = [&](const std::function<void(Timing&)>& spoil, const std::string& table, const std::string& why) {
        Library bad = good;
        spoil(bad.cells[0].pins[1].timings[0]);
        std::string message = error_of([&] { liberty_text(bad); });
        EXPECT_TRUE(mentions(message, "cell fw_inv_test")) << message;
        EXPECT_TRUE(mentions(message, "pin Y")) << message;
        EXPECT_TRUE(mentions(message, table)) << message;
        EXPECT_TRUE(mentions(message, why)) << message;
    };
    fails([](Timing& t) { t.cell_fall.values[1].pop_back(); }, "cell_fall", "row 2 has 2 values for 3");
    fails([](Timing& t) { t.rise_transition.values.pop_back(); }, "rise_transition", "1 rows for 2");
    fails([](Timing& t) { t.cell_rise.values[0][1] = std::numeric_limits<double>::quiet_NaN(); }, "cell_rise",
          "not finite");
    fails([](Timing& t) { t.fall_transition.values[1][2] = std::numeric_limits<double>::infinity(); },
          "fall_transition", "not finite");
    fails([](Timing& t) { t.cell_rise.index_2 = {1 * fF, 1 * fF, 150 * fF}; }, "cell_rise",
          "index_2 is not strictly increasing");
    fails([](Timing& t) { t.cell_fall.index_1 = {200 * ps, 10 * ps}; }, "cell_fall", "index_1 is not strictly increasing");
    fails([](Timing& t) { t.cell_rise.index_2 = {0, 20 * fF, 150 * fF}; }, "cell_rise", "index_2 (load) must be positive");
    fails([](Timing& t) { t.cell_rise = Table{}; }, "cell_rise", "an index is empty");
}

TEST(LibertyWriter, HeaderMustStateItsNumbers) {
    Library library = test_library(pf_header());
    library.header.capacitance_unit = 1e-15;
    std::string message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "capacitive_load_unit")) << message;
    EXPECT_TRUE(mentions(message, "header_pf.lib")) << message;

    library = test_library(pf_header());
    library.header.attributes.erase(library.header.attributes.begin() + 3);   // leakage_power_unit
    message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "stores no leakage_power_unit")) << message;

    library = test_library(pf_header());
    library.header.leakage_unit = 1e-12;
    message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "states leakage_power_unit \"1nW\" but holds 1e-12 W")) << message;

    library = test_library(pf_header());
    library.header.slew_upper_rise = 0.9;
    message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "slew_upper_threshold_pct_rise")) << message;
}

TEST(LibertyWriter, PinsMustNameWhatTheCellHas) {
    Library library = test_library(pf_header());
    library.voltage_map.pop_back();   // VPWR
    std::string message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "pg_pin VPWR")) << message;
    EXPECT_TRUE(mentions(message, "voltage_map")) << message;

    library = test_library(pf_header());
    library.cells[0].pins[1].timings[0].related_pin = "B";
    message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "pin Y timing from B")) << message;

    library = test_library(pf_header());
    library.cells[0].pins[0].related_power = "VDD";
    message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "pin A: related pg pin VDD")) << message;
}

TEST(LibertyWriter, PowerTemplatesOnlyForSizesUsed) {
    Library library = test_library(pf_header());
    std::string text = liberty_text(library);
    EXPECT_TRUE(mentions(text, "  power_lut_template (farwire_power_2x3) {\n"
                               "    variable_1 : input_transition_time;\n"
                               "    variable_2 : total_output_net_capacitance;\n  }\n")) << text;
    EXPECT_TRUE(mentions(text, "  power_lut_template (farwire_power_3) {\n"
                               "    variable_1 : input_transition_time;\n  }\n")) << text;

    // A fourth transition point
    Table& rise = library.cells[0].pins[2].internal_powers[0].rise_power;
    rise.index_1.push_back(400 * ps);
    rise.values[0].push_back(1.88 * fJ);
    text = liberty_text(library);
    EXPECT_TRUE(mentions(text, "power_lut_template (farwire_power_3)")) << text;
    EXPECT_TRUE(mentions(text, "power_lut_template (farwire_power_4)")) << text;
    EXPECT_TRUE(mentions(text, "rise_power (farwire_power_4)")) << text;

    // No power at all
    library = test_library(pf_header());
    library.cells[0].leakage.clear();
    for (Pin& pin : library.cells[0].pins) pin.internal_powers.clear();
    text = liberty_text(library);
    EXPECT_FALSE(mentions(text, "power_lut_template")) << text;
    EXPECT_FALSE(mentions(text, "internal_power")) << text;
    EXPECT_FALSE(mentions(text, "leakage_power ()")) << text;
    EXPECT_FALSE(mentions(text, "cell_leakage_power")) << text;
}

TEST(LibertyWriter, BadPowerTableFailsNamingCellPinAndTable) {
    const Library good = test_library(pf_header());
    auto fails = [&](std::size_t pin, const std::function<void(InternalPower&)>& spoil, const std::string& where,
                     const std::string& why) {
        Library bad = good;
        spoil(bad.cells[0].pins[pin].internal_powers[0]);
        std::string message = error_of([&] { liberty_text(bad); });
        EXPECT_TRUE(mentions(message, "cell fw_inv_test")) << message;
        EXPECT_TRUE(mentions(message, where)) << message;
        EXPECT_TRUE(mentions(message, why)) << message;
    };
    const double nan = std::numeric_limits<double>::quiet_NaN();

    // Output pin: transition by load
    fails(1, [](InternalPower& p) { p.rise_power.values[1].pop_back(); }, "pin Y internal_power from A rise_power",
          "row 2 has 2 values for 3 index_2 points");
    fails(1, [&](InternalPower& p) { p.fall_power.values[0][2] = nan; }, "pin Y internal_power from A fall_power",
          "not finite");
    fails(1, [](InternalPower& p) { p.fall_power.index_1 = {200 * ps, 10 * ps}; }, "fall_power",
          "index_1 is not strictly increasing");
    fails(1, [](InternalPower& p) { p.rise_power = hidden_table({1, 2, 3}); }, "rise_power", "an index is empty");

    // Input pin: transition alone
    fails(2, [](InternalPower& p) { p.rise_power.index_2 = {1 * fF}; }, "pin S internal_power when A rise_power",
          "index_2 must be empty");
    fails(2, [](InternalPower& p) { p.fall_power.values.push_back({0.5 * fJ, 0.6 * fJ, 0.7 * fJ}); },
          "pin S internal_power when A fall_power", "values has 2 rows where a table of the input transition alone has one");
    fails(2, [](InternalPower& p) { p.rise_power.values[0].pop_back(); }, "rise_power",
          "row 1 has 2 values for 3 index_1 points");
    fails(2, [](InternalPower& p) { p.fall_power.index_1 = {10 * ps, 10 * ps, 200 * ps}; }, "fall_power",
          "index_1 is not strictly increasing");
    fails(2, [](InternalPower& p) { p.rise_power = Table{}; }, "rise_power", "an index is empty");
    fails(2, [](InternalPower& p) { p.fall_power = power_table({{1, 2, 3}, {4, 5, 6}}); }, "fall_power",
          "index_2 must be empty");

    // Energies below zero are written
    Library negative = good;
    for (auto& row : negative.cells[0].pins[1].internal_powers[0].fall_power.values)
        for (double& energy : row) energy = -std::fabs(energy);
    negative.cells[0].pins[2].internal_powers[0].rise_power.values[0][0] = -0.1 * fJ;
    const std::string text = liberty_text(negative);
    EXPECT_TRUE(mentions(text, "values (\"-0.00042, -0.00235, -0.0178\", \\\n")) << text;
    EXPECT_TRUE(mentions(text, "values (\"-0.0001, 0.00104, 0.00137\");")) << text;
}

TEST(LibertyWriter, PowerMustNamePinsOfTheCell) {
    const Library good = test_library(pf_header());
    auto message_for = [&](const std::function<void(Cell&)>& spoil) {
        Library bad = good;
        spoil(bad.cells[0]);
        return error_of([&] { liberty_text(bad); });
    };

    // related_pin
    std::string message = message_for([](Cell& c) { c.pins[1].internal_powers[0].related_pin = "Y"; });
    EXPECT_TRUE(mentions(message, "pin Y internal_power from Y: related_pin is no input pin of the cell")) << message;
    message = message_for([](Cell& c) { c.pins[1].internal_powers[0].related_pin = "B"; });
    EXPECT_TRUE(mentions(message, "internal_power from B: related_pin is no input pin of the cell")) << message;
    message = message_for([](Cell& c) { c.pins[1].internal_powers[0].related_pin.clear(); });
    EXPECT_TRUE(mentions(message, "related_pin is no input pin of the cell")) << message;
    message = message_for([](Cell& c) { c.pins[2].internal_powers[0].related_pin = "A"; });
    EXPECT_TRUE(mentions(message, "pin S internal_power when A: related_pin A is set on a pin that is no output"))
        << message;

    // when
    message = message_for([](Cell& c) { c.pins[2].internal_powers[0].when = "!B"; });
    EXPECT_TRUE(mentions(message, "pin S internal_power when !B: when \"!B\" names B, which is no pin of the cell"))
        << message;
    message = message_for([](Cell& c) { c.pins[1].internal_powers[0].when = "S & VPWR"; });
    EXPECT_TRUE(mentions(message, "names VPWR, which is no pin of the cell")) << message;
    message = message_for([](Cell& c) { c.pins[1].internal_powers[0].when = "S == 1"; });
    EXPECT_TRUE(mentions(message, "holds '=', which is no Liberty operator")) << message;
    message = message_for([](Cell& c) { c.leakage[1].when = "!A & B1"; });
    EXPECT_TRUE(mentions(message, "cell fw_inv_test leakage_power when !A & B1: when \"!A & B1\" names B1")) << message;
    EXPECT_EQ(message_for([](Cell& c) { c.pins[1].internal_powers[0].when = "(S' + !S) * 1"; }), "no error");
}

TEST(LibertyWriter, LeakageMayBeZeroButNotNegative) {
    Library library = test_library(pf_header());
    library.cells[0].leakage[1].power = 0;
    std::string text = liberty_text(library);
    // (7.9 + 0) / 2
    EXPECT_TRUE(mentions(text, "    cell_leakage_power : 3.95;\n")) << text;
    EXPECT_TRUE(mentions(text, "      when : \"!A\";\n      value : 0;\n")) << text;

    library.cells[0].leakage[1].power = -1e-21;
    std::string message = error_of([&] { liberty_text(library); });
    EXPECT_TRUE(mentions(message, "cell fw_inv_test leakage_power when !A: the value -1e-21 W is negative")) << message;

    for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        library.cells[0].leakage[0].power = bad;
        message = error_of([&] { liberty_text(library); });
        EXPECT_TRUE(mentions(message, "leakage_power when A: the value is not finite")) << message;
    }
}

TEST(LibertyWriter, FailedWriteLeavesOldFile) {
    const fs::path file = scratch("failed-write") / "farwire_test.lib";
    Library library = test_library(pf_header());
    write_library(file, library);
    const std::string before = read_text(file);
    EXPECT_EQ(before, liberty_text(library));

    library.cells[0].pins[1].timings[0].cell_rise.values[0].pop_back();
    EXPECT_THROW(write_library(file, library), Error);
    EXPECT_EQ(read_text(file), before);

    // Directory in the file's place
    const fs::path blocked = file.parent_path() / "blocked.lib";
    fs::create_directories(blocked);
    fs::create_directories(fs::path(blocked) += ".partial");
    std::string message = error_of([&] { write_library(blocked, test_library(pf_header())); });
    EXPECT_TRUE(mentions(message, "blocked.lib")) << message;
    EXPECT_TRUE(fs::is_directory(blocked));
    EXPECT_EQ(read_text(file), before);
}

// A missing sta fails this test rather than passing it
TEST(LibertyWriter, StaReadsWrittenLibraryWithoutWarnings) {
    expect_sta_reads(test_library(pf_header()), "pf");
    expect_sta_reads(test_library(ff_header()), "ff");
    expect_sta_reads(test_library(read_header(sky130_lib)), "sky130");
    Library ihp = test_library(read_header(ihp_lib));
    expect_sta_reads(ihp, "ihp");
}

// At 100 ps and 50 fF the arc from A is bilinear with t = 90/190 and u = 30/130: rise 18.62308
// and 20.24231 fJ at the two transitions, 19.39008 fJ between; fall 5.91538, 7.21154 and
// 6.52935 fJ. Y switches 1e7 times a second (activity 0.1 per 10 ns), half each way:
// 5e6 x 25.91943 fJ = 129.5972 nW.
// S's hidden energy at 100 ps (t = 40/140) is 1.13429 fJ rising and 0.96714 fJ falling, paid
// only while A is high, half the time: 2.5e6 x 2.10143 fJ = 5.2536 nW. Internal 134.8507 nW;
// leakage (7.9 + 0.55) / 2 = 4.225 nW. The same in a fF, ps, mV and pW library.
TEST(LibertyWriter, StaReportsPowerOfWrittenTablesInWatts) {
    for (const auto& [header, name] : {std::pair{pf_header(), "pf"}, {ff_header(), "ff"}}) {
        SCOPED_TRACE(name);
        const auto [internal, leakage] = sta_power(test_library(header), name);
        EXPECT_NEAR(internal, 134.8507e-9, 1e-5 * 134.8507e-9);
        EXPECT_NEAR(leakage, 4.225e-9, 1e-5 * 4.225e-9);
    }
}

// Three-state outputs

TEST(LibertyWriter, WritesThreeStateGoldenText) {
    const std::string text = liberty_text(farwire::test::three_state_library(pf_header()));
    const std::string golden = read_text(liberty_cases / "three_state_pf.lib");
    EXPECT_EQ(text, golden);
    if (text != golden) write_text(scratch("golden") / "three_state_pf.lib", text);
}

// Z's 247 fF with the driver off is 0.247 in a pF library and 247 in a fF one
TEST(LibertyWriter, ThreeStateOutputCapacitanceInHeaderUnits) {
    const std::string in_pf = liberty_text(farwire::test::three_state_library(pf_header()));
    const std::string pin_z = in_pf.substr(in_pf.find("    pin (Z) {\n"));
    EXPECT_EQ(pin_z.rfind("    pin (Z) {\n"
                          "      direction : output;\n"
                          "      capacitance : 0.247;\n"
                          "      rise_capacitance : 0.247;\n"
                          "      fall_capacitance : 0.2415;\n"
                          "      function : \"A\";\n"
                          "      three_state : \"TE_B\";\n",
                          0),
              0u)
        << pin_z;

    const std::string in_ff = liberty_text(farwire::test::three_state_library(ff_header()));
    EXPECT_TRUE(mentions(in_ff, "      capacitance : 247;\n      rise_capacitance : 247;\n      fall_capacitance : 241.5;\n"))
        << in_ff;

    // The larger of the two goes into capacitance
    Library falling_larger = farwire::test::three_state_library(pf_header());
    falling_larger.cells[0].pins[2].fall_capacitance = 251e-15;
    EXPECT_TRUE(mentions(liberty_text(falling_larger), "      capacitance : 0.251;\n      rise_capacitance : 0.247;\n"));
}

// Each group keeps its type and sense, and the disable group has scalar zeros for transitions
TEST(LibertyWriter, ThreeStateGroupsAsWritten) {
    const std::string text = liberty_text(farwire::test::three_state_library(pf_header()));
    const auto enable = text.find("        timing_type : three_state_enable;\n");
    const auto disable = text.find("        timing_type : three_state_disable;\n");
    ASSERT_NE(enable, std::string::npos) << text;
    ASSERT_NE(disable, std::string::npos) << text;
    EXPECT_TRUE(mentions(text, "        related_pin : \"TE_B\";\n        timing_sense : negative_unate;\n"
                               "        timing_type : three_state_enable;\n"));
    EXPECT_TRUE(mentions(text, "        related_pin : \"TE_B\";\n        timing_sense : positive_unate;\n"
                               "        timing_type : three_state_disable;\n"));
    const std::string enable_group = text.substr(enable, disable - enable);
    const std::string disable_group = text.substr(disable, text.find("\n      }\n", disable) + 1 - disable);
    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
        EXPECT_TRUE(mentions(enable_group, std::string("        ") + table + " (farwire_2x2)")) << table;
    EXPECT_TRUE(mentions(disable_group, "        cell_rise (farwire_2x2)")) << disable_group;
    EXPECT_TRUE(mentions(disable_group, "        cell_fall (farwire_2x2)")) << disable_group;
    // the disable group's transitions are its enable group's, never the kit's zeros
    EXPECT_FALSE(mentions(disable_group, "(scalar)")) << disable_group;
    for (const char* table : {"rise_transition", "fall_transition"}) {
        const std::string start = std::string("        ") + table + " (farwire_2x2) {\n";
        const auto in_enable = enable_group.find(start);
        const auto in_disable = disable_group.find(start);
        ASSERT_NE(in_enable, std::string::npos) << table;
        ASSERT_NE(in_disable, std::string::npos) << table;
        EXPECT_EQ(enable_group.substr(in_enable, enable_group.find("        }\n", in_enable) - in_enable),
                  disable_group.substr(in_disable, disable_group.find("        }\n", in_disable) - in_disable))
            << table;
    }
    EXPECT_FALSE(mentions(text, "template (scalar)")) << text;
}

TEST(LibertyWriter, ThreeStateRefusalsNameCellAndPin) {
    const Library good = farwire::test::three_state_library(pf_header());
    auto refused = [&](const std::function<void(Cell&)>& spoil, const std::string& pin, const std::string& why) {
        Library bad = good;
        spoil(bad.cells[0]);
        const std::string message = error_of([&] { liberty_text(bad); });
        EXPECT_TRUE(mentions(message, "cell fw_ebuf_test pin " + pin)) << message;
        EXPECT_TRUE(mentions(message, why)) << message;
    };
    auto enable_arc = [](Cell& cell) -> Timing& { return cell.pins[2].timings[1]; };
    auto disable_arc = [](Cell& cell) -> Timing& { return cell.pins[2].timings[2]; };

    // three_state on an input
    refused([](Cell& cell) { cell.pins[0].three_state = "TE_B"; }, "A", "three_state is set on a pin that is no output");

    // three_state naming a pin the cell lacks, or garbled
    auto garbled = [&](const std::string& three_state, const std::string& why) {
        refused([&](Cell& cell) { cell.pins[2].three_state = three_state; }, "Z",
                "Z: three_state \"" + three_state + "\" " + why);
    };
    garbled("OE", "names OE, which is no pin of the cell");
    garbled("!TE_B | OE", "names OE, which is no pin of the cell");
    garbled("TE_B $", "holds '$', which is no Liberty operator");
    garbled("TE_B &", "ends where an operand belongs");
    garbled("& TE_B", "has '&' where an operand belongs");
    garbled("(TE_B", "leaves a parenthesis open");
    garbled("TE_B)", "closes a parenthesis that was not opened");
    garbled("()", "has ')' where an operand belongs");

    // capacitance with the driver off: none, one edge missing, not finite
    refused([](Cell& cell) { cell.pins[2].rise_capacitance = cell.pins[2].fall_capacitance = 0; }, "Z",
            "a three-state output needs its capacitance with the driver off");
    refused([](Cell& cell) { cell.pins[2].fall_capacitance = 0; }, "Z",
            "a three-state output needs its capacitance with the driver off");
    refused([](Cell& cell) { cell.pins[2].rise_capacitance = 0; }, "Z",
            "a three-state output needs its capacitance with the driver off");
    refused([](Cell& cell) { cell.pins[2].rise_capacitance = std::nan(""); }, "Z",
            "capacitance must be finite and not negative");

    // enable or disable groups on an output with no three_state
    refused([](Cell& cell) { cell.pins[2].three_state.clear(); }, "Z timing from TE_B",
            "timing_type three_state_enable on an output with no three_state");
    refused(
        [&](Cell& cell) {
            cell.pins[2].three_state.clear();
            cell.pins[2].timings.erase(cell.pins[2].timings.begin() + 1);
        },
        "Z timing from TE_B", "timing_type three_state_disable on an output with no three_state");

    // a disable group that carries a transition table, either one
    refused([&](Cell& cell) { disable_arc(cell).rise_transition = table_in_ps(41, 52, 88, 99); }, "Z timing from TE_B",
            "a disable arc leaves the output floating and has no transition table");
    refused([&](Cell& cell) { disable_arc(cell).fall_transition = table_in_ps(41, 52, 88, 99); }, "Z timing from TE_B",
            "a disable arc leaves the output floating and has no transition table");

    // an enable group without a transition table, a disable group without a delay table
    refused([&](Cell& cell) { enable_arc(cell).fall_transition = Table{}; }, "Z timing from TE_B fall_transition",
            "an index is empty");
    refused([&](Cell& cell) { disable_arc(cell).cell_fall = Table{}; }, "Z timing from TE_B cell_fall",
            "an index is empty");

    // Just inside the limits
    for (const std::string three_state : {"(TE_B)", "!TE_B", "TE_B'", "!(TE_B & !A)", "TE_B A", "TE_B + 0"}) {
        Library fine = good;
        fine.cells[0].pins[2].three_state = three_state;
        EXPECT_EQ(error_of([&] { liberty_text(fine); }), "no error") << three_state;
    }
    Library least = good;
    least.cells[0].pins[2].rise_capacitance = least.cells[0].pins[2].fall_capacitance = 1e-18;
    EXPECT_EQ(error_of([&] { liberty_text(least); }), "no error");
}

// Only the three-state timing types need a three_state on their output
TEST(LibertyWriter, OtherTimingTypeOnPlainOutputIsWritten) {
    Library library = test_library(pf_header());
    library.cells[0].pins[1].timings[0].type = "preset";
    EXPECT_EQ(error_of([&] { liberty_text(library); }), "no error");
    EXPECT_TRUE(mentions(liberty_text(library), "        timing_type : preset;\n"));
}

// Reader

TEST(LibertyReader, RoundTripEqualsOriginal) {
    for (const Header& header : {pf_header(), ff_header(), read_header(sky130_lib), read_header(ihp_lib)}) {
        const fs::path file = scratch("round-trip") / "farwire_test.lib";
        Library original = test_library(header);
        write_library(file, original);
        Library again = read_library(file);
        SCOPED_TRACE(header.source.string());
        EXPECT_EQ(again.header.source, file);
        EXPECT_EQ(again.header.voltage_map, again.voltage_map);
        // A header that states no default_operating_conditions (header_ff.lib) gets one as its
        // last attribute.
        if (attribute(original.header, "default_operating_conditions") == "(none)")
            original.header.attributes.emplace_back("default_operating_conditions", original.header.operating_conditions);
        expect_same(again, original);
        // Rewrite gives the same text
        EXPECT_EQ(liberty_text(again), read_text(file));
    }
}

TEST(LibertyReader, SkipsWellFormedUnknownStatements) {
    const fs::path file = scratch("unknown") / "unknown.lib";
    Library original = test_library(pf_header());
    std::string text = liberty_text(original);
    text = replaced(text, "    area : 3.7536;\n",
                    "    area : 3.7536;\n    /* unknown to the reader */\n    cell_footprint : \"inv\";\n"
                    "    mode_definition (test) {\n      mode_value (on) {\n        when : \"A\";\n      }\n    }\n"
                    "    define_thing (a, b, \\\n      c);\n");
    write_text(file, text);
    expect_same(read_library(file), original);
}

TEST(LibertyReader, TruncatedFileNamesFileAndLine) {
    const fs::path folder = scratch("truncated");
    const std::string text = read_text(liberty_cases / "inverter_pf.lib");

    // Cut after the input pin, inside the cell
    const std::string cut_after = "      related_ground_pin : \"VGND\";\n    }\n";
    ASSERT_NE(text.find(cut_after), std::string::npos);
    std::string head = text.substr(0, text.find(cut_after) + cut_after.size());
    int last = static_cast<int>(std::count(head.begin(), head.end(), '\n'));
    write_text(folder / "truncated.lib", head);
    std::string message = error_of([&] { read_library(folder / "truncated.lib"); });
    EXPECT_TRUE(mentions(message, "truncated.lib:" + std::to_string(last) + ":")) << message;
    EXPECT_TRUE(mentions(message, "end of file")) << message;

    // Cut inside a values string
    std::string mid = text.substr(0, text.find("0.0482") + 3);
    int line = line_of(text, "0.0482");
    write_text(folder / "mid_string.lib", mid);
    message = error_of([&] { read_library(folder / "mid_string.lib"); });
    EXPECT_TRUE(mentions(message, "mid_string.lib:" + std::to_string(line) + ":")) << message;
}

TEST(LibertyReader, GarbledLineNamesFileAndLine) {
    const fs::path folder = scratch("garbled");
    const std::string text = read_text(liberty_cases / "inverter_pf.lib");
    auto garbled = [&](const std::string& name, const std::string& from, const std::string& to) {
        write_text(folder / name, replaced(text, from, to));
        std::string message = error_of([&] { read_library(folder / name); });
        EXPECT_TRUE(mentions(message, name + ":" + std::to_string(line_of(text, from)) + ":")) << message;
        return message;
    };
    // a number in a table
    std::string message = garbled("index.lib", "index_2 (\"0.001, 0.02, 0.15\");", "index_2 (\"0.001, 0.0x2, 0.15\");");
    EXPECT_TRUE(mentions(message, "0.0x2")) << message;
    // a simple attribute without its colon
    message = garbled("colon.lib", "      direction : input;", "      direction input;");
    EXPECT_TRUE(mentions(message, "expected ':' or '('")) << message;
    // two values where one belongs
    message = garbled("area.lib", "    area : 3.7536;", "    area : 3.7536 4;");
    EXPECT_TRUE(mentions(message, "area")) << message;
    // an unknown group that is not well formed
    message = garbled("unknown.lib", "    dont_use : true;", "    leakage_power ( { value : 1; }");
    EXPECT_TRUE(mentions(message, "'{'")) << message;
    // a row of values short of one
    message = garbled("row.lib", "\"0.0215, 0.04825, 0.190125\"", "\"0.0215, 0.04825\"");
    EXPECT_TRUE(mentions(message, "row 1 has 2 values for 3")) << message;
    // an index that falls
    message = garbled("falls.lib", "index_2 (\"0.001, 0.02, 0.15\");", "index_2 (\"0.001, 0.2, 0.15\");");
    EXPECT_TRUE(mentions(message, "does not rise")) << message;
}

TEST(LibertyReader, TimingWithoutATableFails) {
    const std::string text = read_text(liberty_cases / "inverter_pf.lib");
    const auto start = text.find("        cell_rise (");
    ASSERT_NE(start, std::string::npos);
    const auto end = text.find("        }\n", start) + std::string("        }\n").size();
    const fs::path file = scratch("missing-table") / "no_rise.lib";
    write_text(file, text.substr(0, start) + text.substr(end));
    const std::string message = error_of([&] { read_library(file); });
    EXPECT_TRUE(mentions(message, "no_rise.lib:")) << message;
    EXPECT_TRUE(mentions(message, "has no cell_rise")) << message;
}

TEST(LibertyReader, GarbledPowerNamesFileAndLine) {
    const fs::path folder = scratch("garbled-power");
    const std::string text = read_text(liberty_cases / "inverter_pf.lib");
    auto garbled = [&](const std::string& name, const std::string& from, const std::string& to) {
        write_text(folder / name, replaced(text, from, to));
        std::string message = error_of([&] { read_library(folder / name); });
        EXPECT_TRUE(mentions(message, name + ":" + std::to_string(line_of(text, from)) + ":")) << message;
        return message;
    };

    // Output pin
    std::string message = garbled("energy.lib", "\"0.0123, 0.01485, 0.0312\"", "\"0.0123, 0.01y485, 0.0312\"");
    EXPECT_TRUE(mentions(message, "pin Y internal_power from A rise_power values holds '0.01y485'")) << message;
    message = garbled("energy_row.lib", "\"0.00115, 0.0036, 0.01925\"", "\"0.00115, 0.0036\"");
    EXPECT_TRUE(mentions(message, "fall_power row 2 has 2 values for 3 index_2 points")) << message;
    message = garbled("flat_template.lib", "rise_power (farwire_power_2x3)", "rise_power (farwire_power_3)");
    EXPECT_TRUE(mentions(message, "which is not indexed by variable_1 : input_transition_time and variable_2 : "
                                  "total_output_net_capacitance")) << message;
    message = garbled("timing_template.lib", "fall_power (farwire_power_2x3)", "fall_power (farwire_2x3)");
    EXPECT_TRUE(mentions(message, "fall_power names no power_lut_template 'farwire_2x3'")) << message;

    // Input pin
    message = garbled("hidden_index_2.lib", "          values (\"0.00082, 0.00104, 0.00137\");",
                      "          index_2 (\"0.001, 0.02, 0.15\");\n          values (\"0.00082, 0.00104, 0.00137\");");
    EXPECT_TRUE(mentions(message, "pin S internal_power when A rise_power has an index_2, but farwire_power_3 is "
                                  "indexed by input_transition_time alone")) << message;
    message = garbled("hidden_rows.lib", "values (\"0.00064, 0.00087, 0.00121\");",
                      "values (\"0.00064, 0.00087, 0.00121\", \"0.001, 0.002, 0.003\");");
    EXPECT_TRUE(mentions(message, "fall_power has 2 rows of values where a table of the input transition alone has one"))
        << message;
    message = garbled("hidden_short.lib", "values (\"0.00064, 0.00087, 0.00121\");", "values (\"0.00064, 0.00087\");");
    EXPECT_TRUE(mentions(message, "fall_power row 1 has 2 values for 3 index_1 points")) << message;
    message = garbled("hidden_falls.lib", "index_1 (\"0.01, 0.06, 0.2\");", "index_1 (\"0.01, 0.3, 0.2\");");
    EXPECT_TRUE(mentions(message, "rise_power has an index that does not rise")) << message;

    // A template is faulted where a table first uses it
    write_text(folder / "hidden_axis.lib",
               replaced(text, "power_lut_template (farwire_power_3) {\n    variable_1 : input_transition_time;",
                        "power_lut_template (farwire_power_3) {\n    variable_1 : input_net_transition;"));
    message = error_of([&] { read_library(folder / "hidden_axis.lib"); });
    EXPECT_TRUE(mentions(message, "hidden_axis.lib:" + std::to_string(line_of(text, "rise_power (farwire_power_3)")) +
                                      ": cell fw_inv_test pin S internal_power when A rise_power uses power_lut_template "
                                      "farwire_power_3 (line " +
                                      std::to_string(line_of(text, "power_lut_template (farwire_power_3)")) +
                                      "), which is not indexed by variable_1 : input_transition_time alone"))
        << message;

    // Leakage
    message = garbled("leakage_unit.lib", "      value : 7.9;", "      value : 7.9nW;");
    EXPECT_TRUE(mentions(message, "cell fw_inv_test leakage_power when A value '7.9nW' is not a number")) << message;
    message = garbled("negative.lib", "      value : 0.55;", "      value : -0.55;");
    EXPECT_TRUE(mentions(message, "leakage_power when !A value -0.55 is negative")) << message;
    message = garbled("mean.lib", "    cell_leakage_power : 4.225;", "    cell_leakage_power : 4.2251;");
    EXPECT_TRUE(mentions(message, "cell_leakage_power 4.2251 is not the mean of the cell's leakage_power values"))
        << message;
}

TEST(LibertyReader, PowerWithoutItsPartsFails) {
    const std::string text = read_text(liberty_cases / "inverter_pf.lib");
    const fs::path folder = scratch("power-parts");
    auto cut = [&](const std::string& name, const std::string& start, const std::string& end) {
        const auto from = text.find(start);
        EXPECT_NE(from, std::string::npos) << start;
        const auto to = text.find(end, from) + end.size();
        write_text(folder / name, text.substr(0, from) + text.substr(to));
        return error_of([&] { read_library(folder / name); });
    };

    std::string message = cut("no_fall_power.lib", "        fall_power (farwire_power_3)", "        }\n");
    EXPECT_TRUE(mentions(message, "no_fall_power.lib:" + std::to_string(line_of(text, "      internal_power () {\n        when")) +
                                  ":")) << message;
    EXPECT_TRUE(mentions(message, "pin S internal_power when A has no fall_power")) << message;

    message = cut("no_value.lib", "      value : 7.9;\n", "\n");
    EXPECT_TRUE(mentions(message, "no_value.lib:" + std::to_string(line_of(text, "    leakage_power () {")) + ":"))
        << message;
    EXPECT_TRUE(mentions(message, "leakage_power when A has no value")) << message;

    message = cut("no_states.lib", "    leakage_power () {", "      value : 0.55;\n    }\n");
    EXPECT_TRUE(mentions(message, "no_states.lib:" + std::to_string(line_of(text, "    cell_leakage_power")) + ":"))
        << message;
    EXPECT_TRUE(mentions(message, "cell_leakage_power is given without leakage_power groups")) << message;
}

TEST(LibertyReader, OneLibraryFileOfAFolderAndCellsByName) {
    const fs::path folder = scratch("library-file");
    EXPECT_TRUE(mentions(error_of([&] { library_file(folder / "absent"); }), "no such folder"));
    EXPECT_TRUE(mentions(error_of([&] { library_file(folder); }), "no Liberty file"));
    write_text(folder / "one.lib", read_text(liberty_cases / "inverter_pf.lib"));
    write_text(folder / "notes.txt", "not a library\n");
    EXPECT_EQ(library_file(folder), folder / "one.lib");
    const Library library = read_library(library_file(folder));
    EXPECT_EQ(cell_named(library, library.cells.front().name).name, library.cells.front().name);
    EXPECT_TRUE(mentions(error_of([&] { cell_named(library, "fw_absent"); }), "has no cell fw_absent"));
    write_text(folder / "two.lib", read_text(liberty_cases / "inverter_pf.lib"));
    EXPECT_TRUE(mentions(error_of([&] { library_file(folder); }), "2 Liberty files where one was expected"));
}

TEST(LibertyReader, ThreeStateRoundTrip) {
    for (const Header& header : {pf_header(), ff_header()}) {
        SCOPED_TRACE(header.source.string());
        const fs::path file = scratch("three-state-round-trip") / "farwire_three_state.lib";
        const Library original = farwire::test::three_state_library(header);
        write_library(file, original);
        const Library again = read_library(file);
        Library expected = original;
        if (attribute(expected.header, "default_operating_conditions") == "(none)")
            expected.header.attributes.emplace_back("default_operating_conditions", expected.header.operating_conditions);
        expect_same(again, expected);

        const Pin& z = again.cells.at(0).pins.at(2);
        EXPECT_EQ(z.three_state, "TE_B");
        expect_close(z.rise_capacitance, 247e-15, "Z rise_capacitance");
        expect_close(z.fall_capacitance, 241.5e-15, "Z fall_capacitance");
        ASSERT_EQ(z.timings.size(), 3u);
        EXPECT_EQ(z.timings[1].type, "three_state_enable");
        EXPECT_EQ(z.timings[1].sense, "negative_unate");
        EXPECT_EQ(z.timings[2].type, "three_state_disable");
        EXPECT_EQ(z.timings[2].sense, "positive_unate");
        EXPECT_TRUE(z.timings[2].rise_transition.index_1.empty());
        EXPECT_TRUE(z.timings[2].fall_transition.index_1.empty());
        EXPECT_EQ(liberty_text(again), read_text(file));
    }
}

TEST(LibertyReader, ReadsDisableGroupWithoutTransitionTables) {
    const fs::path file = scratch("three-state-no-transitions") / "no_transitions.lib";
    const std::string written = read_text(liberty_cases / "three_state_pf.lib");
    write_text(file, disable_transitions_as(written, ""));
    expect_same(read_library(file), farwire::test::three_state_library(pf_header()));
}

// Scalar transitions on a disable group must be zero, and only a disable group may have them.
// A full table on a disable group is read as written and refused by the writer.
TEST(LibertyReader, DisableTransitionsAreScalarZeros) {
    // the kits' form: the disable group's transitions as scalar zeros
    const std::string written = read_text(liberty_cases / "three_state_pf.lib");
    const std::string text = disable_transitions_as(written, scalar_transitions);
    const fs::path folder = scratch("three-state-scalar");
    EXPECT_TRUE(read_library((write_text(folder / "scalar.lib", text), folder / "scalar.lib"))
                    .cells.at(0).pins.at(2).timings.at(2).rise_transition.index_1.empty());
    const int scalar_line = line_of(text, "        rise_transition (scalar) {");
    ASSERT_GT(scalar_line, 0);

    write_text(folder / "nonzero.lib", replaced(text, "          values (\"0\");", "          values (\"0.01\");"));
    std::string message = error_of([&] { read_library(folder / "nonzero.lib"); });
    EXPECT_TRUE(mentions(message, "nonzero.lib:" + std::to_string(scalar_line) +
                                      ": cell fw_ebuf_test pin Z timing from TE_B rise_transition (scalar) must hold "
                                      "the one value 0"))
        << message;

    write_text(folder / "two_values.lib", replaced(text, "          values (\"0\");", "          values (\"0, 0\");"));
    message = error_of([&] { read_library(folder / "two_values.lib"); });
    EXPECT_TRUE(mentions(message, "two_values.lib:" + std::to_string(scalar_line) + ":")) << message;

    // on an enable group
    const std::string scalar_rise = "        rise_transition (scalar) {\n          values (\"0\");\n        }\n";
    const std::string closing = "        }\n";
    const auto enable_start = text.find("        rise_transition (farwire_2x2)", text.find("three_state_enable"));
    const std::string enable_table =
        text.substr(enable_start, text.find(closing, enable_start) + closing.size() - enable_start);
    write_text(folder / "enable.lib", replaced(text, enable_table, scalar_rise));
    message = error_of([&] { read_library(folder / "enable.lib"); });
    EXPECT_TRUE(mentions(message, "rise_transition names no lu_table_template 'scalar'")) << message;

    // full tables on the disable group, as farwire writes them, are read and left with the
    // enable group, and the model writes the same text again
    const Library full = read_library(liberty_cases / "three_state_pf.lib");
    EXPECT_TRUE(full.cells.at(0).pins.at(2).timings.at(2).rise_transition.index_1.empty());
    EXPECT_EQ(liberty_text(full), written);
    Library with_table = full;
    with_table.cells.at(0).pins.at(2).timings.at(2).rise_transition = full.cells.at(0).pins.at(2).timings.at(1).rise_transition;
    message = error_of([&] { liberty_text(with_table); });
    EXPECT_TRUE(mentions(message, "cell fw_ebuf_test pin Z timing from TE_B: a disable arc leaves the output floating"))
        << message;
}

TEST(LibertyReader, ThreeStateGroupsWithoutTheirTablesFail) {
    const std::string text = read_text(liberty_cases / "three_state_pf.lib");
    const fs::path folder = scratch("three-state-tables");
    const auto enable = text.find("timing_type : three_state_enable;");
    const auto disable = text.find("timing_type : three_state_disable;");
    ASSERT_NE(enable, std::string::npos);
    ASSERT_NE(disable, std::string::npos);
    const int enable_line = line_of(text, "        related_pin : \"TE_B\";\n        timing_sense : negative_unate;") - 1;
    const int disable_line = line_of(text, "        related_pin : \"TE_B\";\n        timing_sense : positive_unate;") - 1;

    // Cuts the first table of that name after `after`
    auto cut = [&](const std::string& name, std::size_t after, const std::string& table) {
        const auto from = text.find("        " + table + " (", after);
        EXPECT_NE(from, std::string::npos) << table;
        const auto to = text.find("        }\n", from) + std::string("        }\n").size();
        write_text(folder / name, text.substr(0, from) + text.substr(to));
        return error_of([&] { read_library(folder / name); });
    };

    std::string message = cut("enable_no_rise_transition.lib", enable, "rise_transition");
    EXPECT_TRUE(mentions(message, "enable_no_rise_transition.lib:" + std::to_string(enable_line) +
                                      ": cell fw_ebuf_test pin Z timing from TE_B has no rise_transition"))
        << message;
    message = cut("enable_no_fall_transition.lib", enable, "fall_transition");
    EXPECT_TRUE(mentions(message, "enable_no_fall_transition.lib:" + std::to_string(enable_line) +
                                      ": cell fw_ebuf_test pin Z timing from TE_B has no fall_transition"))
        << message;
    message = cut("disable_no_cell_fall.lib", disable, "cell_fall");
    EXPECT_TRUE(mentions(message, "disable_no_cell_fall.lib:" + std::to_string(disable_line) +
                                      ": cell fw_ebuf_test pin Z timing from TE_B has no cell_fall"))
        << message;
}

// The reader takes three_state as written; the writer is where it is checked
TEST(LibertyReader, GarbledThreeStateIsReadAsWritten) {
    const std::string text = read_text(liberty_cases / "three_state_pf.lib");
    const fs::path folder = scratch("three-state-garbled");
    for (const auto& [name, from, to, read] :
         {std::tuple<std::string, std::string, std::string, std::string>{
              "quoted.lib", "three_state : \"TE_B\";", "three_state : \"TE_B &| $(\";", "TE_B &| $("},
          {"bare.lib", "three_state : \"TE_B\";", "three_state : TE_B & ;", "TE_B &"},
          {"absent.lib", "three_state : \"TE_B\";", "three_state : \"OE\";", "OE"}}) {
        SCOPED_TRACE(name);
        write_text(folder / name, replaced(text, from, to));
        const Library library = read_library(folder / name);
        EXPECT_EQ(library.cells.at(0).pins.at(2).three_state, read);
        const std::string message = error_of([&] { liberty_text(library); });
        EXPECT_TRUE(mentions(message, "cell fw_ebuf_test pin Z: three_state \"" + read + "\"")) << message;
    }
}

// Lookup

namespace {

// Transition down, load across; no two values alike and not symmetric
//            10   20   50
//     1   [   1,   3,   8 ]
//     2   [   2,   5,  11 ]
//     4   [   4,   9,  17 ]
Table three_by_three() {
    Table table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 50};
    table.values = {{1, 3, 8}, {2, 5, 11}, {4, 9, 17}};
    return table;
}

}  // namespace

TEST(LibertyLookup, ExactAtGridPoints) {
    Table table = three_by_three();
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            EXPECT_EQ(lookup(table, table.index_1[i], table.index_2[j]), table.values[i][j]) << i << " " << j;
}

TEST(LibertyLookup, OffGridInBothAxes) {
    Table table = three_by_three();
    // (1.5, 14): first intervals, t = 0.5 along index_1, u = 0.4 along index_2.
    // at 1: 1 + 0.4 (3 - 1) = 1.8; at 2: 2 + 0.4 (5 - 2) = 3.2; 1.8 + 0.5 (3.2 - 1.8) = 2.5
    EXPECT_NEAR(lookup(table, 1.5, 14), 2.5, 1e-12);
    // (3, 40): last intervals of both, t = (3 - 2) / 2 = 0.5, u = (40 - 20) / 30 = 2/3.
    // at 2: 5 + 2/3 (11 - 5) = 9; at 4: 9 + 2/3 (17 - 9) = 43/3; 9 + 0.5 (43/3 - 9) = 35/3
    EXPECT_NEAR(lookup(table, 3, 40), 35.0 / 3, 1e-12);
    // (1.25, 35): first interval of index_1 (t = 0.25), last of index_2 (u = 0.5).
    // at 1: 3 + 0.5 (8 - 3) = 5.5; at 2: 5 + 0.5 (11 - 5) = 8; 5.5 + 0.25 (8 - 5.5) = 6.125
    EXPECT_NEAR(lookup(table, 1.25, 35), 6.125, 1e-12);
    // (3.5, 12): last interval of index_1 (t = 0.75), first of index_2 (u = 0.2).
    // at 2: 2 + 0.2 (5 - 2) = 2.6; at 4: 4 + 0.2 (9 - 4) = 5; 2.6 + 0.75 (5 - 2.6) = 4.4
    EXPECT_NEAR(lookup(table, 3.5, 12), 4.4, 1e-12);
}

TEST(LibertyLookup, OnGridLines) {
    Table table = three_by_three();
    // transition 2 exactly, load 35: 5 + 0.5 (11 - 5) = 8
    EXPECT_NEAR(lookup(table, 2, 35), 8, 1e-12);
    // transition 3, load 20 exactly: 5 + 0.5 (9 - 5) = 7
    EXPECT_NEAR(lookup(table, 3, 20), 7, 1e-12);
    // the last row and column: transition 4, load 30: 9 + (1/3)(17 - 9) = 35/3
    EXPECT_NEAR(lookup(table, 4, 30), 35.0 / 3, 1e-12);
    // load 50, transition 1.5: 8 + 0.5 (11 - 8) = 9.5
    EXPECT_NEAR(lookup(table, 1.5, 50), 9.5, 1e-12);
}

TEST(LibertyLookup, OutsideEitherIndexFailsSayingWhichAndByHowMuch) {
    Table table = three_by_three();
    std::string message = error_of([&] { lookup(table, 0.9, 20); });
    EXPECT_TRUE(mentions(message, "index_1")) << message;
    EXPECT_TRUE(mentions(message, "0.1 below")) << message;
    message = error_of([&] { lookup(table, 4.5, 20); });
    EXPECT_TRUE(mentions(message, "index_1")) << message;
    EXPECT_TRUE(mentions(message, "0.5 above")) << message;
    message = error_of([&] { lookup(table, 2, 9); });
    EXPECT_TRUE(mentions(message, "index_2")) << message;
    EXPECT_TRUE(mentions(message, "1 below")) << message;
    message = error_of([&] { lookup(table, 2, 52); });
    EXPECT_TRUE(mentions(message, "index_2")) << message;
    EXPECT_TRUE(mentions(message, "2 above")) << message;

    // one step of a double past each end
    const double below = -std::numeric_limits<double>::infinity(), above = std::numeric_limits<double>::infinity();
    EXPECT_TRUE(mentions(error_of([&] { lookup(table, std::nextafter(1.0, below), 20); }), "index_1"));
    EXPECT_TRUE(mentions(error_of([&] { lookup(table, std::nextafter(4.0, above), 20); }), "index_1"));
    EXPECT_TRUE(mentions(error_of([&] { lookup(table, 2, std::nextafter(10.0, below)); }), "index_2"));
    EXPECT_TRUE(mentions(error_of([&] { lookup(table, 2, std::nextafter(50.0, above)); }), "index_2"));
}

TEST(LibertyLookup, OnePointAxisOrRaggedTableFails) {
    Table one_transition;
    one_transition.index_1 = {1};
    one_transition.index_2 = {10, 20};
    one_transition.values = {{1, 3}};
    std::string message = error_of([&] { lookup(one_transition, 1, 15); });
    EXPECT_TRUE(mentions(message, "index_1 has 1 point")) << message;

    Table one_load;
    one_load.index_1 = {1, 2};
    one_load.index_2 = {10};
    one_load.values = {{1}, {2}};
    message = error_of([&] { lookup(one_load, 1.5, 10); });
    EXPECT_TRUE(mentions(message, "index_2 has 1 point")) << message;

    Table ragged = three_by_three();
    ragged.values[1].pop_back();
    message = error_of([&] { lookup(ragged, 1.5, 15); });
    EXPECT_TRUE(mentions(message, "row 2 has 2 values for 3")) << message;

    Table short_rows = three_by_three();
    short_rows.values.pop_back();
    message = error_of([&] { lookup(short_rows, 1.5, 15); });
    EXPECT_TRUE(mentions(message, "2 rows for 3")) << message;
}

// The top of an output's load index as max_capacitance, in the header's unit
TEST(LibertyWriter, MaxCapacitanceOfAnOutput) {
    Library library = farwire::test::three_state_library(pf_header());
    library.cells[0].pins[2].max_capacitance = 397.2425e-15;
    const std::string text = liberty_text(library);
    EXPECT_TRUE(mentions(text, "      max_capacitance : 0.3972425;\n")) << text;
    const fs::path file = scratch("max-capacitance") / "max.lib";
    write_text(file, text);
    EXPECT_NEAR(read_library(file).cells.at(0).pins.at(2).max_capacitance, 397.2425e-15, 1e-21);

    Library on_input = library;
    on_input.cells[0].pins[0].max_capacitance = 1e-13;
    EXPECT_TRUE(mentions(error_of([&] { liberty_text(on_input); }), "pin A: max_capacitance is set on a pin that is no output"));
    Library negative = library;
    negative.cells[0].pins[2].max_capacitance = -1e-15;
    EXPECT_TRUE(mentions(error_of([&] { liberty_text(negative); }), "pin Z: max_capacitance must be finite and not negative"));
    Library none = library;
    none.cells[0].pins[2].max_capacitance = 0;
    EXPECT_FALSE(mentions(liberty_text(none), "max_capacitance"));
}
