#include <filesystem>
#include <fstream>
#include <regex>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/render.hpp"
#include "support.hpp"

using farwire::Error;
using farwire::spice::render;
using farwire::spice::render_file;

namespace fs = std::filesystem;

namespace {

const fs::path cases = std::string(FARWIRE_TEST_CASES) + "/spice";

// Every error of rendering a template file, with every placeholder given
std::string file_error_of(const fs::path& path) {
    farwire::spice::Values values;
    const std::string text = farwire::read_text(path);
    const std::regex placeholder(R"(\$\{([A-Za-z0-9_.]+)\})");
    for (std::sregex_iterator at(text.begin(), text.end(), placeholder), end; at != end; ++at) {
        values[(*at)[1]] = "1";
    }
    return farwire::test::error_of([&] { render_file(path, values); });
}

std::string template_error_of(const std::string& name, const std::string& text) {
    const fs::path path = farwire::test::scratch_folder("render", name) / "deck.sp";
    std::ofstream(path, std::ios::binary) << text;
    return file_error_of(path);
}

std::string error_of(const std::string& text, const farwire::spice::Values& values) {
    try {
        render(text, values, "decks/lane.sp");
    } catch (const Error& failure) {
        return failure.what();
    }
    return "no error";
}

}  // namespace

TEST(SpiceRender, FillsEveryPlaceholder) {
    const std::string text = "* lane\nR1 a b ${r}\nC1 b 0 ${c} ${c}\n";
    EXPECT_EQ(render(text, {{"r", "1k"}, {"c", "2f"}}, "decks/lane.sp"), "* lane\nR1 a b 1k\nC1 b 0 2f 2f\n");
}

TEST(SpiceRender, ValueIsNotRescanned) {
    EXPECT_EQ(render("x ${a}\n", {{"a", "${b}"}}, "decks/lane.sp"), "x ${b}\n");
}

TEST(SpiceRender, UnusedValuesAreAllowed) {
    EXPECT_EQ(render("x ${a}\n", {{"a", "1"}, {"b", "2"}}, "decks/lane.sp"), "x 1\n");
}

TEST(SpiceRender, UnfilledPlaceholderNamesSourceAndLine) {
    const std::string message = error_of("* lane\nR1 a b ${r}\nC1 b 0 ${c}\n", {{"r", "1k"}});
    EXPECT_NE(message.find("decks/lane.sp:3"), std::string::npos) << message;
    EXPECT_NE(message.find("${c}"), std::string::npos) << message;
    EXPECT_EQ(message.find("decks/lane.sp:2"), std::string::npos) << message;
}

TEST(SpiceRender, EveryUnfilledPlaceholderIsListed) {
    const std::string message = error_of("${a}\n\n${b}\n", {});
    EXPECT_NE(message.find("decks/lane.sp:1: no value for ${a}"), std::string::npos) << message;
    EXPECT_NE(message.find("decks/lane.sp:3: no value for ${b}"), std::string::npos) << message;
}

TEST(SpiceRender, LineCountIgnoresNewlinesInValues) {
    const std::string message = error_of("${a}\n${b}\n", {{"a", "x\ny\nz"}});
    EXPECT_NE(message.find("decks/lane.sp:2"), std::string::npos) << message;
}

TEST(SpiceRender, NgspiceVariablesPassThrough) {
    const std::string text = ".control\necho \"farwire: tau = $&tau\"\nset x = $y\necho $x $ $&\n.endc\n";
    EXPECT_EQ(render(text, {}, "decks/lane.sp"), text);
}

TEST(SpiceRender, MalformedPlaceholderFails) {
    EXPECT_NE(error_of("a\nR1 a b ${r\n", {{"r", "1"}}).find("decks/lane.sp:2: malformed"), std::string::npos);
    EXPECT_NE(error_of("${}\n", {}).find("decks/lane.sp:1: malformed"), std::string::npos);
    EXPECT_NE(error_of("x ${a b}\n", {}).find("malformed"), std::string::npos);
    EXPECT_NE(error_of("x ${", {}).find("malformed"), std::string::npos);
}

