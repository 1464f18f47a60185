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

using namespace farwire;
using namespace farwire::liberty;
namespace fs = std::filesystem;

namespace {

using farwire::test::error_of;
using farwire::test::mentions;

const fs::path cases = FARWIRE_TEST_CASES;
const fs::path liberty_cases = cases / "liberty";
const fs::path sky130_lib = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const fs::path ihp_lib = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

fs::path scratch(const std::string& name) { return farwire::test::scratch_folder("liberty", name); }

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

// Two transitions by three loads, no two values alike
Table table_of(double scale) {
    Table table;
    table.index_1 = {10 * ps, 200 * ps};
    table.index_2 = {1 * fF, 20 * fF, 150 * fF};
    table.values = {{21.5 * ps * scale, 48.25 * ps * scale, 190.125 * ps * scale},
                    {35.75 * ps * scale, 66.5 * ps * scale, 214.8765432109 * ps * scale}};
    return table;
}

// Inverter with sky130 supply pins at the header's voltage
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
    cell.pins = {a, y};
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
            if (u.direction == "input") {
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
        }
    }
}

// OpenSTA's output for read_liberty and a cell count; status 127 means no sta on PATH
std::string run_sta(const fs::path& lib, const fs::path& folder, int& status) {
    const fs::path script = folder / "read.tcl";
    const fs::path log = folder / "sta.log";
    write_text(script, "read_liberty " + lib.string() + "\nputs \"farwire: [llength [get_lib_cells */*]] cells\"\nexit\n");
    std::string command = "sta -no_splash -no_init -exit '" + script.string() + "' > '" + log.string() + "' 2>&1";
    int raw = std::system(command.c_str());
    status = raw == -1 ? -1 : WIFEXITED(raw) ? WEXITSTATUS(raw) : 128 + WTERMSIG(raw);
    return fs::exists(log) ? read_text(log) : "";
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

    std::string in_pf = liberty_text(test_library(pf));
    EXPECT_TRUE(mentions(in_pf, "      capacitance : 0.0123;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "      rise_capacitance : 0.0123;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "      fall_capacitance : 0.0118;\n")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "index_2 (\"0.001, 0.02, 0.15\");")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "0.2148765432\");")) << in_pf;
    EXPECT_TRUE(mentions(in_pf, "    voltage : 1.8;\n")) << in_pf;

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
                    "    leakage_power () {\n      value : 0.0079;\n      when : \"A\";\n    }\n"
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
