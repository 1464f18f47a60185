#include "study/fit.hpp"

#include "common/error.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <unistd.h>

using farwire::study::Constants;
using farwire::study::Point;

namespace {

using farwire::test::error_of;

constexpr double c0 = 20e-12;
constexpr double c1 = 30e-12;       // C1'
constexpr double c2 = 400e-12;
constexpr double c3 = 3e-12;
constexpr double c4 = -1.5e-12;
constexpr double c5 = -0.2e-12;

double alpha_of(double width, double c4_s = c4, double c5_s = c5) {
    return c1 + c4_s / width + c5_s * width;
}

const std::filesystem::path cases = std::filesystem::path(FARWIRE_TEST_CASES) / "study";

std::vector<Point> comb_points(const std::vector<double>& widths, double c0_s = c0, double c2_s = c2) {
    std::vector<Point> points;
    for (double width : widths)
        for (double length : {1.0, 2.0, 3.0, 4.0})
            points.push_back({width, length, c0_s + c2_s * length / width});
    return points;
}

std::vector<Point> serpentine_points(const std::vector<double>& widths, double c3_s = c3, double c4_s = c4,
                                     double c5_s = c5) {
    std::vector<Point> points;
    for (double width : widths)
        for (double length : {1.0, 2.5, 4.0})
            points.push_back({width, length,
                              c0 + alpha_of(width, c4_s, c5_s) * length * length + c2 * length / width +
                                  c3_s * length * width});
    return points;
}

double mean_alpha(const std::vector<double>& widths) {
    double sum = 0;
    for (double width : widths) sum += alpha_of(width);
    return sum / static_cast<double>(widths.size());
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

void expect_relative(double value, double expected) {
    EXPECT_NEAR(value, expected, 1e-9 * std::fabs(expected));
}

void expect_known(const Constants& constants) {
    expect_relative(constants.c0_s, c0);
    expect_relative(constants.c1_prime_s_per_mm2, c1);
    expect_relative(constants.c2_s_um_per_mm, c2);
    expect_relative(constants.c3_s_per_mm_um, c3);
    expect_relative(constants.c4_s_um_per_mm2, c4);
    expect_relative(constants.c5_s_per_mm2_um, c5);
    expect_relative(constants.c1_s_per_mm2, mean_alpha(constants.widths_um));
    expect_relative(constants.study_wopt_um, std::sqrt(400.0 / 3.0));
}

const std::vector<double> ascending = {4, 8, 12, 16, 20};
const std::vector<double> descending = {20, 16, 12, 8, 4};

}  // namespace

// Known constants

TEST(StudyFit, RecoversKnownConstants) {
    const Constants constants = farwire::study::fit(comb_points(ascending), serpentine_points(ascending));
    expect_known(constants);

    EXPECT_EQ(constants.widths_um, ascending);
    ASSERT_EQ(constants.comb_slopes.size(), 5u);
    ASSERT_EQ(constants.alpha.size(), 5u);
    for (std::size_t i = 0; i < ascending.size(); ++i) {
        expect_relative(constants.comb_slopes[i], c2 / ascending[i]);
        expect_relative(constants.alpha[i], alpha_of(ascending[i]));
        expect_relative(constants.beta[i], c2 / ascending[i] + c3 * ascending[i]);
        expect_relative(constants.gamma[i], c0);
    }
}

TEST(StudyFit, WidthOrderGivesIdenticalConstants) {
    const Constants up = farwire::study::fit(comb_points(ascending), serpentine_points(ascending));

    std::vector<Point> comb = comb_points(descending);
    std::vector<Point> serpentine = serpentine_points(descending);
    std::reverse(serpentine.begin(), serpentine.end());
    const Constants down = farwire::study::fit(comb, serpentine);

    EXPECT_EQ(up.c0_s, down.c0_s);
    EXPECT_EQ(up.c1_s_per_mm2, down.c1_s_per_mm2);
    EXPECT_EQ(up.c2_s_um_per_mm, down.c2_s_um_per_mm);
    EXPECT_EQ(up.c3_s_per_mm_um, down.c3_s_per_mm_um);
    EXPECT_EQ(up.c1_prime_s_per_mm2, down.c1_prime_s_per_mm2);
    EXPECT_EQ(up.c4_s_um_per_mm2, down.c4_s_um_per_mm2);
    EXPECT_EQ(up.c5_s_per_mm2_um, down.c5_s_per_mm2_um);
    EXPECT_EQ(up.study_wopt_um, down.study_wopt_um);
    EXPECT_EQ(up.widths_um, down.widths_um);
    EXPECT_EQ(up.alpha, down.alpha);
    EXPECT_EQ(up.beta, down.beta);
}

TEST(StudyFit, ModelAndOptimum) {
    const Constants constants = farwire::study::fit(comb_points(ascending), serpentine_points(ascending));
    expect_relative(farwire::study::model_tau(constants, 10, 2),
                    c0 + alpha_of(10) * 4 + c2 * 2 / 10 + c3 * 2 * 10);
    expect_relative(farwire::study::study_model_tau(constants, 10, 2),
                    c0 + mean_alpha(ascending) * 4 + c2 * 2 / 10 + c3 * 2 * 10);
    expect_relative(farwire::study::optimum_width(constants, 2), std::sqrt((c2 + 2 * c4) / (c3 + 2 * c5)));
    EXPECT_DOUBLE_EQ(farwire::study::study_optimum_width(400, 3), std::sqrt(400.0 / 3.0));

    // the model's slope in WG vanishes at WG,opt(L)
    for (double length : {0.96, 1.44, 2.4, 2.88}) {
        const double optimum = farwire::study::optimum_width(constants, length);
        const double step = 1e-4 * optimum;
        const double left = farwire::study::model_tau(constants, optimum - step, length);
        const double middle = farwire::study::model_tau(constants, optimum, length);
        const double right = farwire::study::model_tau(constants, optimum + step, length);
        EXPECT_LT(middle, left) << length;
        EXPECT_LT(middle, right) << length;
    }

    EXPECT_TRUE(contains(error_of([&] { farwire::study::model_tau(constants, 0, 2); }), "width"));
    EXPECT_TRUE(contains(error_of([&] { farwire::study::model_tau(constants, 10, NAN); }), "length"));
    EXPECT_TRUE(contains(error_of([&] { farwire::study::optimum_width(constants, 0); }), "not a positive number"));
}

TEST(StudyFit, WithoutWidthTermsTheOptimumIsTheStudys) {
    const Constants constants =
        farwire::study::fit(comb_points(ascending), serpentine_points(ascending, c3, 0, 0));
    EXPECT_NEAR(constants.c4_s_um_per_mm2, 0, 1e-9 * c1);
    EXPECT_NEAR(constants.c5_s_per_mm2_um, 0, 1e-9 * c1);
    expect_relative(constants.c1_prime_s_per_mm2, c1);
    expect_relative(constants.c1_s_per_mm2, c1);
    for (double length : {0.5, 1.44, 2.4, 10.0})
        EXPECT_NEAR(farwire::study::optimum_width(constants, length), std::sqrt(400.0 / 3.0), 1e-6) << length;
}

// The sky130A constants at 1.62 V as farwire study prints them, at L = 2.40 mm:
//   C2 + C4 L = 4.16e-10 - 1.12e-12 x 2.40 = 4.16e-10 - 2.688e-12 = 4.13312e-10 s um/mm
//   C3 + C5 L = 3.03e-12 - 1.95e-13 x 2.40 = 3.03e-12 - 4.68e-13  = 2.562e-12 s/(mm um)
//   ratio 413.312 / 2.562 = 161.32 um^2, so WG,opt(2.40 mm) = 12.70 um
// against sqrt(C2/C3) = sqrt(416 / 3.03) = sqrt(137.29) = 11.72 um for the study's form.
TEST(StudyFit, OptimumAtOneLengthByHand) {
    Constants printed;
    printed.c2_s_um_per_mm = 4.16e-10;
    printed.c3_s_per_mm_um = 3.03e-12;
    printed.c4_s_um_per_mm2 = -1.12e-12;
    printed.c5_s_per_mm2_um = -1.95e-13;
    EXPECT_NEAR(farwire::study::optimum_width(printed, 2.40), 12.70, 0.001 * 12.70);
    EXPECT_NEAR(farwire::study::study_optimum_width(4.16e-10, 3.03e-12), 11.72, 0.001 * 11.72);
}

TEST(StudyFit, NoMinimumInWidthFails) {
    Constants constants;
    constants.c2_s_um_per_mm = 400e-12;
    constants.c3_s_per_mm_um = 3e-12;
    constants.c5_s_per_mm2_um = -1e-12;
    // C3 + C5 L changes sign at 3 mm
    EXPECT_GT(farwire::study::optimum_width(constants, 2.99), 0);
    EXPECT_TRUE(contains(error_of([&] { farwire::study::optimum_width(constants, 3.01); }),
                         "must both be positive for a minimum in WG"));
    constants.c5_s_per_mm2_um = 0;
    constants.c4_s_um_per_mm2 = -200e-12;
    EXPECT_GT(farwire::study::optimum_width(constants, 1.99), 0);
    EXPECT_TRUE(contains(error_of([&] { farwire::study::optimum_width(constants, 2.01); }),
                         "C2 + C4 L"));
}

// Count limits

TEST(StudyFit, ThreeWidthsFitTwoFail) {
    const Constants three = farwire::study::fit(comb_points({6, 14, 22}), serpentine_points({22, 14, 6}));
    expect_known(three);

    EXPECT_TRUE(contains(error_of([] { farwire::study::fit(comb_points({6, 14}), serpentine_points({6, 14, 22})); }),
                         "comb load: 2 width(s), the fit needs at least three"));
    EXPECT_TRUE(contains(error_of([] { farwire::study::fit(comb_points({6, 14, 22}), serpentine_points({6, 14})); }),
                         "serpentine load: 2 width(s)"));
    EXPECT_TRUE(contains(error_of([] { farwire::study::fit({}, {}); }), "0 width(s)"));
}

TEST(StudyFit, ThreeLengthsFitTwoFail) {
    std::vector<Point> comb = comb_points(ascending);
    comb.erase(std::remove_if(comb.begin(), comb.end(),
                              [](const Point& point) { return point.width_um == 8 && point.length_mm == 4; }),
               comb.end());
    expect_known(farwire::study::fit(comb, serpentine_points(ascending)));

    comb.erase(std::remove_if(comb.begin(), comb.end(),
                              [](const Point& point) { return point.width_um == 8 && point.length_mm == 3; }),
               comb.end());
    EXPECT_TRUE(contains(error_of([&] { farwire::study::fit(comb, serpentine_points(ascending)); }),
                         "comb load: WG = 8 um has 2 length(s)"));

    std::vector<Point> serpentine = serpentine_points(ascending);
    serpentine.erase(std::remove_if(serpentine.begin(), serpentine.end(),
                                    [](const Point& point) { return point.width_um == 12 && point.length_mm == 1; }),
                     serpentine.end());
    EXPECT_TRUE(contains(error_of([&] { farwire::study::fit(comb_points(ascending), serpentine); }),
                         "serpentine load: WG = 12 um has 2 length(s)"));
}

TEST(StudyFit, RepeatedLengthCountsOnce) {
    std::vector<Point> serpentine = serpentine_points(ascending);
    for (Point& point : serpentine)
        if (point.width_um == 16 && point.length_mm == 4)
            point.length_mm = 2.5;
    EXPECT_TRUE(contains(error_of([&] { farwire::study::fit(comb_points(ascending), serpentine); }),
                         "WG = 16 um has 2 length(s)"));
}

// Garbled points

TEST(StudyFit, NonFiniteTauFails) {
    for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        std::vector<Point> comb = comb_points(ascending);
        comb[5].tau_s = bad;
        EXPECT_TRUE(contains(error_of([&] { farwire::study::fit(comb, serpentine_points(ascending)); }),
                             "comb load: tauD at WG = 8 um, L = 2 mm is not a finite number"));

        std::vector<Point> serpentine = serpentine_points(ascending);
        serpentine.back().tau_s = bad;
        EXPECT_TRUE(contains(error_of([&] { farwire::study::fit(comb_points(ascending), serpentine); }),
                             "serpentine load: tauD"));
    }
}

