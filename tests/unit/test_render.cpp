#include <algorithm>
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
    static const std::regex placeholder(R"(\$\{([A-Za-z0-9_.]+)\})");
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

bool ends_with(const std::string& text, const std::string& end) {
    return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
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
        {"truncated_title.sp", ":3: deck template ends before its first dot statement: line 2 ('R1 in out ${r}') is an "
                               "element line outside a subcircuit, which only a whole deck holds, and the deck has no "
                               ".end line"},
        {"truncated_line.sp", ":5: line 5 does not end with a newline, so the template is cut short in the middle of "
                              "it ('let tau = t_ou')"},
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

namespace {

fs::path project_decks() { return cases.parent_path().parent_path().parent_path() / "decks"; }

// A whole deck holds a .end line; the other templates of decks/ are pieces.
bool is_deck(const std::string& text) {
    return std::regex_search(text, std::regex(R"((^|\n)\.end\n)"));
}

}  // namespace

// Every whole deck of decks/ cut at the end of any line before its .end fails, and so does
// every template cut in the middle of any line, each with an error naming the file and a line.
TEST(SpiceRender, ProjectTemplatesCutShortFail) {
    int decks = 0;
    int pieces = 0;
    for (const auto& entry : fs::directory_iterator(project_decks())) {
        if (entry.path().extension() != ".sp") {
            continue;
        }
        const std::string name = entry.path().stem().string();
        const std::string text = farwire::read_text(entry.path());
        ASSERT_FALSE(text.empty()) << entry.path();
        const bool deck = is_deck(text);
        ++(deck ? decks : pieces);
        const fs::path cut = farwire::test::scratch_folder("render-cuts", name) / (name + ".sp");
        const auto error_when_cut = [&](std::size_t size) {
            std::ofstream(cut, std::ios::binary | std::ios::trunc) << text.substr(0, size);
            return file_error_of(cut);
        };
        std::size_t line_start = 0;
        for (int line = 1; line_start < text.size(); ++line) {
            const std::size_t line_end = text.find('\n', line_start);
            ASSERT_NE(line_end, std::string::npos) << entry.path() << " ends without a newline";
            SCOPED_TRACE(entry.path().filename().string() + " line " + std::to_string(line));
            // in the middle of the line, where it holds more than a newline: inside a placeholder
            // that check names it first
            if (line_end > line_start) {
                const std::string message = error_when_cut((line_start + line_end + 1) / 2);
                const std::string at = cut.string() + ":" + std::to_string(line) + ": ";
                const std::string newline = "line " + std::to_string(line) + " does not end with a newline";
                EXPECT_TRUE(message.rfind(at + newline, 0) == 0 || message.rfind(at + "malformed placeholder", 0) == 0)
                    << message;
            }
            // at its end, before the .end line of a deck
            if (deck && text.compare(line_start, line_end - line_start, ".end") != 0) {
                const std::string message = error_when_cut(line_end + 1);
                EXPECT_TRUE(farwire::test::mentions(message, cut.string() + ":")) << message;
            }
            line_start = line_end + 1;
        }
    }
    EXPECT_GT(decks, 5);
    EXPECT_GT(pieces, 5);
}

// Each whole deck of decks/ cut just before its first dot statement: either element lines remain,
// or only the title and placeholders.
TEST(SpiceRender, ProjectDecksCutBeforeTheirFirstDotStatementFail) {
    int cuts = 0;
    for (const auto& entry : fs::directory_iterator(project_decks())) {
        if (entry.path().extension() != ".sp") {
            continue;
        }
        const std::string text = farwire::read_text(entry.path());
        if (!is_deck(text)) {
            continue;
        }
        SCOPED_TRACE(entry.path().filename().string());
        std::smatch first;
        ASSERT_TRUE(std::regex_search(text, first, std::regex(R"(\n[ \t]*\.)")));
        const int line = 1 + static_cast<int>(std::count(text.begin(), first[0].first, '\n'));
        const std::string message = template_error_of("first-dot-" + entry.path().stem().string(),
                                                      text.substr(0, static_cast<std::size_t>(first.position(0)) + 1));
        const std::string at = ":" + std::to_string(line) + ": ";
        const bool element = farwire::test::mentions(message, at + "deck template ends before its first dot statement");
        const bool placeholders = farwire::test::mentions(
            message, at + "template holds no dot statement, element line, subcircuit or control command");
        EXPECT_TRUE(element || placeholders) << message;
        ++cuts;
    }
    EXPECT_GT(cuts, 5);

    // leakage.sp keeps its element line xdut, ring.sp only its title and ${corner}
    const auto cut_of = [](const std::string& name, const std::string& before) {
        const std::string text = farwire::read_text(project_decks() / name);
        return template_error_of("first-dot-" + name, text.substr(0, text.find("\n" + before) + 1));
    };
    EXPECT_TRUE(farwire::test::mentions(cut_of("leakage.sp", ".control"),
                                        "deck.sp:7: deck template ends before its first dot statement: line 6 ('xdut "
                                        "${ports} ${cell}') is an element line outside a subcircuit"))
        << cut_of("leakage.sp", ".control");
    EXPECT_TRUE(farwire::test::mentions(cut_of("ring.sp", ".option"),
                                        "deck.sp:2: template holds no dot statement, element line, subcircuit or "
                                        "control command, as a whole deck cut before its first dot statement would"))
        << cut_of("ring.sp", ".option");
}

// A piece of decks/ cut in the middle of a line that holds no placeholder: arc_point.sp in its
// "let delay" and "destroy all" lines.
TEST(SpiceRender, ProjectPieceCutInALineWithoutPlaceholderFails) {
    const std::string text = farwire::read_text(project_decks() / "arc_point.sp");
    for (const std::string& line : {std::string("let delay = t_out - t_in"), std::string("destroy all")}) {
        const std::size_t at = text.find("\n" + line + "\n");
        ASSERT_NE(at, std::string::npos) << line;
        const int number = 2 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n'));
        const std::string kept = line.substr(0, line.size() - 3);
        const std::string message = template_error_of("arc-point-cut", text.substr(0, at + 1 + kept.size()));
        EXPECT_TRUE(ends_with(message, "/arc-point-cut/deck.sp:" + std::to_string(number) + ": line " +
                                           std::to_string(number) +
                                           " does not end with a newline, so the template is cut short in the "
                                           "middle of it ('" + kept + "')"))
            << message;
    }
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
    EXPECT_EQ(template_error_of("placeholder_and_control", "${after}\nop\n${reads}\n"), "no error");
    EXPECT_EQ(template_error_of("control_loop", "* sweep\nlet k = 0\nwhile k < 3\n  op\n  let k = k + 1\nend\n"),
              "no error");

    // a deck cut before its first dot statement
    EXPECT_TRUE(farwire::test::mentions(template_error_of("elements_only", "* deck\nR1 a 0 1k\n+ m=1\nC1 a 0 1p\n"),
                                        "deck.sp:4: deck template ends before its first dot statement: line 2 "
                                        "('R1 a 0 1k') is an element line outside a subcircuit"));
    const std::string placeholders = template_error_of("title_and_placeholders", "* deck\n${corner}\n\n${netlist}\n");
    EXPECT_TRUE(farwire::test::mentions(
        placeholders, "deck.sp:4: template holds no dot statement, element line, subcircuit or control command"))
        << placeholders;
    // an element line beside control commands is a deck's
    EXPECT_TRUE(farwire::test::mentions(template_error_of("element_in_piece", "* point\nalter r1 = 2k\n  R1 a 0 1k\n"),
                                        "deck.sp:3: deck template ends before its first dot statement: line 3 "
                                        "('R1 a 0 1k')"));

    // a cut in the middle of a line; a template that ends without a newline is taken as one
    const std::string cut = template_error_of("cut_piece", "* point\nalter r1 = 2k\ntran 1p 1");
    EXPECT_TRUE(ends_with(cut, "/cut_piece/deck.sp:3: line 3 does not end with a newline, so the template is cut short "
                               "in the middle of it ('tran 1p 1')"))
        << cut;
    EXPECT_TRUE(farwire::test::mentions(template_error_of("cut_deck", body + ".end"),
                                        "deck.sp:6: line 6 does not end with a newline"));
    EXPECT_EQ(template_error_of("crlf_piece", "* point\r\nalter r1 = 2k\r\n"), "no error");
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
