#include "report/plot.hpp"
#include "report/table.hpp"

#include "common/error.hpp"
#include "support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <set>
#include <sstream>
#include <unistd.h>

using farwire::report::SupplyFit;
using farwire::study::Constants;
using farwire::study::Point;

namespace {

using farwire::test::error_of;

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

std::string read_all(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

bool is_png(const std::filesystem::path& path) {
    const std::string head = read_all(path).substr(0, 8);
    return head.size() == 8 && std::memcmp(head.data(), "\x89PNG\r\n\x1a\n", 8) == 0;
}

Constants row_constants() {
    Constants constants;
    constants.c1_s_per_mm2 = 3.6149e-11;
    constants.c2_s_um_per_mm = 4.0e-10;
    constants.c3_s_per_mm_um = 2.994e-12;
    constants.c0_s = 2.0e-11;
    constants.study_wopt_um = 11.547;
    constants.c1_prime_s_per_mm2 = 3.46e-11;
    constants.c4_s_um_per_mm2 = -1.12e-12;
    constants.c5_s_per_mm2_um = -1.95e-13;
    return constants;
}

// Fresh folder per test, removed at the end
struct Folder {
    std::filesystem::path path;
    explicit Folder(const std::string& name)
        : path(std::filesystem::temp_directory_path() / ("farwire-" + name + "-" + std::to_string(getpid()))) {
        std::filesystem::remove_all(path);
        std::filesystem::create_directories(path);
    }
    ~Folder() { std::filesystem::remove_all(path); }
};

// PATH set for one scope
struct SearchPath {
    std::string saved;
    explicit SearchPath(const std::filesystem::path& folder) : saved(std::getenv("PATH") ? std::getenv("PATH") : "") {
        setenv("PATH", folder.c_str(), 1);
    }
    ~SearchPath() { setenv("PATH", saved.c_str(), 1); }
};

void fake_gnuplot(const std::filesystem::path& folder, const std::string& body) {
    std::filesystem::create_directories(folder);
    const std::filesystem::path program = folder / "gnuplot";
    std::ofstream(program) << "#!/bin/sh\n" << body << '\n';
    std::filesystem::permissions(program, std::filesystem::perms::owner_all);
}

// Known model data at three lengths and three widths
std::vector<Point> known_points(const Constants& constants) {
    std::vector<Point> points;
    for (double width : {4.0, 12.0, 30.0})
        for (double length : {1.0, 2.5, 4.0})
            points.push_back({width, length, farwire::study::model_tau(constants, width, length)});
    return points;
}

Constants model_constants() {
    Constants constants;
    constants.c0_s = 20e-12;
    constants.c1_s_per_mm2 = 30e-12;
    constants.c2_s_um_per_mm = 400e-12;
    constants.c3_s_per_mm_um = 3e-12;
    constants.study_wopt_um = std::sqrt(400.0 / 3.0);
    constants.c1_prime_s_per_mm2 = 32e-12;
    constants.c4_s_um_per_mm2 = -1e-12;
    constants.c5_s_per_mm2_um = -0.2e-12;
    return constants;
}

}  // namespace

// Study table

const std::vector<double> held_out = {1.44, 2.40};

// WG,opt(1.44 mm) at C3 = 2.994e-12: sqrt((4e-10 - 1.6128e-12) / (2.994e-12 - 2.808e-13)) = 12.12 um
TEST(ReportTable, UnitsAndDigits) {
    Constants low = row_constants();
    low.c3_s_per_mm_um = 2.5e-12;
    low.study_wopt_um = 12.649;
    const std::string table = farwire::report::study_table({{1.8, row_constants()}, {1.62, low}}, held_out);

    EXPECT_EQ(table,
              "The study's form\n\n"
              "| VDD (V) | C0 (s) | C1 (s/mm^2) | C2 (s um/mm) | C3 (s/(mm um)) | sqrt(C2/C3) (um) |\n"
              "|---:|---:|---:|---:|---:|---:|\n"
              "| 1.80 | 2.00e-11 | 3.61e-11 | 4.00e-10 | 2.99e-12 | 11.55 |\n"
              "| 1.62 | 2.00e-11 | 3.61e-11 | 4.00e-10 | 2.50e-12 | 12.65 |\n"
              "\nOur form, alpha(WG) = C1' + C4/WG + C5 WG\n\n"
              "| VDD (V) | C1' (s/mm^2) | C4 (s um/mm^2) | C5 (s/(mm^2 um)) | WG,opt(1.44 mm) (um) | WG,opt(2.40 mm) (um) |\n"
              "|---:|---:|---:|---:|---:|---:|\n"
              "| 1.80 | 3.46e-11 | -1.12e-12 | -1.95e-13 | 12.12 | 12.54 |\n"
              "| 1.62 | 3.46e-11 | -1.12e-12 | -1.95e-13 | 13.40 | 13.98 |\n");
}

TEST(ReportTable, ScientificRounding) {
    EXPECT_EQ(farwire::report::scientific(3.6149e-11), "3.61e-11");
    EXPECT_EQ(farwire::report::scientific(3.6151e-11), "3.62e-11");
    EXPECT_EQ(farwire::report::scientific(9.996e-12), "1.00e-11");
    EXPECT_EQ(farwire::report::scientific(0), "0.00e+00");
    EXPECT_THROW(farwire::report::scientific(NAN), farwire::Error);
}

TEST(ReportTable, MissingValuesFail) {
    EXPECT_TRUE(contains(error_of([] { farwire::report::study_table({}, held_out); }), "no supplies"));
    EXPECT_TRUE(contains(error_of([] { farwire::report::study_table({{1.8, row_constants()}}, {}); }), "no lengths"));

    Constants broken = row_constants();
    broken.c2_s_um_per_mm = NAN;
    EXPECT_TRUE(contains(error_of([&] { farwire::report::study_table({{1.8, row_constants()}, {1.98, broken}}, held_out); }),
                         "C2 at VDD = 1.98 V is not a finite number"));

    broken = row_constants();
    broken.study_wopt_um = INFINITY;
    EXPECT_TRUE(contains(error_of([&] { farwire::report::study_table({{1.8, broken}}, held_out); }), "sqrt(C2/C3)"));

    broken = row_constants();
    broken.c5_s_per_mm2_um = NAN;
    EXPECT_TRUE(contains(error_of([&] { farwire::report::study_table({{1.8, broken}}, held_out); }), "C5"));
}

TEST(ReportTable, WritesFile) {
    Folder folder("table");
    const std::vector<SupplyFit> rows = {{1.8, row_constants()}};
    farwire::report::write_study_table(folder.path / "study.md", rows, held_out);
    EXPECT_EQ(read_all(folder.path / "study.md"), farwire::report::study_table(rows, held_out));

    EXPECT_TRUE(contains(error_of([&] { farwire::report::write_study_table(folder.path / "absent" / "study.md", rows, held_out); }),
                         "cannot write study table"));
}

TEST(ReportTable, PaperTable) {
    const auto rows = farwire::report::paper_table2();
    ASSERT_EQ(rows.size(), 4u);
    EXPECT_DOUBLE_EQ(rows[0].vdd_v, 1.4);
    EXPECT_DOUBLE_EQ(rows[0].c2, 561.5e-15);
    EXPECT_DOUBLE_EQ(rows[2].c1, 36.3e-6);
    EXPECT_DOUBLE_EQ(rows[2].c3, 2.26e-5);
    EXPECT_DOUBLE_EQ(rows[3].vdd_v, 2.0);
    EXPECT_DOUBLE_EQ(rows[3].wopt_um, 11.6);
    EXPECT_TRUE(contains(farwire::report::paper_units_note(), "s/M^2"));
}

// Plots

TEST(ReportPlot, WritesPngs) {
    Folder folder("plot");
    const Constants constants = model_constants();
    const std::vector<Point> points = known_points(constants);

    farwire::report::plot_tau_vs_width(points, constants, folder.path / "width.png", "tauD against WG");
    farwire::report::plot_tau_vs_length(points, constants, folder.path / "length.png", "tauD against L");

    for (const char* name : {"width", "length"}) {
        const std::filesystem::path png = folder.path / (std::string(name) + ".png");
        ASSERT_TRUE(std::filesystem::exists(png)) << png;
        EXPECT_TRUE(is_png(png)) << png;
        EXPECT_TRUE(std::filesystem::exists(folder.path / (std::string(name) + ".gp")));
    }

    // a measured and a model block a curve, then WG,opt(L) on each curve against WG
    const std::string data = read_all(folder.path / "width.dat");
    EXPECT_TRUE(contains(data, "# L = 2.5 mm measured\n4 "));
    EXPECT_TRUE(contains(data, "# L = 2.5 mm model\n"));
    const double optimum = farwire::study::optimum_width(constants, 2.5);
    std::ostringstream marker;
    marker << std::setprecision(10) << "# L = 2.5 mm WG,opt(L)\n" << optimum << ' '
           << farwire::study::model_tau(constants, optimum, 2.5) * 1e12 << '\n';
    EXPECT_TRUE(contains(data, marker.str())) << data;
    EXPECT_TRUE(contains(read_all(folder.path / "length.dat"), "# WG = 30 um model\n"));
    EXPECT_FALSE(contains(read_all(folder.path / "length.dat"), "WG,opt(L)"));

    const std::string script = read_all(folder.path / "width.gp");
    EXPECT_TRUE(contains(script, " index 3 with lines lc rgb '#d62728' notitle")) << script;
    EXPECT_TRUE(contains(script, " index 7 with points pt 6 ps 2.5 lw 2 lc rgb '#d62728' notitle")) << script;
    EXPECT_TRUE(contains(script, "title 'WG,opt(L)'")) << script;
}

// Every series its own colour, past the twelve of the palette too
TEST(ReportPlot, EverySeriesItsOwnColour) {
    Folder folder("plot-colours");
    const Constants constants = model_constants();
    std::vector<Point> points;
    for (int width = 1; width <= 30; ++width)
        for (double length : {1.0, 2.0, 3.0})
            points.push_back({double(width), length, farwire::study::model_tau(constants, width, length)});
    farwire::report::plot_tau_vs_length(points, constants, folder.path / "length.png", "30 widths");

    const std::string script = read_all(folder.path / "length.gp");
    std::set<std::string> colours;
    std::size_t at = 0, curves = 0;
    while ((at = script.find("with points pt 7 lc rgb '", at)) != std::string::npos) {
        at += std::strlen("with points pt 7 lc rgb '");
        colours.insert(script.substr(at, 7));
        ++curves;
    }
    EXPECT_EQ(curves, 30u);
    EXPECT_EQ(colours.size(), 30u);
}

TEST(ReportPlot, QuoteInTitleAndFolder) {
    Folder folder("plot-quote");
    const Constants constants = model_constants();
    const std::filesystem::path png = folder.path / "it's" / "width.png";
    farwire::report::plot_tau_vs_width(known_points(constants), constants, png, "WG's sweep");
    EXPECT_TRUE(is_png(png));
}

TEST(ReportPlot, MissingGnuplotFails) {
    Folder folder("plot-missing");
    const Constants constants = model_constants();
    SearchPath path(folder.path / "empty");
    EXPECT_TRUE(contains(error_of([&] {
        farwire::report::plot_tau_vs_width(known_points(constants), constants, folder.path / "width.png", "t");
    }), "cannot run gnuplot"));
}

TEST(ReportPlot, FailingGnuplotFails) {
    Folder folder("plot-failing");
    const Constants constants = model_constants();
    const std::filesystem::path png = folder.path / "length.png";

    // a good PNG from a real run must not survive a failed one
    farwire::report::plot_tau_vs_length(known_points(constants), constants, png, "t");
    ASSERT_TRUE(is_png(png));

    fake_gnuplot(folder.path / "bin", "echo broken script >&2\nexit 3");
    SearchPath path(folder.path / "bin");
    const std::string message = error_of([&] {
        farwire::report::plot_tau_vs_length(known_points(constants), constants, png, "t");
    });
    EXPECT_TRUE(contains(message, "gnuplot failed with exit status 3")) << message;
    EXPECT_TRUE(contains(message, "broken script")) << message;
    EXPECT_FALSE(std::filesystem::exists(png));
}

TEST(ReportPlot, SilentGnuplotWithoutPngFails) {
    Folder folder("plot-silent");
    const Constants constants = model_constants();
    fake_gnuplot(folder.path / "bin", "exit 0");
    SearchPath path(folder.path / "bin");
    EXPECT_TRUE(contains(error_of([&] {
        farwire::report::plot_tau_vs_width(known_points(constants), constants, folder.path / "width.png", "t");
    }), "gnuplot wrote no PNG"));
}

TEST(ReportPlot, BadInputsFail) {
    Folder folder("plot-bad");
    const Constants constants = model_constants();
    const std::filesystem::path png = folder.path / "width.png";

    EXPECT_TRUE(contains(error_of([&] { farwire::report::plot_tau_vs_width({}, constants, png, "t"); }),
                         "no points to plot"));

    std::vector<Point> points = known_points(constants);
    points[2].tau_s = NAN;
    EXPECT_TRUE(contains(error_of([&] { farwire::report::plot_tau_vs_length(points, constants, png, "t"); }),
                         "is not plottable"));

    Constants broken = constants;
    broken.c3_s_per_mm_um = NAN;
    EXPECT_TRUE(contains(error_of([&] { farwire::report::plot_tau_vs_width(known_points(constants), broken, png, "t"); }),
                         "model constants are not finite"));

    EXPECT_TRUE(contains(error_of([&] {
        farwire::report::plot_tau_vs_width(known_points(constants), constants, folder.path / "width.svg", "t");
    }), "must end in .png"));
}

TEST(ReportPlot, EmptyHomeStillPlots) {
    Folder folder("plot-home");
    const Constants constants = model_constants();
    const char* saved = std::getenv("HOME");
    std::string previous = saved ? saved : "";
    setenv("HOME", "", 1);
    const std::filesystem::path png = folder.path / "width.png";
    EXPECT_NO_THROW(farwire::report::plot_tau_vs_width(known_points(constants), constants, png, "empty HOME"));
    if (saved) setenv("HOME", previous.c_str(), 1); else unsetenv("HOME");
    EXPECT_TRUE(is_png(png));
}
