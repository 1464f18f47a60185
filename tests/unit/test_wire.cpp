#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "common/error.hpp"
#include "kit/kit.hpp"
#include "wire/wire.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using farwire::Error;
using namespace farwire::wire;

namespace {

using farwire::test::error_of;
using farwire::test::mentions;

fs::path scratch(const std::string& name) {
    return farwire::test::scratch_folder("wire", name);
}

const fs::path cases = fs::path(FARWIRE_TEST_CASES) / "wire";
const fs::path script = fs::path(FARWIRE_TEST_CASES) / ".." / ".." / "magic" / "extract_line.tcl";

farwire::Wire sky130_met1() {
    farwire::Wire wire;
    wire.layer = "met1";
    wire.magic_layer = "metal1";
    wire.width_um = 0.14;
    wire.sheet_ohm = 0.124;
    wire.thickness_um = 0.36;
    wire.height_um = 1.3761;
    wire.eps_r = 3.9;
    wire.tc1 = 3.179e-3;
    wire.tc2 = 3.094e-7;
    wire.tref_c = 30;
    const char* root = std::getenv("PDK_ROOT");
    wire.magicrc = std::string(root == nullptr ? "/nonexistent" : root) + "/sky130A/libs.tech/magic/sky130A.magicrc";
    wire.magic_tech = std::string(root == nullptr ? "/nonexistent" : root) + "/sky130A/libs.tech/magic/sky130A.tech";
    return wire;
}

std::string read(const fs::path& file) {
    std::ifstream in(file);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write(const fs::path& file, const std::string& text) {
    std::ofstream out(file);
    out << text;
}

// Copy of the good Magic run with one line of one file replaced.
fs::path magic_run_with(const std::string& name, const std::string& file, const std::string& from,
                        const std::string& to) {
    const fs::path dir = scratch(name);
    for (const char* each : {"line.ext", "line.res.ext", "magic.log"}) {
        fs::copy_file(cases / each, dir / each);
    }
    std::string text = read(dir / file);
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) {
        text.replace(at, from.size(), to);
    }
    write(dir / file, text);
    return dir;
}

PerLength with_errors(double resistance_ratio, double capacitance_ratio) {
    const farwire::Wire wire = sky130_met1();
    Extraction extraction;
    extraction.length_um = 1000;
    extraction.width_um = 0.14;
    extraction.span_um = 1000;
    extraction.resistance_ohm = hand_resistance_per_um(wire) * resistance_ratio * 1000;
    extraction.capacitance_fF = hand_capacitance_per_um(wire) * capacitance_ratio * 1000;
    return per_length(extraction, wire);
}

}  // namespace

// unit change

TEST(WireUnits, AttofaradToFemtofarad) {
    EXPECT_DOUBLE_EQ(attofarad_to_femtofarad(84760.6), 84.7606);
    EXPECT_DOUBLE_EQ(attofarad_to_femtofarad(1000), 1);
    EXPECT_DOUBLE_EQ(attofarad_to_femtofarad(0), 0);
}

// hand calculation

TEST(WireHand, Sky130Met1Resistance) {
    // 0.124 ohm/sq / 0.14 um = 0.885714 ohm/um
    EXPECT_NEAR(hand_resistance_per_um(sky130_met1()), 0.885714, 1e-6);
}

TEST(WireHand, Sky130Met1Capacitance) {
    // t/h = 0.36 / 1.3761 = 0.26161, (t/h)^0.222 = 0.74253, times 2.80 = 2.07909
    // w/h = 0.14 / 1.3761 = 0.10174, times 1.15 = 0.11700
    // eps_ox = 3.9 x 8.8542e-3 fF/um = 0.034531 fF/um, times 2.19609 = 0.075834 fF/um
    EXPECT_NEAR(hand_capacitance_per_um(sky130_met1()), 0.075834, 2e-6);
}

TEST(WireHand, MissingLayerFactFails) {
    farwire::Wire wire = sky130_met1();
    wire.thickness_um = 0;
    EXPECT_TRUE(mentions(error_of([&] { hand_capacitance_per_um(wire); }), "thickness"));
    wire = sky130_met1();
    wire.sheet_ohm = 0;
    EXPECT_TRUE(mentions(error_of([&] { hand_resistance_per_um(wire); }), "sheet"));
    wire = sky130_met1();
    wire.width_um = -0.14;
    EXPECT_TRUE(mentions(error_of([&] { hand_resistance_per_um(wire); }), "width"));
}

