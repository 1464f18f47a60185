#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <stdexcept>

#include "char/cells.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "study/ring.hpp"
#include "support.hpp"

using namespace farwire;

namespace {

using farwire::test::error_of;
using farwire::test::mentions;

const std::filesystem::path cases = FARWIRE_TEST_CASES;
const std::filesystem::path root = cases.parent_path().parent_path();

// Replaces the first whole line `line` after the text `anchor`
struct Edit {
    std::string anchor;
    std::string line;
    std::string replacement;
};

struct PatchedKit {
    std::filesystem::path file;
    int line = 0;  // of the first edit
};

int line_at(const std::string& text, std::size_t offset) {
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<std::ptrdiff_t>(offset), '\n'));
}

// Number of the first whole line `line` of a file
int line_of(const std::filesystem::path& file, const std::string& line) {
    const std::string text = read_text(file);
    const std::size_t at = text.find("\n" + line + "\n");
    if (at == std::string::npos) throw std::runtime_error(file.string() + " has no line '" + line + "'");
    return line_at(text, at + 1);
}

// A copy of kits/sky130A.toml with the edits made. An edit that finds no line throws, so the
// test fails rather than loading the kit as shipped.
PatchedKit patched_kit(const std::string& label, const std::vector<Edit>& edits) {
    std::string text = read_text(root / "kits" / "sky130A.toml");
    int first_line = 0;
    for (const auto& edit : edits) {
        const std::size_t anchor = text.find(edit.anchor);
        const std::size_t at = anchor == std::string::npos ? anchor : text.find("\n" + edit.line + "\n", anchor);
        if (at == std::string::npos)
            throw std::runtime_error("sky130A.toml has no line '" + edit.line + "' after " + edit.anchor);
        if (first_line == 0) first_line = line_at(text, at + 1);
        text.replace(at + 1, edit.line.size(), edit.replacement);
    }
    PatchedKit kit{farwire::test::scratch_folder("KitLimits", label) / "sky130A.toml", first_line};
    write_text(kit.file, text);
    return kit;
}

// The error must name the line of the first edit, or the line `reported` where that is given.
void expect_refused(const std::string& label, const std::vector<Edit>& edits, const std::string& key,
                    const std::string& words, const std::string& reported = "") {
    SCOPED_TRACE(label);
    const PatchedKit kit = patched_kit(label, edits);
    const int line = reported.empty() ? kit.line : line_of(kit.file, reported);
    const std::string message = error_of([&] { load_kit_file(kit.file); });
    EXPECT_TRUE(mentions(message, at_line(kit.file.string(), line) + ": ")) << message;
    EXPECT_TRUE(mentions(message, "'" + key + "'")) << message;
    EXPECT_TRUE(mentions(message, words)) << message;
}

void expect_loads(const std::string& label, const std::vector<Edit>& edits) {
    SCOPED_TRACE(label);
    const PatchedKit kit = patched_kit(label, edits);
    EXPECT_EQ(error_of([&] { load_kit_file(kit.file); }), "no error");
}

// A value of one key just past its limit and one just inside it
struct Limit {
    std::string anchor;
    std::string line;
    std::string key;
    std::string outside;
    std::string inside;
    std::string words;
};

void expect_limit(const Limit& limit) {
    expect_refused(limit.key + "-outside", {{limit.anchor, limit.line, limit.key + " = " + limit.outside}}, limit.key,
                   limit.words);
    expect_loads(limit.key + "-inside", {{limit.anchor, limit.line, limit.key + " = " + limit.inside}});
}

}  // namespace

TEST(Kit, LoadsSky130A) {
    Kit kit = load_kit("sky130A", root);
    EXPECT_EQ(kit.name, "sky130A");
    EXPECT_EQ(kit.inverter.nmos, "sky130_fd_pr__nfet_01v8");
    EXPECT_DOUBLE_EQ(kit.wire.width_um, 0.14);
    ASSERT_EQ(kit.study_corners.size(), 3u);
    EXPECT_DOUBLE_EQ(kit.study_corner("tt_025C_1v62").vdd, 1.62);
    EXPECT_EQ(kit.study.sweep_widths_um.size(), 27u);
    EXPECT_DOUBLE_EQ(kit.study.sweep_widths_um.front(), 4);
    EXPECT_DOUBLE_EQ(kit.study.sweep_widths_um.back(), 30);
    EXPECT_NE(kit.models("tt").back().find("/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"),
              std::string::npos);
}

