#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "study/ring.hpp"
#include "support.hpp"

using namespace farwire;

namespace {

using farwire::test::error_of;

const std::filesystem::path cases = FARWIRE_TEST_CASES;
const std::filesystem::path root = cases.parent_path().parent_path();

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
