#include "report/plot.hpp"

#include "common/error.hpp"
#include "spice/stop.hpp"

#include <spawn.h>
#include <sys/wait.h>
#include <fcntl.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <utility>

extern char** environ;

namespace farwire::report {

namespace {

constexpr int model_samples = 200;

struct Curve {
    std::string label;
    std::vector<std::pair<double, double>> measured;
    std::vector<std::pair<double, double>> model;
    std::vector<std::pair<double, double>> optimum;   // WG,opt(L) on the model curve, if any
};

// Twelve colours that stay apart on a white page, then evenly spaced hues.
std::string colour(std::size_t index) {
    static const char* palette[] = {"#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b",
                                    "#e377c2", "#17becf", "#bcbd22", "#000000", "#7f7f7f", "#0b3d91"};
    constexpr std::size_t fixed = sizeof palette / sizeof palette[0];
    if (index < fixed) return palette[index];

    const double hue = std::fmod(0.61803398875 * static_cast<double>(index - fixed), 1.0) * 6;
    const double fall = 1 - std::fabs(std::fmod(hue, 2.0) - 1);
    double red = 0, green = 0, blue = 0;
    switch (static_cast<int>(hue)) {
        case 0: red = 1; green = fall; break;
        case 1: red = fall; green = 1; break;
        case 2: green = 1; blue = fall; break;
        case 3: green = fall; blue = 1; break;
        case 4: red = fall; blue = 1; break;
        default: red = 1; blue = fall; break;
    }
    char text[8];
    std::snprintf(text, sizeof text, "#%02x%02x%02x", static_cast<int>(red * 0.75 * 255),
                  static_cast<int>(green * 0.75 * 255), static_cast<int>(blue * 0.75 * 255));
    return text;
}

struct Axes {
    std::string x_label;
    std::string y_label;
};

std::string quoted(const std::string& text) {
    std::string out = "'";
    for (char c : text) {
        if (c == '\'')
            out += "''";
        else
            out += c;
    }
    return out + "'";
}

std::string short_number(double value) {
    std::ostringstream out;
    out << std::setprecision(4) << value;
    return out.str();
}

std::string read_all(const std::filesystem::path& path) {
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void check_inputs(const std::vector<study::Point>& points, const study::Constants& constants,
                  const std::filesystem::path& png) {
    if (points.empty())
        throw Error(png.string() + ": no points to plot");
    for (const study::Point& point : points)
        if (!std::isfinite(point.width_um) || !std::isfinite(point.length_mm) ||
            !std::isfinite(point.tau_s) || point.width_um <= 0)
            throw Error(png.string() + ": point at WG = " + short_number(point.width_um) + " um, L = " +
                        short_number(point.length_mm) + " mm is not plottable");
    if (!std::isfinite(constants.c0_s) || !std::isfinite(constants.c1_prime_s_per_mm2) ||
        !std::isfinite(constants.c2_s_um_per_mm) || !std::isfinite(constants.c3_s_per_mm_um) ||
        !std::isfinite(constants.c4_s_um_per_mm2) || !std::isfinite(constants.c5_s_per_mm2_um))
        throw Error(png.string() + ": model constants are not finite");
    if (png.extension() != ".png")
        throw Error(png.string() + ": plot file must end in .png");
}

// Samples the model over [low, high] of the swept variable
template <typename Model>
std::vector<std::pair<double, double>> sample(double low, double high, Model model) {
    std::vector<std::pair<double, double>> line;
    for (int i = 0; i <= model_samples; ++i) {
        const double x = low + (high - low) * i / model_samples;
        line.emplace_back(x, model(x) * 1e12);
    }
    return line;
}

struct PlotFiles {
    std::filesystem::path image, data, script, log;
};

// NAME.dat, NAME.gp and NAME.log beside the image, whose folder is made and whose old image is
// removed first, so a failed run cannot leave a stale PNG that looks fine.
PlotFiles plot_files(const std::filesystem::path& png) {
    PlotFiles files{std::filesystem::absolute(png), {}, {}, {}};
    files.data = files.script = files.log = files.image;
    files.data.replace_extension(".dat");
    files.script.replace_extension(".gp");
    files.log.replace_extension(".log");
    std::error_code failure;
    std::filesystem::create_directories(files.image.parent_path(), failure);
    if (failure)
        throw Error(files.image.parent_path().string() + ": cannot create plot folder (" + failure.message() + ")");
    std::filesystem::remove(files.image, failure);
    return files;
}

// pngcairo where gnuplot has it, else the plain png terminal
std::string terminal(int width, int height) {
    const std::string size = std::to_string(width) + "," + std::to_string(height);
    return "if (strstrt(GPVAL_TERMINALS, 'pngcairo') > 0) {\n    set terminal pngcairo size " + size +
           "\n} else {\n    set terminal png size " + size + "\n}\n";
}

void run_gnuplot(const std::filesystem::path& script, const std::filesystem::path& log,
                 const std::filesystem::path& png) {
    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_adddup2(&actions, 1, 2);

    std::string program = "gnuplot";
    std::string script_name = script.string();
    char* arguments[] = {program.data(), script_name.data(), nullptr};
    // gnuplot 6 segfaults when HOME is set but empty, as it is in CI, so it gets the
    // plot's folder as HOME in that case.
    std::vector<std::string> variables;
    for (char** entry = environ; *entry; ++entry) {
        std::string variable = *entry;
        if (variable == "HOME=") variable += png.parent_path().string();
        variables.push_back(variable);
    }
    std::vector<char*> environment;
    for (auto& variable : variables) environment.push_back(variable.data());
    environment.push_back(nullptr);

    spice::ChildSlot slot;
    pid_t pid = 0;
    const int spawned = posix_spawnp(&pid, "gnuplot", &actions, nullptr, arguments, environment.data());
    posix_spawn_file_actions_destroy(&actions);
    if (spawned != 0)
        throw Error(script.string() + ": cannot run gnuplot (" + std::strerror(spawned) + ")");
    slot.hold(pid);
    slot.wait();

    int status = 0;
    while (waitpid(pid, &status, 0) < 0)
        if (errno != EINTR)
            throw Error(script.string() + ": lost the gnuplot process");
    if (spice::stop_requested())
        throw spice::Stopped(spice::stop_signal(), "gnuplot stopped, " + png.string() + " not drawn");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        const std::string how = WIFEXITED(status) ? "exit status " + std::to_string(WEXITSTATUS(status))
                                                  : "signal " + std::to_string(WTERMSIG(status));
        throw Error(script.string() + ": gnuplot failed with " + how + "\n" + read_all(log));
    }

    std::ifstream image(png, std::ios::binary);
    char signature[8] = {};
    image.read(signature, sizeof signature);
    if (!image || std::memcmp(signature, "\x89PNG\r\n\x1a\n", sizeof signature) != 0)
        throw Error(png.string() + ": gnuplot wrote no PNG\n" + read_all(log));
}

void draw(const std::vector<Curve>& curves, const Axes& axes, const std::filesystem::path& png,
          const std::string& title) {
    const PlotFiles files = plot_files(png);
    const std::filesystem::path &image = files.image, &data = files.data, &script = files.script, &log = files.log;

    // Blocks: measured and model for every curve, then the optima. gnuplot does not count
    // an empty block, so none is written.
    std::ofstream out(data);
    if (!out)
        throw Error(data.string() + ": cannot write plot data");
    out << std::setprecision(10);
    const auto block = [&](const std::string& label, const std::vector<std::pair<double, double>>& values) {
        out << "# " << label << '\n';
        for (const auto& [x, y] : values)
            out << x << ' ' << y << '\n';
        out << "\n\n";
    };
    std::vector<std::size_t> optima;
    for (std::size_t i = 0; i < curves.size(); ++i) {
        block(curves[i].label + " measured", curves[i].measured);
        block(curves[i].label + " model", curves[i].model);
    }
    for (std::size_t i = 0; i < curves.size(); ++i)
        if (!curves[i].optimum.empty()) {
            block(curves[i].label + " WG,opt(L)", curves[i].optimum);
            optima.push_back(i);
        }
    out.close();
    if (!out)
        throw Error(data.string() + ": write failed");

    std::ofstream gp(script);
    if (!gp)
        throw Error(script.string() + ": cannot write gnuplot script");
    gp << terminal(960, 640)
       << "set termoption noenhanced\n"
       << "set output " << quoted(image.string()) << '\n'
       << "set title " << quoted(title) << '\n'
       << "set xlabel " << quoted(axes.x_label) << '\n'
       << "set ylabel " << quoted(axes.y_label) << '\n'
       << "set grid\n"
       << "set key outside right\n"
       << "plot";
    const std::string file = quoted(data.string());
    for (std::size_t i = 0; i < curves.size(); ++i) {
        const std::string lc = " lc rgb '" + colour(i) + "'";
        gp << (i == 0 ? " " : ", ") << "\\\n    " << file << " index " << 2 * i << " with points pt 7" << lc
           << " title " << quoted(curves[i].label) << ", \\\n    " << file << " index " << 2 * i + 1
           << " with lines" << lc << " notitle";
    }
    for (std::size_t k = 0; k < optima.size(); ++k)
        gp << ", \\\n    " << file << " index " << 2 * curves.size() + k
           << " with points pt 6 ps 2.5 lw 2 lc rgb '" << colour(optima[k]) << "' notitle";
    if (!optima.empty())
        gp << ", \\\n    NaN with points pt 6 ps 2.5 lw 2 lc rgb 'black' title 'WG,opt(L)'";
    gp << "\n";
    gp << "unset output\n";
    gp.close();
    if (!gp)
        throw Error(script.string() + ": write failed");

    run_gnuplot(script, log, image);
}

}  // namespace

void plot_tau_vs_width(const std::vector<study::Point>& points, const study::Constants& constants,
                       const std::filesystem::path& png, const std::string& title) {
    check_inputs(points, constants, png);

    std::map<double, std::vector<std::pair<double, double>>> by_length;
    double low = points.front().width_um, high = low;
    for (const study::Point& point : points) {
        by_length[point.length_mm].emplace_back(point.width_um, point.tau_s * 1e12);
        low = std::min(low, point.width_um);
        high = std::max(high, point.width_um);
    }

    std::vector<Curve> curves;
    for (auto& [length, measured] : by_length) {
        std::sort(measured.begin(), measured.end());
        const double line_length = length;
        Curve curve{"L = " + short_number(length) + " mm", measured,
                    sample(low, high, [&](double width) { return study::model_tau(constants, width, line_length); }),
                    {}};
        const double optimum = study::optimum_width(constants, line_length);
        curve.optimum.emplace_back(optimum, study::model_tau(constants, optimum, line_length) * 1e12);
        curves.push_back(curve);
    }
    draw(curves, {"WG (um)", "tauD (ps)"}, png, title);
}

void plot_tau_vs_length(const std::vector<study::Point>& points, const study::Constants& constants,
                        const std::filesystem::path& png, const std::string& title) {
    check_inputs(points, constants, png);

    std::map<double, std::vector<std::pair<double, double>>> by_width;
    double low = points.front().length_mm, high = low;
    for (const study::Point& point : points) {
        by_width[point.width_um].emplace_back(point.length_mm, point.tau_s * 1e12);
        low = std::min(low, point.length_mm);
        high = std::max(high, point.length_mm);
    }

    std::vector<Curve> curves;
    for (auto& [width, measured] : by_width) {
        std::sort(measured.begin(), measured.end());
        const double gate_width = width;
        curves.push_back({"WG = " + short_number(width) + " um", measured,
                          sample(low, high, [&](double length) {
                              return study::model_tau(constants, gate_width, length);
                          }),
                          {}});
    }
    draw(curves, {"L (mm)", "tauD (ps)"}, png, title);
}

void plot_histogram(const std::vector<double>& errors_pct, double bin_pct, double marked_pct,
                    const std::string& label, const std::filesystem::path& png, const std::string& title) {
    if (errors_pct.empty()) throw Error(png.string() + ": no values for the histogram");
    if (!(bin_pct > 0)) throw Error(png.string() + ": histogram bin must be positive");
    if (png.extension() != ".png") throw Error(png.string() + ": plot file must end in .png");
    for (double value : errors_pct)
        if (!std::isfinite(value)) throw Error(png.string() + ": a histogram value is not finite");

    const PlotFiles files = plot_files(png);
    const std::filesystem::path &image = files.image, &data = files.data, &script = files.script, &log = files.log;

    // counts per bin, centred on multiples of the bin
    std::map<long, int> counts;
    for (double value : errors_pct) ++counts[std::lround(value / bin_pct)];
    std::ofstream out(data);
    out << std::setprecision(10);
    for (const auto& [bin, count] : counts) out << bin * bin_pct << ' ' << count << '\n';
    out.close();
    if (!out) throw Error(data.string() + ": write failed");

    std::ofstream gp(script);
    gp << terminal(800, 520)
       << "set termoption noenhanced\n"
       << "set output " << quoted(image.string()) << '\n'
       << "set title " << quoted(title) << '\n'
       << "set xlabel 'error against the kit table (%)'\n"
       << "set ylabel 'entries'\n"
       << "set grid\n"
       << "set style fill solid 0.6\n"
       << "set boxwidth " << bin_pct * 0.9 << '\n'
       << "set arrow from " << marked_pct << ", graph 0 to " << marked_pct
       << ", graph 1 nohead lw 2 lc rgb '#d62728'\n"
       << "set label " << quoted(label) << " at graph 0.02, graph 0.95 tc rgb '#d62728'\n"
       << "plot " << quoted(data.string()) << " using 1:2 with boxes lc rgb '#1f77b4' notitle\n"
       << "unset output\n";
    gp.close();
    if (!gp) throw Error(script.string() + ": write failed");
    run_gnuplot(script, log, image);
}

}  // namespace farwire::report