TEST(Kit, SweepOnlyAtHeldOutLengths) {
    Kit kit = load_kit("sky130A", root);
    EXPECT_EQ(kit.study.sweep_lengths_mm, (std::vector<double>{1.44, 2.40}));

    std::string message = error_of([] { load_kit_file(cases / "kit" / "sweep_at_fit_length.toml"); });
    EXPECT_NE(message.find("sweep_at_fit_length.toml:48"), std::string::npos) << message;
    EXPECT_NE(message.find("sweep length 2.88 mm is not a held-out length"), std::string::npos) << message;
}

TEST(Kit, UnknownKitNameFails) {
    std::string message = error_of([] { load_kit("nokit", root); });
    EXPECT_NE(message.find("unknown kit 'nokit'"), std::string::npos) << message;
    EXPECT_NE(message.find("sky130A"), std::string::npos) << message;
}

TEST(Kit, UnknownCornerFails) {
    Kit kit = load_kit("sky130A", root);
    std::string message = error_of([&] { kit.study_corner("tt_025C_9v99"); });
    EXPECT_NE(message.find("tt_025C_9v99"), std::string::npos) << message;
}

TEST(Kit, GarbledFileNamesFileAndLine) {
    std::string message = error_of([] { load_kit_file(cases / "kit" / "garbled.toml"); });
    EXPECT_NE(message.find("garbled.toml:4"), std::string::npos) << message;
}

TEST(Kit, MissingTableNamesIt) {
    std::string message = error_of([] { load_kit_file(cases / "kit" / "missing_wire.toml"); });
    EXPECT_NE(message.find("missing_wire.toml"), std::string::npos) << message;
    EXPECT_NE(message.find("'wire'"), std::string::npos) << message;
}

TEST(Kit, UnsetEnvironmentVariableFails) {
    unsetenv("FARWIRE_SURELY_UNSET");
    EXPECT_THROW(expand_variables("$FARWIRE_SURELY_UNSET/x", "here"), Error);
    setenv("FARWIRE_TEST_ROOT", "/opt/x", 1);
    EXPECT_EQ(expand_variables("${FARWIRE_TEST_ROOT}/a $FARWIRE_TEST_ROOT/b", "here"), "/opt/x/a /opt/x/b");
}

TEST(KitLimits, LengthsAndWidthsAboveZero) {
    const std::string words = "must be greater than zero, not 0";
    for (const Limit& limit : std::vector<Limit>{
             {"[inverter]", "length_um = 0.15", "length_um", "0", "0.001", words},
             {"[inverter]", "nmos_finger_um = 1", "nmos_finger_um", "0", "0.001", words},
             {"[inverter]", "pmos_finger_um = 2", "pmos_finger_um", "0", "0.001", words},
             {"[wire]", "width_um = 0.14", "width_um", "0", "0.001", words},
             {"[wire]", "thickness_um = 0.36", "thickness_um", "0", "0.001", words},
             {"[wire]", "height_um = 1.3761", "height_um", "0", "0.001", words},
             {"[study]", "fit_lengths_mm = [0.96, 1.92, 2.88]", "fit_lengths_mm", "[0, 1.92, 2.88]",
              "[0.001, 1.92, 2.88]", words},
             {"[study]", "heldout_lengths_mm = [1.44, 2.40]", "heldout_lengths_mm", "[1.44, 2.40, 0]",
              "[1.44, 2.40, 0.001]", words},
             {"[library]", "lane_lengths_mm = [0.96, 1.92, 2.88]", "lane_lengths_mm", "[0, 1.92, 2.88]",
              "[0.001, 1.92, 2.88]", words},
             {"[library]", "own_widths_um = [2, 5, 10, 15, 30]", "own_widths_um", "[0, 5, 10, 15, 30]",
              "[1, 5, 10, 15, 30]", words},
         })
        expect_limit(limit);

    // a sweep length must also be a held-out length
    const std::string sweep = "sweep_lengths_mm = [1.44, 2.40]";
    const std::string heldout = "heldout_lengths_mm = [1.44, 2.40]";
    expect_refused("sweep-outside", {{"[study]", sweep, "sweep_lengths_mm = [1.44, 2.40, 0]"}}, "sweep_lengths_mm",
                   words);
    expect_loads("sweep-inside", {{"[study]", sweep, "sweep_lengths_mm = [1.44, 2.40, 0.001]"},
                                  {"[study]", heldout, "heldout_lengths_mm = [1.44, 2.40, 0.001]"}});
}