TEST(WireHand, ResistanceAtTemperature) {
    const farwire::Wire wire = sky130_met1();
    // 100 C: dT = 70, 1 + 3.179e-3 x 70 + 3.094e-7 x 4900 = 1.22404606
    EXPECT_NEAR(resistance_at(1000, wire, 100), 1224.04606, 1e-6);
    // -40 C: dT = -70, 1 - 0.22253 + 0.00151606 = 0.77898606
    EXPECT_NEAR(resistance_at(1000, wire, -40), 778.98606, 1e-6);
    EXPECT_DOUBLE_EQ(resistance_at(1000, wire, 30), 1000);
}

// gates

TEST(WireGate, WithinIsInclusiveAndSymmetric) {
    EXPECT_TRUE(within(1.99, 2));
    EXPECT_TRUE(within(-1.99, 2));
    EXPECT_TRUE(within(2, 2));
    EXPECT_FALSE(within(2.01, 2));
    EXPECT_FALSE(within(-2.01, 2));
    EXPECT_FALSE(within(std::nan(""), 2));
    EXPECT_FALSE(within(INFINITY, 2));
}

TEST(WireGate, ResistanceJustPastTwoPercent) {
    EXPECT_FALSE(resistance_within(with_errors(1.0201, 1)));
    EXPECT_TRUE(resistance_within(with_errors(1.0199, 1)));
    EXPECT_TRUE(resistance_within(with_errors(0.9801, 1)));
    EXPECT_FALSE(resistance_within(with_errors(0.9799, 1)));
    EXPECT_NEAR(with_errors(1.0201, 1).resistance_error_pct, 2.01, 1e-9);
    EXPECT_NEAR(with_errors(0.9799, 1).resistance_error_pct, -2.01, 1e-9);
}

TEST(WireGate, CapacitanceJustPastThirtyPercent) {
    EXPECT_FALSE(capacitance_within(with_errors(1, 1.3001)));
    EXPECT_TRUE(capacitance_within(with_errors(1, 1.2999)));
    EXPECT_TRUE(capacitance_within(with_errors(1, 0.7001)));
    EXPECT_FALSE(capacitance_within(with_errors(1, 0.6999)));
}

TEST(WireGate, ResistanceAndCapacitanceGatesAreSeparate) {
    const PerLength values = with_errors(1.05, 1.05);
    EXPECT_FALSE(resistance_within(values));
    EXPECT_TRUE(capacitance_within(values));
}

TEST(WireGate, PercentErrorAgainstZeroFails) {
    EXPECT_TRUE(mentions(error_of([] { percent_error(1, 0); }), "percent error"));
    EXPECT_NEAR(percent_error(1.1, 1), 10, 1e-12);
    EXPECT_NEAR(percent_error(0.9, 1), -10, 1e-12);
}

// Magic output files

TEST(WireExt, ReadsGoodRun) {
    const Extraction extraction = read_extraction(cases, "line", cases / "magic.log");
    EXPECT_DOUBLE_EQ(extraction.length_um, 1000);
    EXPECT_DOUBLE_EQ(extraction.width_um, 0.14);
    // far rnode at 199999 of 200000 internal units
    EXPECT_DOUBLE_EQ(extraction.span_um, 999.995);
    EXPECT_DOUBLE_EQ(extraction.resistance_ohm, 892.853);
    EXPECT_DOUBLE_EQ(extraction.capacitance_fF, 84.7606);
    EXPECT_NEAR(extraction.resistance_per_um(), 0.8928575, 1e-7);
    EXPECT_NEAR(extraction.capacitance_per_um(), 0.0847606, 1e-12);
}

TEST(WireExt, GarbledNodeLineNamesFileAndLine) {
    const fs::path dir = magic_run_with("node", "line.ext", "node \"near\" 893 84760.6", "node \"near\" 893 84x760");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "line.ext:8")) << message;
}

TEST(WireExt, UnknownExtLineFails) {
    const fs::path dir = magic_run_with("unknown", "line.ext", "equiv \"near\" \"far\"", "cap \"near\" \"far\" 12");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "line.ext:9: unparsed line")) << message;
}

TEST(WireExt, GarbledResistorNamesFileAndLine) {
    const fs::path dir = magic_run_with("resist", "line.res.ext", "892.853", "892.853 ohm");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "line.res.ext:4")) << message;
}

TEST(WireExt, MissingFarNodeFails) {
    const fs::path dir = magic_run_with("far", "line.res.ext", "rnode \"far\" 0 0 199999 0 0\n", "");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "far")) << message;
}