TEST(StudyFit, BadWidthOrLengthFails) {
    std::vector<Point> comb = comb_points(ascending);
    comb[0].width_um = 0;
    EXPECT_TRUE(contains(error_of([&] { farwire::study::fit(comb, serpentine_points(ascending)); }), "width 0 um"));

    comb = comb_points(ascending);
    comb[0].length_mm = -1;
    EXPECT_TRUE(contains(error_of([&] { farwire::study::fit(comb, serpentine_points(ascending)); }), "length -1 mm"));
}

TEST(StudyFit, MismatchedWidthsFail) {
    EXPECT_TRUE(contains(error_of([] { farwire::study::fit(comb_points({4, 8, 12, 16}), serpentine_points({4, 8, 16})); }),
                         "WG = 12 um has comb points but no serpentine points"));
    EXPECT_TRUE(contains(error_of([] { farwire::study::fit(comb_points({4, 8, 16}), serpentine_points({4, 8, 12, 16})); }),
                         "WG = 12 um has serpentine points but no comb points"));
}

// WG,opt needs C2 > 0 and C3 > 0

TEST(StudyFit, C3JustPositiveFitsJustNegativeFails) {
    const Constants small = farwire::study::fit(comb_points(ascending), serpentine_points(ascending, 1e-16));
    EXPECT_NEAR(small.c3_s_per_mm_um, 1e-16, 1e-22);
    EXPECT_GT(small.study_wopt_um, 0);

    // An exact zero leaves C3 at rounding noise of either sign, so study_optimum_width covers zero.
    EXPECT_TRUE(contains(error_of([] { farwire::study::fit(comb_points(ascending), serpentine_points(ascending, -1e-16)); }),
                         "must both be positive"));
}