TEST(KitLimits, NegativeDeviceLengthFailsInTheKit) {
    const PatchedKit kit = patched_kit("negative-device", {{"[inverter]", "length_um = 0.15", "length_um = -0.15"}});
    const std::string message = error_of([&] { load_kit_file(kit.file); });
    EXPECT_EQ(message, at_line(kit.file.string(), kit.line) + ": 'length_um' must be greater than zero, not -0.15");
}

TEST(KitLimits, NegativeLaneLengthFailsInTheKit) {
    const PatchedKit kit = patched_kit("negative-lane", {{"[library]", "lane_lengths_mm = [0.96, 1.92, 2.88]",
                                                          "lane_lengths_mm = [-0.96, 1.92, 2.88]"}});
    const std::string message = error_of([&] { load_kit_file(kit.file); });
    EXPECT_EQ(message, at_line(kit.file.string(), kit.line) +
                           ": an entry of 'lane_lengths_mm' must be greater than zero, not -0.96");
    EXPECT_FALSE(mentions(message, "SPICE name")) << message;
}

// A lane is named by its length in whole micrometres, so two lane lengths that round to the same
// micrometre would name the same cells. 0.9594 and 0.9596 mm are 0.2 um apart and name lanes of
// 959 and 960 um; 0.9596 and 0.9604 mm are 0.8 um apart and both name lanes of 960 um.
TEST(KitLimits, LaneLengthsNameDifferentLanes) {
    const std::string lanes = "lane_lengths_mm = [0.96, 1.92, 2.88]";
    const auto names = [&lanes](const std::string& label, const std::string& line) {
        const Kit kit = load_kit_file(patched_kit(label, {{"[library]", lanes, line}}).file);
        std::vector<std::string> out;
        for (double length : kit.library.lane_lengths_mm)
            out.push_back(
                characterise::lane_name(kit, "sky130_fd_sc_hd__inv_2", characterise::Line::serpentine, length));
        return out;
    };
    EXPECT_EQ(names("lanes-apart", "lane_lengths_mm = [0.9594, 0.9596, 2.88]"),
              (std::vector<std::string>{"fw_inv_2_serp0959", "fw_inv_2_serp0960", "fw_inv_2_serp2880"}));
    EXPECT_EQ(names("lanes-apart-above", "lane_lengths_mm = [0.9604, 0.9606, 2.88]"),
              (std::vector<std::string>{"fw_inv_2_serp0960", "fw_inv_2_serp0961", "fw_inv_2_serp2880"}));

    // the error names the line of the second entry and both values as written
    const std::string together = "lane_lengths_mm = [\n  0.9604,\n  1.92,\n  0.9601,\n]";
    PatchedKit kit = patched_kit("lanes-together", {{"[library]", lanes, together}});
    std::string message = error_of([&] { load_kit_file(kit.file); });
    EXPECT_EQ(message, at_line(kit.file.string(), kit.line + 3) +
                           ": entries 0.9604 and 0.9601 of 'lane_lengths_mm' both round to 960 um, so the lanes of "
                           "both would be named fw_DRIVER_LOAD0960 (lane names hold the length in whole micrometres)");

    const std::string words = "of 'lane_lengths_mm' both round to 960 um";
    expect_refused("lanes-together-below", {{"[library]", lanes, "lane_lengths_mm = [0.9596, 0.9604, 2.88]"}},
                   "lane_lengths_mm", "entries 0.9596 and 0.9604 " + words);
    expect_refused("lanes-twice", {{"[library]", lanes, "lane_lengths_mm = [0.96, 1.92, 0.96]"}}, "lane_lengths_mm",
                   "entries 0.96 and 0.96 " + words);
    // every digit as written, where six significant digits would show 0.9604 twice
    expect_refused("lanes-close", {{"[library]", lanes, "lane_lengths_mm = [0.9604, 0.96040001]"}}, "lane_lengths_mm",
                   "entries 0.9604 and 0.96040001 " + words);
}

