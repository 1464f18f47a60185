#include <gtest/gtest.h>

#include "common/error.hpp"
#include "spice/render.hpp"

using farwire::Error;
using farwire::spice::render;
using farwire::spice::render_file;

namespace {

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