TEST(StudyFit, C2NotPositiveFails) {
    EXPECT_TRUE(contains(error_of([] { farwire::study::fit(comb_points(ascending, c0, -1e-12), serpentine_points(ascending)); }),
                         "must both be positive"));
}

TEST(StudyFit, OptimumWidthLimits) {
    EXPECT_GT(farwire::study::study_optimum_width(1e-300, 1), 0);
    EXPECT_GT(farwire::study::study_optimum_width(1, 1e-300), 0);
    for (auto [c2_s, c3_s] : std::vector<std::pair<double, double>>{{0, 1}, {1, 0}, {-1, 1}, {1, -1}, {NAN, 1}, {1, INFINITY}})
        EXPECT_TRUE(contains(error_of([&] { farwire::study::study_optimum_width(c2_s, c3_s); }), "must both be positive"));
}

// Point files

TEST(StudyFit, CaseFilesRecoverKnownConstants) {
    const std::vector<Point> comb = farwire::study::read_points(cases / "known_comb.csv");
    const std::vector<Point> serpentine = farwire::study::read_points(cases / "known_serpentine.csv");
    EXPECT_EQ(comb.size(), 20u);
    EXPECT_EQ(serpentine.size(), 15u);
    expect_known(farwire::study::fit(comb, serpentine));
}