TEST(KitLimits, StudyWidthsAreWholeNumbers) {
    const std::string words = "must be a whole number of at least 1";
    for (const Limit& limit : std::vector<Limit>{
             {"[study]", "fit_widths_um = [1, 2, 5, 10, 30]", "fit_widths_um", "[0, 2, 5, 10, 30]", "[1, 2, 5, 10, 30]",
              words},
             {"[study]", "unseen_widths_um = [3, 7, 15, 20]", "unseen_widths_um", "[0, 7, 15, 20]", "[1, 7, 15, 20]",
              words},
             {"[study]", "sweep_from_um = 4", "sweep_from_um", "0", "1", words},
             {"[study]", "sweep_step_um = 1", "sweep_step_um", "0", "1", words},
         })
        expect_limit(limit);

    expect_refused("fractional-width",
                   {{"[study]", "fit_widths_um = [1, 2, 5, 10, 30]", "fit_widths_um = [1, 2.5, 5, 10, 30]"}},
                   "fit_widths_um", "must be a whole number of at least 1, not 2.5");
    expect_refused("fractional-step", {{"[study]", "sweep_step_um = 1", "sweep_step_um = 0.5"}}, "sweep_step_um",
                   "must be a whole number of at least 1, not 0.5");
}

TEST(KitLimits, OwnWidthsAreWholeFingers) {
    const std::string own = "own_widths_um = [2, 5, 10, 15, 30]";
    expect_refused("own-fraction", {{"[library]", own, "own_widths_um = [2, 5.5, 10, 15, 30]"}}, "own_widths_um",
                   "must be a whole number of 1 um fingers, not 5.5");
    expect_loads("own-half-fingers", {{"[inverter]", "nmos_finger_um = 1", "nmos_finger_um = 0.5"},
                                      {"[library]", own, "own_widths_um = [2, 5.5, 10, 15, 30]"}});
}

TEST(KitLimits, SweepHoldsThreeToAThousandWidths) {
    const std::string span = "and the sweep must hold from 3 to 1000";
    expect_refused("sweep-to-at-from", {{"[study]", "sweep_to_um = 30", "sweep_to_um = 4"}}, "sweep_to_um",
                   "must be greater than 'sweep_from_um' (4), not 4");
    expect_refused("sweep-two", {{"[study]", "sweep_to_um = 30", "sweep_to_um = 5"}}, "sweep_to_um",
                   "give 2 widths (4 to 5 um in steps of 1 um), " + span, "sweep_step_um = 1");
    expect_refused("sweep-step-two", {{"[study]", "sweep_step_um = 1", "sweep_step_um = 14"}}, "sweep_step_um",
                   "give 2 widths (4 to 30 um in steps of 14 um), " + span);
    expect_refused("sweep-long", {{"[study]", "sweep_to_um = 30", "sweep_to_um = 1004"}}, "sweep_to_um",
                   "give 1001 widths (4 to 1004 um in steps of 1 um), " + span, "sweep_step_um = 1");

    Kit kit = load_kit_file(patched_kit("sweep-three", {{"[study]", "sweep_to_um = 30", "sweep_to_um = 6"}}).file);
    EXPECT_EQ(kit.study.sweep_widths_um, (std::vector<double>{4, 5, 6}));
    kit = load_kit_file(patched_kit("sweep-step-three", {{"[study]", "sweep_step_um = 1", "sweep_step_um = 13"}}).file);
    EXPECT_EQ(kit.study.sweep_widths_um, (std::vector<double>{4, 17, 30}));
    kit = load_kit_file(patched_kit("sweep-thousand", {{"[study]", "sweep_to_um = 30", "sweep_to_um = 1003"}}).file);
    EXPECT_EQ(kit.study.sweep_widths_um.size(), 1000u);
}

TEST(KitLimits, SuppliesAboveZero) {
    const std::string words = "must be greater than zero, not 0";
    expect_limit({"[[study.corner]]", "vdd = 1.80", "vdd", "0", "0.001", words});
    expect_limit({"[[library.corner]]", "vdd = 1.80", "vdd", "0", "0.001", words});
}

TEST(KitLimits, DeviceFiguresAboveZero) {
    const std::string words = "must be greater than zero, not 0";
    for (const Limit& limit : std::vector<Limit>{
             {"[wire]", "sheet_ohm = 0.124", "sheet_ohm", "0", "0.001", words},
             {"[study.estimate]", "driver_ohm_um = 9000", "driver_ohm_um", "0", "0.001", words},
             {"[study.estimate]", "gate_farad_per_um = 4e-15", "gate_farad_per_um", "0", "1e-18", words},
             {"[study.estimate]", "intrinsic_s = 30e-12", "intrinsic_s", "0", "1e-15", words},
             {"[library]", "fastest_slew_ns = 0.01", "fastest_slew_ns", "0", "0.0001", words},
             {"[[driver]]", "drive_ohm = 2600", "drive_ohm", "0", "0.001", words},
         })
        expect_limit(limit);
    expect_refused("drive-negative", {{"[[driver]]", "drive_ohm = 2600", "drive_ohm = -2600"}}, "drive_ohm",
                   "must be greater than zero, not -2600");
}