TEST(SpiceRender, FileIsRenderedAndNamedInErrors) {
    const std::string path = std::string(FARWIRE_TEST_CASES) + "/spice/rc_template.sp";
    const std::string deck = render_file(path, {{"r", "1k"}, {"c", "1p"}});
    EXPECT_NE(deck.find("R1 in out 1k\nC1 out 0 1p\n"), std::string::npos);
    EXPECT_NE(deck.find("$&tau"), std::string::npos);

    try {
        render_file(path, {{"r", "1k"}});
        FAIL() << "missing value accepted";
    } catch (const Error& failure) {
        EXPECT_NE(std::string(failure.what()).find(path + ":3"), std::string::npos) << failure.what();
    }
}

TEST(SpiceRender, MissingTemplateFails) {
    EXPECT_THROW(render_file(std::string(FARWIRE_TEST_CASES) + "/spice/no_such_deck.sp", {}), Error);
}

TEST(SpiceRender, TruncatedTemplateIsNamedOnce) {
    const std::vector<std::pair<std::string, std::string>> truncated{
        {"truncated_placeholder.sp", ":6: malformed placeholder '${st'"},
        {"truncated_end.sp", ":7: deck template ends without a .end line"},
        {"truncated_control.sp", ":4: .control has no .endc"},
    };
    for (const auto& [name, expected] : truncated) {
        const fs::path path = cases / name;
        for (int point = 0; point < 2; ++point) {
            EXPECT_EQ(file_error_of(path), path.string() + expected);
        }
    }
    EXPECT_EQ(file_error_of(cases / "rc_template.sp"), "no error");
}

TEST(SpiceRender, ProjectTemplatesPassTheCheck) {
    const fs::path decks = cases.parent_path().parent_path().parent_path() / "decks";
    int count = 0;
    for (const auto& entry : fs::directory_iterator(decks)) {
        if (entry.path().extension() == ".sp") {
            EXPECT_EQ(file_error_of(entry.path()), "no error") << entry.path();
            ++count;
        }
    }
    EXPECT_GT(count, 10);
}

TEST(SpiceRender, DeckTemplateRules) {
    const std::string body = "* deck\nR1 a 0 1k\n.control\nop\n.endc\n";
    EXPECT_EQ(template_error_of("comment_after_end", body + ".end\n\n* trailing note\n"), "no error");
    EXPECT_TRUE(farwire::test::mentions(template_error_of("statement_after_end", body + ".end\nR2 a 0 1k\n"),
                                        "deck.sp:7: statement after the .end line"));
    EXPECT_TRUE(farwire::test::mentions(template_error_of("stray_endc", "* deck\nR1 a 0 1k\n.endc\n.end\n"),
                                        "deck.sp:3: .endc without .control"));
    EXPECT_TRUE(farwire::test::mentions(template_error_of("no_title", "R1 a 0 1k\n.control\nop\n.endc\n.end\n"),
                                        "deck.sp:1: deck template does not begin with a '*' title line"));
    EXPECT_TRUE(farwire::test::mentions(template_error_of("empty", ""), "deck.sp:1: template holds no statement"));

    // pieces pasted into a deck hold no .end
    EXPECT_EQ(template_error_of("subcircuit", "* load\n.subckt line a b\nr1 a b 1\n.ends line\n"), "no error");
    EXPECT_TRUE(farwire::test::mentions(template_error_of("open_subcircuit", "* load\n.subckt line a b\nr1 a b 1\n"),
                                        "deck.sp:2: .subckt has no .ends"));
    EXPECT_EQ(template_error_of("control_lines", "* point\nalter r1 = 2k\ntran 1p 1n\n"), "no error");
}

TEST(SpiceRender, ChangedTemplateIsCheckedAgain) {
    const fs::path path = farwire::test::scratch_folder("render", "changed") / "deck.sp";
    const std::string good = "* deck\nR1 a 0 ${r}\n.end\n";
    std::ofstream(path, std::ios::binary) << good;
    EXPECT_EQ(render_file(path, {{"r", "1k"}}), "* deck\nR1 a 0 1k\n.end\n");
    std::ofstream(path, std::ios::binary | std::ios::trunc) << "* deck\nR1 a 0 ${r}\n.control\n";
    EXPECT_THROW(render_file(path, {{"r", "1k"}}), Error);
    std::ofstream(path, std::ios::binary | std::ios::trunc) << good;
    EXPECT_EQ(render_file(path, {{"r", "2k"}}), "* deck\nR1 a 0 2k\n.end\n");
}
