#include <gtest/gtest.h>

#include <toml++/toml.hpp>

#include "char/cells.hpp"
#include "char/outputs.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "support.hpp"

using namespace farwire;
using farwire::test::error_of;
using farwire::test::mentions;

namespace {

const std::filesystem::path cases = FARWIRE_TEST_CASES;
const std::filesystem::path root = cases.parent_path().parent_path();

std::filesystem::path folder(const std::string& name) {
    return farwire::test::scratch_folder("outputs", name);
}

}  // namespace

TEST(CharOutputs, QuotedTextReadsBackAsWritten) {
    const std::string text = "a \"quoted\" C:\\path\nsecond line\twith a tab and \x01";
    const auto table = toml::parse("value = " + characterise::toml_quoted(text));
    EXPECT_EQ(table["value"].value_or(std::string()), text);
    EXPECT_EQ(characterise::toml_quoted("plain"), "\"plain\"");
}

TEST(CharOutputs, WrittenCellsOfFinishedResultsOnly) {
    const auto out = folder("written");
    write_text(out / "char_tt.toml", "status = \"finished\"\n\n[[cell]]\nname = \"held\"\nleft_out = \"\"\n\n"
                                     "[[cell]]\nname = \"dropped\"\nleft_out = \"the centre check still misses\"\n");
    write_text(out / "char_ss.toml", "status = \"failed\"\nerror = \"ngspice exit status 1\"\n");
    write_text(out / "char_ff.toml", "corner = \"ff\"\n\n[[cell]]\nname = \"older\"\nleft_out = \"\"\n");
    write_text(out / "notes.toml", "[[cell]]\nname = \"not a summary\"\nleft_out = \"\"\n");
    EXPECT_EQ(characterise::written_cells(out), (std::set<std::string>{"held", "older"}));
    EXPECT_TRUE(characterise::written_cells(out / "absent").empty());
}

TEST(CharOutputs, GarbledSummaryFails) {
    const auto out = folder("garbled");
    write_text(out / "char_tt.toml", "status = \"finished\"\n[[cell]\nname = \"held\"\n");
    const std::string message = error_of([&] { characterise::written_cells(out); });
    EXPECT_TRUE(mentions(message, "char_tt.toml:2")) << message;

    write_text(out / "char_tt.toml", "status = \"finished\"\n\n[[cell]]\nleft_out = \"\"\n");
    const std::string nameless = error_of([&] { characterise::written_cells(out); });
    EXPECT_TRUE(mentions(nameless, "char_tt.toml:3: a [[cell]] without a name")) << nameless;
}

TEST(CharOutputs, LeftOutDriverTakesItsLanes) {
    const Kit kit = load_kit("sky130A", root);
    wire::PerLength wire;
    wire.resistance_ohm_per_um = 0.9;
    wire.capacitance_fF_per_um = 0.085;
    const auto cells = characterise::library_cells(kit, wire);
    const auto picked = characterise::pick_cells(
        cells, {"sky130_fd_sc_hd__buf_16", "fw_buf_16_serp2880", "sky130_fd_sc_hd__inv_2", "fw_inv_2_comb0960"});
    EXPECT_TRUE(mentions(picked[0].left_out, "29.2% below the kit's tables")) << picked[0].left_out;
    EXPECT_TRUE(mentions(picked[1].left_out, "its driver sky130_fd_sc_hd__buf_16 is left out")) << picked[1].left_out;
    EXPECT_EQ(picked[2].left_out, "");
    EXPECT_EQ(picked[3].left_out, "");
}

TEST(CharOutputs, EmptyLeftOutReasonFails) {
    const auto out = folder("kit");
    std::string text = read_text(root / "kits" / "sky130A.toml");
    const std::string reason = text.substr(text.find("left_out = \""));
    text.replace(text.find("left_out = \""), reason.find('\n'), "left_out = \"\"");
    write_text(out / "sky130A.toml", text);
    const std::string message = error_of([&] { load_kit_file(out / "sky130A.toml"); });
    EXPECT_TRUE(mentions(message, "sky130A.toml:")) << message;
    EXPECT_TRUE(mentions(message, "empty left_out")) << message;
}
