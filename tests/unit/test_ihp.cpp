#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <fstream>
#include <functional>

#include "common/error.hpp"
#include "kit/kit.hpp"
#include "spice/cache.hpp"
#include "spice/pool.hpp"
#include "study/ring.hpp"
#include "wire/wire.hpp"
#include "support.hpp"

using namespace farwire;
namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
    return farwire::test::scratch_folder("ihp", name);
}

const fs::path cases = FARWIRE_TEST_CASES;
const fs::path root = cases.parent_path().parent_path();

void write(const fs::path& file, const std::string& text) {
    std::ofstream out(file);
    out << text;
}

wire::PerLength metal1_with(const Kit& kit, double resistance_ratio, double capacitance_ratio) {
    wire::Extraction extraction;
    extraction.length_um = 1000;
    extraction.width_um = kit.wire.width_um;
    extraction.span_um = 1000;
    extraction.resistance_ohm = wire::hand_resistance_per_um(kit.wire) * resistance_ratio * 1000;
    extraction.capacitance_fF = wire::hand_capacitance_per_um(kit.wire) * capacitance_ratio * 1000;
    return wire::per_length(extraction, kit.wire);
}

// An inverter at its switching point: enough to need the kit's OSDI models.
spice::Job inverter_job(const Kit& kit) {
    spice::Job job;
    job.name = "inverter";
    job.deck = "* ihp-sg13g2 inverter at mid-supply\n"
               ".include corner.spice\n" +
               study::inverter_subckt(kit, "driver", 2) +
               "vsupply VDD 0 {vdd}\nvin a 0 0.6\nxinv a y VDD 0 driver\n"
               ".control\nset num_threads=1\nop\nlet current = -i(vsupply)\n"
               "echo \"farwire: current = $&current\"\n.endc\n.end\n";
    job.expected = {"current"};
    job.files["corner.spice"] = kit_corner_text(kit, kit.study_corner("typ_1p20V_25C"));
    job.copies.push_back(kit.spiceinit_copy);
    job.env = kit.env;
    return job;
}

}  // namespace

TEST(IhpKit, LoadsWithSpiceinitAndPdk) {
    Kit kit = load_kit("ihp-sg13g2", root);
    EXPECT_EQ(kit.inverter.nmos, "sg13_lv_nmos");
    EXPECT_DOUBLE_EQ(kit.inverter.length_um, 0.13);
    EXPECT_EQ(fs::path(kit.spiceinit_copy).filename(), ".spiceinit");
    EXPECT_EQ(kit.env.at("PDK"), "ihp-sg13g2");
    EXPECT_EQ(kit.study_corners.size(), 3u);
    std::string inverter = study::inverter_subckt(kit, "driver", 3);
    EXPECT_NE(inverter.find("sg13_lv_nmos w=1u l=0.13u"), std::string::npos) << inverter;
    EXPECT_NE(inverter.find("sg13_lv_pmos w=2u l=0.13u"), std::string::npos) << inverter;
}

// Metal1: 0.110 ohm/sq over 0.16 um is 0.6875 ohm/um. Equation 10 with er 4.1,
// t = 0.42 um, h = 1.04 um, w = 0.16 um: 4.1 eps0 (2.80 (0.4038)^0.222 + 1.15 (0.1538))
// = 3.630e-11 F/m x 2.4664 = 0.08954 fF/um.
TEST(IhpWire, HandValues) {
    Kit kit = load_kit("ihp-sg13g2", root);
    EXPECT_NEAR(wire::hand_resistance_per_um(kit.wire), 0.6875, 1e-9);
    EXPECT_NEAR(wire::hand_capacitance_per_um(kit.wire), 0.08954, 2e-5);
}

TEST(IhpWire, GatesJustPastEachBoundOnBothSides) {
    Kit kit = load_kit("ihp-sg13g2", root);
    EXPECT_TRUE(wire::resistance_within(metal1_with(kit, 1.0199, 1)));
    EXPECT_FALSE(wire::resistance_within(metal1_with(kit, 1.0201, 1)));
    EXPECT_TRUE(wire::resistance_within(metal1_with(kit, 0.9801, 1)));
    EXPECT_FALSE(wire::resistance_within(metal1_with(kit, 0.9799, 1)));
    EXPECT_TRUE(wire::capacitance_within(metal1_with(kit, 1, 1.2999)));
    EXPECT_FALSE(wire::capacitance_within(metal1_with(kit, 1, 1.3001)));
    EXPECT_TRUE(wire::capacitance_within(metal1_with(kit, 1, 0.7001)));
    EXPECT_FALSE(wire::capacitance_within(metal1_with(kit, 1, 0.6999)));
}

TEST(IhpCache, ChangedOsdiFileMisses) {
    fs::path folder = scratch("osdi");
    fs::path small = folder / "small.osdi";
    write(small, "first");
    write(folder / ".spiceinit", "* loads one model\nosdi '$FARWIRE_OSDI_DIR/small.osdi'\n");
    std::map<std::string, std::string> env{{"FARWIRE_OSDI_DIR", folder.string()}};

    auto inputs = spice::osdi_inputs(folder / ".spiceinit", env);
    ASSERT_EQ(inputs.size(), 1u);
    EXPECT_EQ(fs::path(inputs.front()).filename(), "small.osdi");
    inputs.push_back(folder / ".spiceinit");
    std::string before = spice::cache_key("* deck\n.end\n", folder, inputs);

    // same size, new contents and a new time stamp
    write(small, "again");
    std::string after = spice::cache_key("* deck\n.end\n", folder, inputs);
    EXPECT_NE(before, after);
}

TEST(IhpCache, MissingOsdiFileNamesSpiceinitLine) {
    fs::path folder = scratch("osdi-missing");
    write(folder / ".spiceinit", "* first line\nosdi '/nonexistent/farwire.osdi'\n");
    try {
        spice::osdi_inputs(folder / ".spiceinit", {});
        FAIL() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(".spiceinit:2"), std::string::npos) << error.what();
    }
}

TEST(IhpNgspice, RunFolderHoldsSpiceinitAndRunsWithoutItFail) {
    Kit kit = load_kit("ihp-sg13g2", root);
    fs::path folder = scratch("run");
    spice::PoolOptions options;
    options.jobs = 1;
    options.run_root = folder / "runs";
    options.cache_dir = folder / "cache";
    options.progress = false;

    auto results = spice::run_jobs({inverter_job(kit)}, options);
    EXPECT_TRUE(fs::exists(options.run_root / "inverter" / ".spiceinit"));
    EXPECT_GT(results.front().values.at("current"), 0);

    // The kit's .spiceinit copied under another name, which ngspice never reads.
    fs::copy_file(kit.spiceinit_copy, folder / "spiceinit", fs::copy_options::overwrite_existing);
    spice::Job bare = inverter_job(kit);
    bare.copies = {folder / "spiceinit"};
    bare.name = "bare";
    try {
        spice::run_jobs({bare}, options);
        FAIL() << "a deck without .spiceinit ran";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("the run folder has no .spiceinit"), std::string::npos)
            << error.what();
    }
}