TEST(KitLimits, TemperaturesAboveAbsoluteZeroAndAtMost200C) {
    const std::string words = "must be above -273.15 C and at most 200 C";
    for (const Limit& limit : std::vector<Limit>{
             {"[wire]", "tref_c = 30", "tref_c", "-273.2", "-273.1", words + ", not -273.2"},
             {"[wire]", "tref_c = 30", "tref_c", "200.1", "200", words + ", not 200.1"},
             {"[[study.corner]]", "temp = 25", "temp", "-273.2", "-273.1", words + ", not -273.2"},
             {"[[study.corner]]", "temp = 25", "temp", "200.1", "200", words + ", not 200.1"},
             {"[[library.corner]]", "temp = 25", "temp", "-273.2", "-273.1", words + ", not -273.2"},
             {"[[library.corner]]", "temp = 25", "temp", "200.1", "200", words + ", not 200.1"},
         })
        expect_limit(limit);
}

TEST(KitLimits, PermittivityAtLeastOne) {
    expect_limit({"[wire]", "eps_r = 3.9", "eps_r", "0.99", "1", "must be at least 1, not 0.99"});
}

TEST(KitLimits, TemperatureCoefficientsFiniteAndOfEitherSign) {
    expect_limit({"[wire]", "tc1 = 3.179e-3", "tc1", "nan", "-3.179e-3", "must be finite, not nan"});
    expect_limit({"[wire]", "tc2 = 3.094e-7", "tc2", "-inf", "-3.094e-7", "must be finite, not -inf"});
    expect_refused("width-infinite", {{"[wire]", "width_um = 0.14", "width_um = inf"}}, "width_um",
                   "must be finite, not inf");
}

TEST(KitLimits, StagesOddFrom3To99) {
    expect_limit({"[study]", "stages = 5", "stages", "1", "3", "must be from 3 to 99, not 1"});
    expect_limit({"[study]", "stages = 5", "stages", "101", "99", "must be from 3 to 99, not 101"});
    expect_refused("stages-even", {{"[study]", "stages = 5", "stages = 4"}}, "stages",
                   "'stages' must be odd for the ring to oscillate, not 4");
    expect_refused("stages-float", {{"[study]", "stages = 5", "stages = 5.0"}}, "stages", "must be an integer");
}

TEST(KitLimits, GridPointsFrom2To24) {
    expect_limit({"[library]", "grid_points = 8", "grid_points", "1", "2", "must be from 2 to 24, not 1"});
    expect_limit({"[library]", "grid_points = 8", "grid_points", "25", "24", "must be from 2 to 24, not 25"});
    expect_refused("grid-float", {{"[library]", "grid_points = 8", "grid_points = 8.5"}}, "grid_points",
                   "must be an integer");
}

TEST(KitLimits, BusLanesFrom1To16) {
    expect_limit({"[library]", "bus_lanes = 2", "bus_lanes", "0", "1", "must be from 1 to 16, not 0"});
    expect_limit({"[library]", "bus_lanes = 2", "bus_lanes", "17", "16", "must be from 1 to 16, not 17"});
    expect_refused("bus-float", {{"[library]", "bus_lanes = 2", "bus_lanes = 2.0"}}, "bus_lanes", "must be an integer");
    EXPECT_EQ(load_kit("sky130A", root).library.bus_lanes, 2);
}

// A kit with a three-state driver must say how many lanes a bus net holds; one without needs nothing.
TEST(KitLimits, BusLanesNeededWithAThreeStateDriver) {
    expect_refused("bus-missing", {{"[library]", "bus_lanes = 2", ""}}, "bus_lanes",
                   "a three-state driver needs 'bus_lanes'", "[library]");
    const PatchedKit plain = patched_kit("bus-plain", {{"[library]", "bus_lanes = 2", ""},
                                                       {"name = \"sky130_fd_sc_hd__ebufn_2\"", "three_state = \"(TE_B)\"", ""}});
    EXPECT_EQ(load_kit_file(plain.file).library.bus_lanes, 0);
}