TEST(StudyFit, GarbledPointFileNamesLine) {
    const std::string message = error_of([] { farwire::study::read_points(cases / "garbled.csv"); });
    EXPECT_TRUE(contains(message, "garbled.csv:4")) << message;
    EXPECT_TRUE(contains(message, "tau '3.2e-1O' is not a number")) << message;
}

TEST(StudyFit, MissingPointFileFails) {
    EXPECT_TRUE(contains(error_of([] { farwire::study::read_points(cases / "absent.csv"); }),
                         "absent.csv: cannot open point file"));
}

TEST(StudyFit, PointFileShapes) {
    const std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("farwire-fit-" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    const auto with = [&](const std::string& text) {
        const std::filesystem::path file = folder / "points.csv";
        std::ofstream(file) << text;
        return error_of([&] { farwire::study::read_points(file); });
    };

    EXPECT_TRUE(contains(with("4,1,1e-10\n"), "points.csv:1: expected the header"));
    EXPECT_TRUE(contains(with("width_um,length_mm,tau_s\n4,1\n"), "points.csv:2: expected three fields"));
    EXPECT_TRUE(contains(with("width_um,length_mm,tau_s\n4,1,1e-10,\n"), "points.csv:2: expected three fields"));
    EXPECT_TRUE(contains(with("width_um,length_mm,tau_s\n4,1,1e-10,5\n"), "points.csv:2: expected three fields"));
    EXPECT_TRUE(contains(with("width_um,length_mm,tau_s\n# none\n4,,1e-10\n"), "points.csv:3: length '' is not a number"));
    EXPECT_TRUE(contains(with("width_um,length_mm,tau_s\n4,1,nan\n"), "points.csv:2: tauD"));
    EXPECT_TRUE(contains(with("width_um,length_mm,tau_s\n"), "points.csv: no points"));
    EXPECT_TRUE(contains(with(""), "points.csv: no header line"));
    EXPECT_EQ(with("# comment\r\nwidth_um,length_mm,tau_s\r\n\r\n4,1,1e-10\r\n"), "no error");

    // Round trip keeps every bit
    const std::vector<Point> points = serpentine_points(ascending);
    farwire::study::write_points(folder / "round.csv", points);
    const std::vector<Point> back = farwire::study::read_points(folder / "round.csv");
    ASSERT_EQ(back.size(), points.size());
    for (std::size_t i = 0; i < points.size(); ++i) {
        EXPECT_EQ(back[i].width_um, points[i].width_um);
        EXPECT_EQ(back[i].length_mm, points[i].length_mm);
        EXPECT_EQ(back[i].tau_s, points[i].tau_s);
    }

    std::filesystem::remove_all(folder);
}
