#include "study/fit.hpp"

#include "common/error.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>

using farwire::study::Point;
using farwire::study::SweepMinimum;

namespace {

using farwire::test::error_of;

constexpr double a = 20e-12;
constexpr double b = 400e-12;
constexpr double c = 3e-12;

double curve(double width, double a_s = a, double b_s = b, double c_s = c) {
    return a_s + b_s / width + c_s * width;
}

std::vector<Point> dense_sweep(double a_s = a, double b_s = b, double c_s = c) {
    std::vector<Point> sweep;
    for (int width = 4; width <= 30; ++width)
        sweep.push_back({double(width), 2.0, curve(width, a_s, b_s, c_s)});
    return sweep;
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

void set_tau(std::vector<Point>& sweep, double width, double tau) {
    for (Point& point : sweep)
        if (point.width_um == width)
            point.tau_s = tau;
}

}  // namespace

TEST(StudySweep, RecoversKnownCurve) {
    const SweepMinimum minimum = farwire::study::sweep_minimum(dense_sweep());
    EXPECT_NEAR(minimum.a, a, 1e-9 * a);
    EXPECT_NEAR(minimum.b, b, 1e-9 * b);
    EXPECT_NEAR(minimum.c, c, 1e-9 * c);
    EXPECT_NEAR(minimum.width_um, std::sqrt(400.0 / 3.0), 1e-9);
    EXPECT_NEAR(minimum.tau_s, a + 2 * std::sqrt(b * c), 1e-9 * minimum.tau_s);
}

TEST(StudySweep, BothOrdersAgree) {
    std::vector<Point> sweep = dense_sweep();
    const SweepMinimum up = farwire::study::sweep_minimum(sweep);
    std::reverse(sweep.begin(), sweep.end());
    const SweepMinimum down = farwire::study::sweep_minimum(sweep);
    EXPECT_EQ(up.a, down.a);
    EXPECT_EQ(up.b, down.b);
    EXPECT_EQ(up.c, down.c);
    EXPECT_EQ(up.width_um, down.width_um);
    EXPECT_EQ(up.tau_s, down.tau_s);
    EXPECT_EQ(up.points, down.points);
}

// The lowest sampled delay is 89.33 ps at 12 um, so the window ends at 98.27 ps and keeps
// 7 um (98.14 ps) to 19 um (98.05 ps) while 6 um (104.7 ps) and 20 um (100 ps) fall out.
TEST(StudySweep, WindowDropsFarPoints) {
    EXPECT_EQ(farwire::study::sweep_minimum(dense_sweep()).points, 13);
}

TEST(StudySweep, WindowEdgeOnBothSides) {
    const double limit = 1.1 * curve(12);
    for (double width : {7.0, 19.0}) {
        std::vector<Point> sweep = dense_sweep();
        set_tau(sweep, width, limit * (1 - 1e-9));
        EXPECT_EQ(farwire::study::sweep_minimum(sweep).points, 13) << width;

        set_tau(sweep, width, limit * (1 + 1e-9));
        EXPECT_EQ(farwire::study::sweep_minimum(sweep).points, 12) << width;
    }
}

// Three kept widths is the least that fits
TEST(StudySweep, ThreeKeptFitTwoFail) {
    std::vector<Point> sweep;
    for (int width = 4; width <= 30; ++width)
        sweep.push_back({double(width), 1.0, 1e-9});
    for (double width : {9.0, 10.0, 11.0})
        set_tau(sweep, width, curve(width, 0, 1000e-12, 10e-12));

    const SweepMinimum three = farwire::study::sweep_minimum(sweep);
    EXPECT_EQ(three.points, 3);
    EXPECT_NEAR(three.width_um, 10, 1e-6);

    set_tau(sweep, 11.0, 1e-9);
    EXPECT_TRUE(contains(error_of([&] { farwire::study::sweep_minimum(sweep); }),
                         "2 width(s) within 10% of the lowest delay"));
}

TEST(StudySweep, RepeatedWidthCountsOnce) {
    std::vector<Point> sweep;
    for (int width = 4; width <= 30; ++width)
        sweep.push_back({double(width), 1.0, 1e-9});
    set_tau(sweep, 9.0, 200e-12);
    set_tau(sweep, 10.0, 200e-12);
    sweep.push_back({10.0, 1.0, 201e-12});
    EXPECT_TRUE(contains(error_of([&] { farwire::study::sweep_minimum(sweep); }), "2 width(s)"));
}

TEST(StudySweep, NoInteriorMinimumFails) {
    // delay falls with width over the whole window
    EXPECT_TRUE(contains(error_of([] { farwire::study::sweep_minimum(dense_sweep(100e-12, 10e-12, -0.1e-12)); }),
                         "must both be positive"));
    // delay rises with width over the whole window
    EXPECT_TRUE(contains(error_of([] { farwire::study::sweep_minimum(dense_sweep(100e-12, -10e-12, 0.1e-12)); }),
                         "must both be positive"));
}

TEST(StudySweep, BadInputsFail) {
    EXPECT_TRUE(contains(error_of([] { farwire::study::sweep_minimum({}); }), "no points"));

    std::vector<Point> sweep = dense_sweep();
    sweep[3].tau_s = NAN;
    EXPECT_TRUE(contains(error_of([&] { farwire::study::sweep_minimum(sweep); }),
                         "tauD at WG = 7 um, L = 2 mm is not a finite number"));

    sweep = dense_sweep();
    sweep[3].width_um = INFINITY;
    EXPECT_TRUE(contains(error_of([&] { farwire::study::sweep_minimum(sweep); }), "is not a positive number"));

    sweep = dense_sweep();
    sweep[5].length_mm = 3;
    EXPECT_TRUE(contains(error_of([&] { farwire::study::sweep_minimum(sweep); }), "lengths 2 mm and 3 mm"));

    sweep = dense_sweep();
    sweep[5].tau_s = -1e-12;
    EXPECT_TRUE(contains(error_of([&] { farwire::study::sweep_minimum(sweep); }), "is not positive"));
}