TEST(WireExt, MissingResistorFails) {
    const fs::path dir = magic_run_with("noresist", "line.res.ext", "resist \"far\" \"near\" 892.853\n", "");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "line.res.ext: node near has no resistor")) << message;
}

TEST(WireExt, MissingFileFails) {
    const fs::path dir = magic_run_with("nofile", "magic.log", "Adding", "Adding");
    fs::remove(dir / "line.res.ext");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "line.res.ext: cannot read file")) << message;
}

TEST(WireExt, MissingLogValueFails) {
    const fs::path dir = magic_run_with("nolog", "magic.log", "farwire: drawn_width_um = 0.14\n", "");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "drawn_width_um")) << message;
}

TEST(WireExt, GarbledLogValueNamesLine) {
    const fs::path dir = magic_run_with("badlog", "magic.log", "drawn_width_um = 0.14", "drawn_width_um = 0.14um");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "magic.log:3: unparsed line")) << message;
}

TEST(WireExt, ScriptErrorInLogFails) {
    const fs::path dir = magic_run_with("scripterror", "magic.log", "Adding  near",
                                        "farwire: error = FARWIRE_LAYER is not set");
    const std::string message = error_of([&] { read_extraction(dir, "line", dir / "magic.log"); });
    EXPECT_TRUE(mentions(message, "FARWIRE_LAYER is not set")) << message;
}

// resistor network

TEST(WireNetwork, SeriesAndParallel) {
    EXPECT_DOUBLE_EQ(network_resistance({{"a", "b", 100}, {"b", "c", 300}}, "a", "c", "net"), 400);
    EXPECT_DOUBLE_EQ(network_resistance({{"a", "b", 100}, {"b", "a", 300}}, "a", "b", "net"), 75);
    EXPECT_DOUBLE_EQ(network_resistance({{"a", "b", 300}, {"b", "a", 100}}, "b", "a", "net"), 75);
}

TEST(WireNetwork, DanglingBranchAndFloatingPartAreIgnored) {
    const std::vector<Resistor> network = {{"a", "b", 100}, {"b", "c", 100}, {"b", "stub", 50}, {"x", "y", 1}};
    EXPECT_DOUBLE_EQ(network_resistance(network, "a", "c", "net"), 200);
}

TEST(WireNetwork, NoPathFails) {
    const std::string message =
        error_of([] { network_resistance({{"a", "b", 1}, {"c", "d", 1}}, "a", "d", "net"); });
    EXPECT_TRUE(mentions(message, "net: no resistive path from a to d")) << message;
}

TEST(WireNetwork, UnknownNodeOrBadValueFails) {
    EXPECT_TRUE(mentions(error_of([] { network_resistance({{"a", "b", 1}}, "a", "z", "net"); }), "node z"));
    EXPECT_TRUE(mentions(error_of([] { network_resistance({{"a", "b", 0}}, "a", "b", "net"); }), "positive"));
}

// wire file

TEST(WireFile, PathFollowsKitAndLayer) {
    EXPECT_EQ(wire_file("build", "sky130A", "met1"), fs::path("build/sky130A/wire/met1.toml"));
    EXPECT_TRUE(mentions(error_of([] { wire_file("build", "", "met1"); }), "kit"));
}

TEST(WireFile, RoundTripIsExact) {
    const PerLength values = with_errors(1.00806, 1.1182);
    const fs::path file = wire_file(scratch("roundtrip"), "sky130A", "met1");
    write_wire_file(file, values);
    const PerLength back = read_wire_file(file);
    EXPECT_EQ(back.layer, "met1");
    EXPECT_EQ(back.width_um, values.width_um);
    EXPECT_EQ(back.length_um, values.length_um);
    EXPECT_EQ(back.resistance_ohm_per_um, values.resistance_ohm_per_um);
    EXPECT_EQ(back.capacitance_fF_per_um, values.capacitance_fF_per_um);
    EXPECT_EQ(back.hand_resistance_ohm_per_um, values.hand_resistance_ohm_per_um);
    EXPECT_EQ(back.hand_capacitance_fF_per_um, values.hand_capacitance_fF_per_um);
    EXPECT_EQ(back.resistance_error_pct, values.resistance_error_pct);
    EXPECT_EQ(back.capacitance_error_pct, values.capacitance_error_pct);
}