TEST(KitLimits, ListSizes) {
    for (const Limit& limit : std::vector<Limit>{
             {"[study]", "fit_widths_um = [1, 2, 5, 10, 30]", "fit_widths_um", "[1, 2]", "[1, 2, 5]",
              "must hold at least 3 values, not 2"},
             {"[study]", "fit_lengths_mm = [0.96, 1.92, 2.88]", "fit_lengths_mm", "[0.96, 1.92]", "[0.96, 1.92, 2.88]",
              "must hold at least 3 values, not 2"},
             {"[study]", "unseen_widths_um = [3, 7, 15, 20]", "unseen_widths_um", "[]", "[3]",
              "must hold at least 1 value, not 0"},
             {"[library]", "lane_lengths_mm = [0.96, 1.92, 2.88]", "lane_lengths_mm", "[]", "[0.96]",
              "must hold at least 1 value, not 0"},
             {"[library]", "own_widths_um = [2, 5, 10, 15, 30]", "own_widths_um", "[]", "[2]",
              "must hold at least 1 value, not 0"},
         })
        expect_limit(limit);
}

TEST(KitLimits, SupplyNamesHoldPowerGroundAndWells) {
    expect_limit({"[supplies]", "names = [\"VPWR\", \"VGND\", \"VPB\", \"VNB\"]", "names", "[]",
                  "[\"VPWR\", \"VGND\", \"VPB\", \"VNB\", \"VDDIO\"]", "must hold at least one net"});
    const std::string outside = "is not one of the supply names";
    expect_limit({"[supplies]", "power = \"VPWR\"", "power", "\"VDD\"", "\"VPB\"", "net VDD " + outside});
    expect_limit({"[supplies]", "ground = \"VGND\"", "ground", "\"VSS\"", "\"VNB\"", "net VSS " + outside});
    expect_refused("ground-is-power", {{"[supplies]", "ground = \"VGND\"", "ground = \"VPWR\""}}, "ground",
                   "must differ from 'power' (VPWR)");
    expect_limit({"[library]", "nwell = \"VPB\"", "nwell", "\"VNW\"", "\"VPWR\"", "net VNW " + outside});
    expect_limit({"[library]", "pwell = \"VNB\"", "pwell", "\"VPW\"", "\"VGND\"", "net VPW " + outside});
}

TEST(KitLimits, WrongTypeNamesFileLineAndKey) {
    expect_refused("vdd-text", {{"[[library.corner]]", "vdd = 1.80", "vdd = \"1.80\""}}, "vdd", "must be a number");
    expect_refused("tc1-bool", {{"[wire]", "tc1 = 3.179e-3", "tc1 = true"}}, "tc1", "must be a number");
    expect_refused("stages-text", {{"[study]", "stages = 5", "stages = \"5\""}}, "stages", "must be an integer");
    expect_refused("lane-text",
                   {{"[library]", "lane_lengths_mm = [0.96, 1.92, 2.88]", "lane_lengths_mm = [0.96, \"1.92\", 2.88]"}},
                   "lane_lengths_mm", "an entry of 'lane_lengths_mm' must be a number");
    expect_refused("widths-not-list", {{"[study]", "unseen_widths_um = [3, 7, 15, 20]", "unseen_widths_um = 3"}},
                   "unseen_widths_um", "must be a list");
}

TEST(KitLimits, MissingNumberNamesItsTable) {
    const PatchedKit kit = patched_kit("height-missing", {{"[wire]", "height_um = 1.3761", ""}});
    const std::string message = error_of([&] { load_kit_file(kit.file); });
    EXPECT_EQ(message, at_line(kit.file.string(), line_of(kit.file, "[wire]")) + ": missing key 'height_um'");
}

TEST(RingDeck, InverterIsSeparateFingersWithoutMultiplier) {
    Kit kit = load_kit("sky130A", root);
    std::string text = study::inverter_subckt(kit, "driver", 7);
    int nmos = 0, pmos = 0;
    std::size_t at = 0;
    while ((at = text.find("sky130_fd_pr__nfet_01v8 w=1 l=0.15", at)) != std::string::npos) ++nmos, ++at;
    at = 0;
    while ((at = text.find("sky130_fd_pr__pfet_01v8 w=2 l=0.15", at)) != std::string::npos) ++pmos, ++at;
    EXPECT_EQ(nmos, 7);
    EXPECT_EQ(pmos, 7);
    EXPECT_EQ(text.find(" m="), std::string::npos);
    EXPECT_THROW(study::inverter_subckt(kit, "driver", 0), Error);
}

TEST(RingDeck, TauNamesSortByLength) {
    EXPECT_EQ(study::tau_name(0.96), "tau_0960");
    EXPECT_EQ(study::tau_name(2.4), "tau_2400");
}
