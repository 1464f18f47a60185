#include <fstream>
#include <sstream>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "spice/measure.hpp"

using farwire::Error;
using farwire::spice::format_measures;
using farwire::spice::Measures;
using farwire::spice::parse_cached;
using farwire::spice::parse_measures;

namespace {

std::string case_text(const std::string& name) {
    std::ifstream in(std::string(FARWIRE_TEST_CASES) + "/spice/" + name);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string error_of(const std::string& log, const std::vector<std::string>& expected) {
    try {
        parse_measures(log, expected, "runs/lane/deck.sp");
    } catch (const Error& failure) {
        return failure.what();
    }
    return "no error";
}

bool has(const std::string& message, const std::string& part) {
    return message.find(part) != std::string::npos;
}

}  // namespace

TEST(SpiceMeasure, RealLogIsParsed) {
    const Measures values = parse_measures(case_text("rc_good.out"), {"tau", "slow"}, "rc_good.sp");
    ASSERT_EQ(values.size(), 2u);
    EXPECT_DOUBLE_EQ(values.at("tau"), 6.93151e-10);
    EXPECT_DOUBLE_EQ(values.at("slow"), 1.3863e-09);
}

TEST(SpiceMeasure, ReturnsExactlyTheExpectedNames) {
    const std::string log = "farwire: tau = 1e-9\nfarwire: other = 5\nfarwire: junk = nan\nnoise line\n";
    const Measures values = parse_measures(log, {"tau"}, "deck.sp");
    ASSERT_EQ(values.size(), 1u);
    EXPECT_DOUBLE_EQ(values.at("tau"), 1e-9);
}

TEST(SpiceMeasure, NumberForms) {
    const std::string log =
        "farwire: a = -6.93151E-10\nfarwire: b = +2\nfarwire: c = .5\nfarwire: d = 0\r\n  farwire:e=3.  \n";
    const Measures values = parse_measures(log, {"a", "b", "c", "d", "e"}, "deck.sp");
    EXPECT_DOUBLE_EQ(values.at("a"), -6.93151e-10);
    EXPECT_DOUBLE_EQ(values.at("b"), 2.0);
    EXPECT_DOUBLE_EQ(values.at("c"), 0.5);
    EXPECT_DOUBLE_EQ(values.at("d"), 0.0);
    EXPECT_DOUBLE_EQ(values.at("e"), 3.0);
}

TEST(SpiceMeasure, MissingValueFails) {
    const std::string message = error_of("farwire: tau = 1e-9\n", {"tau", "slope"});
    EXPECT_TRUE(has(message, "runs/lane/deck.sp: no result for slope")) << message;
    EXPECT_FALSE(has(message, "for tau")) << message;
}

TEST(SpiceMeasure, NonFiniteValuesFail) {
    for (const std::string value : {"nan", "-nan", "NaN", "inf", "INF", "-inf", "infinity"}) {
        const std::string message = error_of("farwire: tau = " + value + "\n", {"tau"});
        EXPECT_TRUE(has(message, "runs/lane/deck.sp: log line 1: tau: value '" + value + "' is not finite"))
            << message;
    }
    EXPECT_TRUE(has(error_of("farwire: tau = 1e999\n", {"tau"}), "out of range"));
}

TEST(SpiceMeasure, NonNumbersFail) {
    for (const std::string value : {"abc", "1.5ns", "0x10", "1e", "--1", "1 2", "failed"}) {
        const std::string message = error_of("farwire: tau = " + value + "\n", {"tau"});
        EXPECT_TRUE(has(message, "is not a number")) << value << ": " << message;
    }
}

TEST(SpiceMeasure, EmptyAndUnexpandedValuesFail) {
    EXPECT_TRUE(has(error_of("farwire: tau = \n", {"tau"}), "tau: empty value"));
    EXPECT_TRUE(has(error_of("farwire: tau = $&tau\n", {"tau"}), "unexpanded value '$&tau'"));
}

TEST(SpiceMeasure, GarbledLineFails) {
    for (const std::string line : {"farwire: tau 1e-9", "farwire: = 1", "farwire:", "farwire: 9tau = 1"}) {
        const std::string message = error_of("farwire: tau = 1\n" + line + "\n", {"tau"});
        EXPECT_TRUE(has(message, "runs/lane/deck.sp: log line 2: garbled result line")) << line << ": " << message;
    }
}

TEST(SpiceMeasure, DuplicateResultFails) {
    EXPECT_TRUE(has(error_of("farwire: tau = 1\nfarwire: tau = 1\n", {"tau"}), "tau printed twice"));
}

TEST(SpiceMeasure, RealFailedMeasFails) {
    const std::string message = error_of(case_text("rc_failed.out"), {"tau"});
    EXPECT_TRUE(has(message, "meas never failed: Error: measure  never  trig(TRIG) : out of interval")) << message;
    EXPECT_TRUE(has(message, "meas never failed: meas tran never trig")) << message;
    EXPECT_TRUE(has(message, "no vector never: Error: &never: no such variable.")) << message;
    EXPECT_TRUE(has(message, "no vector ghost")) << message;
}

TEST(SpiceMeasure, FailureFormsFail) {
    EXPECT_TRUE(has(error_of("farwire: tau = 1\n .meas tran tau trig v(a) val=1 rise=1 failed!\n", {"tau"}),
                    "log line 2: meas tau failed"));
    EXPECT_TRUE(has(error_of("farwire: tau = 1\ntau = failed\n", {"tau"}), "meas tau failed"));
    EXPECT_TRUE(has(error_of("farwire: tau = 1\nError: tau: no such vector\n", {"tau"}), "no vector tau"));
}

// ngspice reports an alter that names no source and runs on with the old value.
TEST(SpiceMeasure, AnyNgspiceErrorLineFails) {
    const std::string log = "Error: no such device or model name vin_a9\nfarwire: tau = 1\n";
    EXPECT_TRUE(has(error_of(log, {"tau"}), "log line 1: ngspice reports Error: no such device or model name vin_a9"))
        << error_of(log, {"tau"});
    EXPECT_EQ(error_of("Errors are fine in a title\nfarwire: tau = 1\n", {"tau"}), "no error");
}

TEST(SpiceMeasure, CachedLinesRoundTrip) {
    const Measures values{{"tau", 6.931510123456789e-10}, {"slow", -1.5}, {"zero", 0.0}, {"big", 1.0e300}};
    const std::string text = format_measures(values);
    EXPECT_EQ(parse_cached(text, "cache/x"), values);
    EXPECT_EQ(text.substr(0, 13), "big = 1e+300\n");
}

TEST(SpiceMeasure, CachedLinesRejectBadInput) {
    EXPECT_THROW(parse_cached("tau 1\n", "cache/x"), Error);
    EXPECT_THROW(parse_cached("tau = nan\n", "cache/x"), Error);
    EXPECT_THROW(parse_cached("tau = 1\ntau = 2\n", "cache/x"), Error);
    try {
        parse_cached("tau = 1\n\nslow = x\n", "cache/x");
        FAIL() << "bad value accepted";
    } catch (const Error& failure) {
        EXPECT_TRUE(has(failure.what(), "cache/x:3")) << failure.what();
    }
    EXPECT_TRUE(parse_cached("", "cache/x").empty());
}