TEST(WireFile, ReadsStoredFile) {
    const PerLength values = read_wire_file(cases / "met1.toml");
    EXPECT_DOUBLE_EQ(values.resistance_ohm_per_um, 0.8928571428571428);
    EXPECT_DOUBLE_EQ(values.capacitance_fF_per_um, 0.0847606);
}

TEST(WireFile, MissingFileFails) {
    const std::string message = error_of([] { read_wire_file(cases / "nokit.toml"); });
    EXPECT_TRUE(mentions(message, "nokit.toml: wire file not found")) << message;
}

TEST(WireFile, GarbledFileNamesLine) {
    const std::string message = error_of([] { read_wire_file(cases / "garbled.toml"); });
    EXPECT_TRUE(mentions(message, "garbled.toml:5")) << message;
}

TEST(WireFile, MissingKeyFails) {
    const fs::path file = scratch("missingkey") / "met1.toml";
    std::string text = read(cases / "met1.toml");
    text.erase(text.find("hand_capacitance_fF_per_um"), text.find("resistance_error_pct") - text.find("hand_capacitance_fF_per_um"));
    write(file, text);
    const std::string message = error_of([&] { read_wire_file(file); });
    EXPECT_TRUE(mentions(message, "no hand_capacitance_fF_per_um")) << message;
}

TEST(WireFile, TextValueNamesLine) {
    const fs::path file = scratch("textvalue") / "met1.toml";
    std::string text = read(cases / "met1.toml");
    text.replace(text.find("width_um = 0.14"), 15, "width_um = \"0.14\"");
    write(file, text);
    const std::string message = error_of([&] { read_wire_file(file); });
    EXPECT_TRUE(mentions(message, "met1.toml:2: width_um is not a number")) << message;
}

TEST(WireFile, EditedValueFails) {
    const fs::path file = scratch("edited") / "met1.toml";
    std::string text = read(cases / "met1.toml");
    text.replace(text.find("0.0847606"), 9, "0.0747606");
    write(file, text);
    const std::string message = error_of([&] { read_wire_file(file); });
    EXPECT_TRUE(mentions(message, "do not match")) << message;
}

// Magic runs (each well under a second)

TEST(WireMagic, ExtractsSky130Met1) {
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
    const farwire::Wire wire = sky130_met1();
    const Extraction extraction = extract_line(wire, scratch("met1"), 1000, script);
    const PerLength values = per_length(extraction, wire);
    std::cout << "met1: R' " << values.resistance_ohm_per_um << " ohm/um (" << values.resistance_error_pct
              << " %), C' " << values.capacitance_fF_per_um << " fF/um (" << values.capacitance_error_pct
              << " %)\n";
    EXPECT_DOUBLE_EQ(extraction.length_um, 1000);
    EXPECT_DOUBLE_EQ(extraction.width_um, 0.14);
    EXPECT_TRUE(resistance_within(values)) << values.resistance_error_pct;
    EXPECT_TRUE(capacitance_within(values)) << values.capacitance_error_pct;
}

TEST(WireMagic, UnknownLayerFails) {
    farwire::Wire wire = sky130_met1();
    wire.magic_layer = "nokit";
    const std::string message = error_of([&] { extract_line(wire, scratch("nokit"), 100, script); });
    EXPECT_TRUE(mentions(message, "line.ext")) << message;
}

TEST(WireMagic, FailedRunFails) {
    const fs::path dir = scratch("failed");
    write(dir / "exit.tcl", "exit 3\n");
    const std::string message = error_of([&] { extract_line(sky130_met1(), dir / "run", 100, dir / "exit.tcl"); });
    EXPECT_TRUE(mentions(message, "magic.log: Magic exited with 3")) << message;
}

TEST(WireMagic, MissingRcFileFails) {
    farwire::Wire wire = sky130_met1();
    wire.magicrc = "/nonexistent/nokit.magicrc";
    const std::string message = error_of([&] { extract_line(wire, scratch("norc"), 100, script); });
    EXPECT_TRUE(mentions(message, "nokit.magicrc: Magic rc file not found")) << message;
}

TEST(WireMagic, MissingMagicFails) {
    const std::string saved = std::getenv("PATH") == nullptr ? "" : std::getenv("PATH");
    ::setenv("PATH", "/nonexistent", 1);
    const std::string message = error_of([&] { extract_line(sky130_met1(), scratch("nomagic"), 100, script); });
    ::setenv("PATH", saved.c_str(), 1);
    EXPECT_TRUE(mentions(message, "magic: not found on PATH")) << message;
}
