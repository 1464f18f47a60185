#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>
#include <vector>

#include <boost/program_options.hpp>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "report/study_report.hpp"
#include "spice/pool.hpp"
#include "study/run.hpp"
#include "wire/ladder.hpp"
#include "wire/wire.hpp"

namespace fs = std::filesystem;
namespace po = boost::program_options;
using namespace farwire;

namespace {

const char* usage =
    "usage: farwire VERB [options]\n"
    "  extract --kit KIT [--out DIR]                  Magic extraction of the routing layer\n"
    "  study   --kit KIT --corner NAME [--header F]   the ring-oscillator study at one corner\n"
    "  ladder  --kit KIT [--wire F]                   the serpentine ladder against a uniform RC line\n"
    "  all     RUNLIST                                 every stage of a run list (runs/ci.toml)\n"
    "  report  --kit KIT --from DIR --run TEXT [--out DIR]\n"
    "                                                  the study report from a signoff run's folder\n";

struct Common {
    fs::path root = fs::current_path();
    int jobs = 0;
};

spice::PoolOptions pool_options(const Common& common, const fs::path& run_root) {
    spice::PoolOptions options;
    options.jobs = common.jobs;
    options.run_root = run_root;
    options.cache_dir = common.root / "build" / "cache";
    options.progress = isatty(STDERR_FILENO);
    return options;
}

fs::path default_wire_file(const Common& common, const Kit& kit) {
    return wire::wire_file(common.root / "build", kit.name, kit.wire.layer);
}

// A stop that came in after the last simulation still ends the verb as stopped, since
// what it wrote since then may be incomplete.
int finished(int status) {
    if (spice::stop_requested())
        throw spice::Stopped(spice::stop_signal(), "stopped after the simulations, outputs may be incomplete");
    return status;
}

// Figures go to stdout as "name = value", the form signoff's benches read.
void figure(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
}

int run_extract(const Common& common, const Kit& kit, fs::path out) {
    if (out.empty()) out = default_wire_file(common, kit).parent_path();
    fs::create_directories(out);
    auto extraction = wire::extract_line(kit.wire, out / "magic", 1000, common.root / "magic" / "extract_line.tcl");
    auto values = wire::per_length(extraction, kit.wire);
    fs::path file = out / (kit.wire.layer + ".toml");
    wire::write_wire_file(file, values);

    std::fprintf(stderr, "%s %s: R' %.4f ohm/um (hand %.4f), C' %.5f fF/um (hand %.5f), wrote %s\n", kit.name.c_str(),
                 kit.wire.layer.c_str(), values.resistance_ohm_per_um, values.hand_resistance_ohm_per_um,
                 values.capacitance_fF_per_um, values.hand_capacitance_fF_per_um, file.string().c_str());
    figure("r_error_pct", std::fabs(values.resistance_error_pct));
    figure("c_error_pct", std::fabs(values.capacitance_error_pct));
    return 0;
}

int run_ladder(const Common& common, const Kit& kit, fs::path wire_path, fs::path out, const std::string& models) {
    if (wire_path.empty()) wire_path = default_wire_file(common, kit);
    if (out.empty()) out = common.root / "build" / kit.name / "ladder";
    auto line = wire::read_wire_file(wire_path);
    wire::LadderSetup setup;
    setup.models = models;
    auto check = wire::ladder_check(common.root / "decks" / "ladder_check.sp", line, kit.wire, setup);
    auto results = spice::run_jobs({check.job}, pool_options(common, out / "runs"));
    auto figures = wire::ladder_figures(check, results.front().values);

    std::fprintf(stderr, "%s ladder: %d R, %d C, totals %.4f ohm %.4f fF, delay %.4g s against %.4g s uniform\n",
                 kit.name.c_str(), figures.totals.resistors, figures.totals.capacitors, figures.totals.resistance_ohm,
                 figures.totals.capacitance_fF, figures.ladder_delay_s, figures.urc_delay_s);
    figure("totals_error_pct", std::fabs(figures.totals_error_pct));
    figure("delay_error_pct", std::fabs(figures.delay_error_pct));
    figure("hot_error_pct", std::fabs(figures.hot_error_pct));
    return 0;
}

int run_study(const Common& common, const Kit& kit, const std::string& corner_name, fs::path wire_path, fs::path out,
              const fs::path& header) {
    const Corner& corner = kit.study_corner(corner_name);
    if (wire_path.empty()) wire_path = default_wire_file(common, kit);
    if (out.empty()) out = common.root / "build" / kit.name / "study" / corner.name;
    auto line = wire::read_wire_file(wire_path);

    study::StudyOptions options;
    options.root = common.root;
    options.out_dir = out;
    options.pool = pool_options(common, out / "runs");
    if (!header.empty()) options.corner_text = read_text(header);
    auto result = study::run_study(kit, line, corner, options);
    study::write_study(result, kit, out);

    const auto& constants = result.constants;
    std::fprintf(stderr,
                 "%s %s: %d decks (%d cached), C0 %.3g s, C1' %.3g s/mm2, C2 %.3g s um/mm, C3 %.3g s/(mm um), "
                 "C4 %.3g s um/mm2, C5 %.3g s/(mm2 um), wrote %s\n",
                 kit.name.c_str(), corner.name.c_str(), result.runs, result.cached, constants.c0_s,
                 constants.c1_prime_s_per_mm2, constants.c2_s_um_per_mm, constants.c3_s_per_mm_um,
                 constants.c4_s_um_per_mm2, constants.c5_s_per_mm2_um, out.string().c_str());
    for (const auto& sweep : result.sweeps) {
        std::fprintf(stderr, "  L = %.2f mm: WG,opt(L) %.2f um, sweep minimum %.2f um (%+.2f%%), sqrt(C2/C3) %.2f um (%+.2f%%)\n",
                     sweep.length_mm, sweep.wopt_um, sweep.minimum.width_um, sweep.wopt_error_pct,
                     constants.study_wopt_um, sweep.study_wopt_error_pct);
    }
    figure("fit_error_of_bound", result.fit_error_of_bound);
    figure("wopt_error_pct", result.wopt_error_pct);
    figure("c1_hand_error_pct", std::fabs(result.c1_hand_error_pct));
    return 0;
}

int run_all(const Common& common, const fs::path& runlist) {
    toml::table document;
    try {
        document = toml::parse_file(runlist.string());
    } catch (const toml::parse_error& error) {
        throw Error(at_line(runlist.string(), static_cast<int>(error.source().begin.line)) + ": "
                    + std::string(error.description()));
    }
    const toml::array* kits = document.get_as<toml::array>("kit");
    if (!kits || kits->empty()) throw Error(runlist.string() + ": no [[kit]] entries");
    for (const auto& node : *kits) {
        const toml::table* entry = node.as_table();
        auto name = entry ? (*entry)["name"].value<std::string>() : std::nullopt;
        const toml::array* corners = entry ? entry->get_as<toml::array>("study_corners") : nullptr;
        if (!name || !corners) {
            throw Error(at_line(runlist.string(), static_cast<int>(node.source().begin.line))
                        + ": a [[kit]] needs name and study_corners");
        }
        Kit kit = load_kit(*name, common.root);
        run_extract(common, kit, {});
        run_ladder(common, kit, {}, {}, "");
        for (const auto& corner : *corners) {
            auto corner_name = corner.value<std::string>();
            if (!corner_name) throw Error(at_line(runlist.string(), static_cast<int>(corner.source().begin.line)) + ": bad corner");
            run_study(common, kit, *corner_name, {}, {}, {});
        }
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    spice::install_stop_handlers();

    if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h") {
        std::fputs(usage, argc < 2 ? stderr : stdout);
        return argc < 2 ? 2 : 0;
    }
    std::string verb = argv[1];

    po::options_description described("options");
    std::string kit_name, corner, header, wire_path, out, runlist, root, from, run;
    int jobs = 0;
    described.add_options()
        ("kit", po::value(&kit_name), "kit name (kits/NAME.toml)")
        ("corner", po::value(&corner), "study corner")
        ("header", po::value(&header), "corner file with models, .temp and vdd (signoff's header)")
        ("wire", po::value(&wire_path), "wire file from extract")
        ("out", po::value(&out), "output folder")
        ("jobs", po::value(&jobs), "ngspice runs at once (default: the cores)")
        ("root", po::value(&root), "project root (default: the current folder)")
        ("runlist", po::value(&runlist), "run list for all")
        ("from", po::value(&from), "signoff folder of a study configuration (report)")
        ("run", po::value(&run), "the run that made the figures, as the report names it");
    po::positional_options_description positional;
    positional.add("runlist", 1);

    try {
        po::variables_map parsed;
        po::store(po::command_line_parser(argc - 1, argv + 1).options(described).positional(positional).run(), parsed);
        po::notify(parsed);

        Common common;
        if (!root.empty()) common.root = fs::absolute(root);
        common.jobs = jobs > 0 ? jobs : spice::available_cores();

        if (verb == "all") {
            if (runlist.empty()) throw Error("all needs a run list, e.g. runs/ci.toml");
            return finished(run_all(common, runlist));
        }
        if (kit_name.empty()) throw Error(verb + " needs --kit");
        Kit kit = load_kit(kit_name, common.root);
        if (verb == "extract") return finished(run_extract(common, kit, out));
        if (verb == "ladder") {
            std::string models = header.empty() ? std::string() : ".include " + fs::absolute(header).string();
            return finished(run_ladder(common, kit, wire_path, out, models));
        }
        if (verb == "study") {
            if (corner.empty()) throw Error("study needs --corner (one of the kit's study corners)");
            return finished(run_study(common, kit, corner, wire_path, out, header));
        }
        if (verb == "report") {
            if (from.empty() || run.empty()) throw Error("report needs --from and --run");
            fs::path reports = out.empty() ? common.root / "doc" / "reports" : fs::path(out);
            report::write_study_report(kit, from, run, reports);
            std::fprintf(stderr, "wrote %s\n", (reports / ("study_" + kit.name + ".md")).string().c_str());
            return 0;
        }
        std::fprintf(stderr, "farwire: unknown verb '%s'\n%s", verb.c_str(), usage);
        return 2;
    } catch (const spice::Stopped& stopped) {
        std::fprintf(stderr, "farwire %s: %s\n", verb.c_str(), stopped.what());
        return 128 + stopped.signal();
    } catch (const po::error& error) {
        std::fprintf(stderr, "farwire %s: %s\n%s", verb.c_str(), error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "farwire %s: %s\n", verb.c_str(), error.what());
        return 1;
    }
}
