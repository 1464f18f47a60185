#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <boost/program_options.hpp>
#include <toml++/toml.hpp>

#include "char/characterise.hpp"
#include "char/outputs.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "common/usage.hpp"
#include "kit/kit.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "proof/cap_check.hpp"
#include "proof/disable_check.hpp"
#include "proof/energy_check.hpp"
#include "proof/lane_power.hpp"
#include "proof/logic_check.hpp"
#include "proof/two_lane_bus.hpp"
#include "report/liberty_report.hpp"
#include "report/power_report.hpp"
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
    "  all     RUNLIST [--libraries]                   every stage of a run list (runs/ci.toml)\n"
    "  char    --kit KIT --corner NAME [--cells A,B] [--name N] [--grid N] [--no-refine]\n"
    "                                                  Liberty, netlists and Verilog of the kit's drivers and lanes\n"
    "  energy-check --kit KIT --corner NAME --library DIR [--header F]\n"
    "                                                  every written energy against the v i deck\n"
    "  logic-check --kit KIT --corner NAME --library DIR [--header F] --out DIR\n"
    "                                                  every cell's transistors in every input state against\n"
    "                                                  its Liberty function and three_state and its Verilog model\n"
    "  cap-check --kit KIT --corner NAME --library DIR [--header F] --out DIR\n"
    "                                                  pin capacitances of the three-state cells against the AC deck\n"
    "  disable-check --kit KIT --corner NAME --library DIR --deck F --points CELL:first|top|between,... [--header F] --out DIR\n"
    "                                                  disable arcs in a second deck against the written entries\n"
    "  lane-power --kit KIT --corner NAME --library DIR --cell CELL --period S --slew S --load F [--cycles N]\n"
    "             [--hold PIN=LEVEL ...] [--bus-level 0|1]\n"
    "                                                  ngspice's supply power of one cell toggling into a load\n"
    "  two-lane-bus --kit KIT --corner NAME --library DIR --plain DIR --cell LANE --receiver CELL --slew S\n"
    "               --sta FILE [--header F] --out DIR\n"
    "                                                  OpenSTA's delay of a lane on a two-lane net against ngspice\n"
    "  sample  --from LIB --cells A,B --out FILE [--run TEXT]  a few cells of a written library\n"
    "  report-power --kit KIT --corner NAME --library DIR --library-run TEXT --from DIR --run TEXT\n"
    "               --bus DIR --bus-run TEXT --bus-from DIR --bus-signoff-run TEXT\n"
    "                                                  the power report of a library and its signoff run\n"
    "  report-liberty --kit KIT --corner NAME --library DIR --library-run TEXT --from DIR --run TEXT\n"
    "                 --study DIR --study-run TEXT --bus DIR --bus-run TEXT --bus-from DIR --bus-signoff-run TEXT\n"
    "                                                  the Liberty report of a library, the three-state library\n"
    "                                                  and their signoff runs\n"
    "  report  --kit KIT --from DIR --run TEXT [--out DIR]\n"
    "                                                  the study report from a signoff run's folder\n";

struct Common {
    fs::path root = fs::current_path();
    fs::path cache;                     // empty: build/cache
    int jobs = 0;
};

spice::PoolOptions pool_options(const Common& common, const fs::path& run_root) {
    spice::PoolOptions options;
    options.jobs = common.jobs;
    options.run_root = run_root;
    options.cache_dir = common.cache.empty() ? common.root / "build" / "cache" : common.cache;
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

int run_cap_check(const Common& common, const Kit& kit, const std::string& corner_name, const fs::path& library_dir,
                  const fs::path& wire_path, const fs::path& header, const fs::path& out) {
    const Corner& corner = kit.library_corner(corner_name);
    const fs::path file = liberty::library_file(library_dir / "lib" / corner.name);
    const auto cells = proof::three_state_cells(kit, file, library_dir / "netlists" / corner.name);
    const auto line = wire::read_wire_file(wire_path.empty() ? default_wire_file(common, kit) : wire_path);
    const std::string corner_text = header.empty() ? kit_corner_text(kit, corner) : read_text(header);
    const auto check = proof::check_capacitances(kit, corner, cells, line, corner_text, common.root / "decks",
                                                 pool_options(common, out / "runs"));

    std::fprintf(stderr, "%s: %zu three-state cells, %zu pins against the AC deck, %d decks (%d cached)\n",
                 file.string().c_str(), cells.size(), check.pins.size(), check.runs, check.cached);
    for (const auto& pin : check.pins)
        for (std::size_t s = 0; s < pin.states.size(); ++s)
            std::fprintf(stderr, "  %-28s %-5s %-16s %8.4f fF, written %.4f fF rise, %.4f fF fall\n", pin.cell.c_str(),
                         pin.pin.c_str(), characterise::state_text(pin.states[s]).c_str(), pin.measured[s] * 1e15,
                         pin.written_rise * 1e15, pin.written_fall * 1e15);
    for (const auto& [name, worst, against] :
         {std::tuple{"output_cap_error_pct", &check.output, "the AC deck"},
          {"input_cap_error_pct", &check.input, "the AC deck"},
          {"lane_cap_hand_error_pct", &check.lane, "C'L and the driver's C_Z"}}) {
        if (worst->error_pct < 0) {
            std::fprintf(stderr, "  %s: %s\n", name, worst == &check.lane ? "no lane in the library" : "no such pin");
            continue;
        }
        std::fprintf(stderr, "  %s: %.3g%% (%s 5%%), %.4f fF written against %.4f fF from %s, %s\n", name,
                     worst->error_pct, worst->error_pct <= proof::cap_bound_pct ? "within" : "outside",
                     worst->written * 1e15, worst->reference * 1e15, against, worst->where.c_str());
        figure(name, worst->error_pct);
    }
    fs::create_directories(out);
    write_text(out / "cap_check.toml", proof::cap_summary(check, file, corner));
    return 0;
}

// OpenSTA's figures (sta/two_lane_bus.tcl, already run) against ngspice on the same net
int run_two_lane_bus(const Common& common, const Kit& kit, const std::string& corner_name, const fs::path& bus_dir,
                     const fs::path& plain_dir, const std::string& lane, const std::string& receiver, double slew,
                     const fs::path& sta_file, const fs::path& header, const fs::path& out) {
    const Corner& corner = kit.library_corner(corner_name);
    const auto sta = proof::read_sta_bus_file(sta_file);
    const auto net = proof::two_lane_net(bus_dir, plain_dir, corner, lane, receiver);
    const std::string corner_text = header.empty() ? kit_corner_text(kit, corner) : read_text(header);
    int cached = 0;
    const auto spice = proof::two_lane_delays(kit, corner, net, slew, corner_text, common.root / "decks",
                                              pool_options(common, out / "runs"), &cached);
    const auto error = proof::worse_edge(sta.rise, spice.rise, sta.fall, spice.fall);

    const auto& lane_cell = net.lane;
    const double pins_rise = 2 * lane_cell.rise_capacitance + net.receiver_rise_capacitance;
    const double pins_fall = 2 * lane_cell.fall_capacitance + net.receiver_fall_capacitance;
    std::fprintf(stderr,
                 "%s %s: %s and %s on net %s with %s %s, %s of %s ramped at %.4g ns slew, %s of %s at %d; "
                 "2 decks (%d cached)\n",
                 lane_cell.name.c_str(), corner.name.c_str(), proof::driving_lane, proof::idle_lane,
                 proof::bus_net, receiver.c_str(), net.receiver.input.c_str(), lane_cell.data.c_str(),
                 proof::driving_lane, slew * 1e9, lane_cell.enable.c_str(), proof::idle_lane,
                 lane_cell.off_level ? 1 : 0, cached);
    std::fprintf(stderr, "  net by the written pins: %.4f fF rising, %.4f fF falling (2 x C_Z %.4f/%.4f fF + %.4f/%.4f fF); "
                 "OpenSTA %.4f fF, %d max_capacitance violation(s)\n",
                 pins_rise * 1e15, pins_fall * 1e15, lane_cell.rise_capacitance * 1e15, lane_cell.fall_capacitance * 1e15,
                 net.receiver_rise_capacitance * 1e15, net.receiver_fall_capacitance * 1e15, sta.net_load * 1e15,
                 sta.max_cap_violations);
    std::fprintf(stderr, "  rise: OpenSTA %.4f ns, ngspice %.4f ns (%.3g%%), net slew %.4f ns in ngspice\n", sta.rise * 1e9,
                 spice.rise * 1e9, error.rise_pct, spice.rise_slew * 1e9);
    std::fprintf(stderr, "  fall: OpenSTA %.4f ns, ngspice %.4f ns (%.3g%%), net slew %.4f ns in ngspice\n", sta.fall * 1e9,
                 spice.fall * 1e9, error.fall_pct, spice.fall_slew * 1e9);
    std::fprintf(stderr, "  two_lane_bus_error_pct: %.3g%% on the %s edge (%s %.3g%%)\n", error.error_pct,
                 error.rise ? "rising" : "falling",
                 error.error_pct <= proof::two_lane_bound_pct ? "within" : "outside",
                 proof::two_lane_bound_pct);

    figure("two_lane_bus_error_pct", error.error_pct);
    figure("sta_rise_ns", sta.rise * 1e9);
    figure("sta_fall_ns", sta.fall * 1e9);
    figure("spice_rise_ns", spice.rise * 1e9);
    figure("spice_fall_ns", spice.fall * 1e9);
    figure("net_load_fF", sta.net_load * 1e15);
    figure("max_cap_violations", sta.max_cap_violations);

    std::ostringstream summary;
    summary << "lane = \"" << lane_cell.name << "\"\nreceiver = \"" << receiver << "\"\ncorner = \"" << corner.name
            << "\"\nslew_s = " << number_text(slew) << "\nerror_pct = " << number_text(error.error_pct)
            << "\nworse_edge = \"" << (error.rise ? "rise" : "fall") << "\"\nsta_rise_s = " << number_text(sta.rise)
            << "\nsta_fall_s = " << number_text(sta.fall) << "\nspice_rise_s = " << number_text(spice.rise)
            << "\nspice_fall_s = " << number_text(spice.fall) << "\nspice_rise_slew_s = " << number_text(spice.rise_slew)
            << "\nspice_fall_slew_s = " << number_text(spice.fall_slew) << "\nsta_net_load_F = "
            << number_text(sta.net_load) << "\npins_net_rise_F = " << number_text(pins_rise) << "\npins_net_fall_F = "
            << number_text(pins_fall) << "\nmax_cap_violations = " << sta.max_cap_violations << "\n";
    fs::create_directories(out);
    write_text(out / "two_lane_bus.toml", summary.str());
    return 0;
}

int run_disable_check(const Common& common, const Kit& kit, const std::string& corner_name, const fs::path& library_dir,
                      const fs::path& deck, const std::string& points, const fs::path& header, const fs::path& out) {
    const Corner& corner = kit.library_corner(corner_name);
    const auto requests = proof::parse_disable_points(points);
    const fs::path file = liberty::library_file(library_dir / "lib" / corner.name);
    const auto library = liberty::read_library(file);
    const auto entries = proof::disable_entries(library, file, requests);

    fs::create_directories(out);
    proof::DisableSetup setup;
    setup.deck = deck;
    setup.netlists = library_dir / "netlists" / corner.name;
    setup.out = out / "runs";
    setup.vdd = corner.vdd;
    setup.jobs = common.jobs;
    setup.header = header;
    if (header.empty()) {
        setup.header = out / "header.spice";
        write_text(setup.header, kit_corner_text(kit, corner));
    }
    const auto checked = proof::check_disables(kit, library, entries, setup);

    std::fprintf(stderr,
                 "%s: %zu disable points against the second deck (%s), within the larger of %.3g%% of the written "
                 "entry and %.3g ps at a slew of the index, and of %.3g%% of the measured delay and %.3g ps between two\n",
                 file.string().c_str(), checked.size(), deck.string().c_str(), 100 * proof::disable_bound_share,
                 proof::disable_bound_floor_s * 1e12, 100 * proof::between_bound_share,
                 proof::between_bound_floor_s * 1e12);
    for (const auto& point : checked)
        std::fprintf(stderr, "  %-28s %s to Z at %.4g ns%s: %9.3f ps measured, %9.3f ps written (line %d), %.3g of the bound\n",
                     point.entry.cell.c_str(), point.entry.zero_to_z ? "0" : "1", point.entry.slew * 1e9,
                     point.entry.between ? " (between)" : "", point.reading.delay * 1e12, point.written * 1e12,
                     point.entry.line, point.error_of_bound);
    const auto& worst = checked[proof::worst_disable_point(checked)];
    std::fprintf(stderr, "  disable_error_of_bound: %.3g (%s 1), %s %s to Z at %.4g ns\n", worst.error_of_bound,
                 worst.error_of_bound <= 1 ? "within" : "outside", worst.entry.cell.c_str(),
                 worst.entry.zero_to_z ? "0" : "1", worst.entry.slew * 1e9);
    figure("disable_error_of_bound", worst.error_of_bound);
    std::size_t missed = 0;
    for (const auto& point : checked) missed += point.error_of_bound > 1;
    figure("disable_points", static_cast<double>(checked.size()));
    figure("disable_points_outside_bound", static_cast<double>(missed));
    // each point at a slew of the index by name; points between slews only in disable_check.toml
    for (const auto& point : checked) {
        if (point.entry.between) continue;
        const std::string name = point.entry.cell + "_" + proof::disable_edge_name(point.entry);
        figure(name + "_measured_ps", point.reading.delay * 1e12);
        figure(name + "_written_ps", point.written * 1e12);
    }
    write_text(out / "disable_check.toml", proof::disable_summary(checked, file, corner.name));
    return 0;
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

// Cell lines, then the share of each pass in the characterisation's CPU time
void print_cells_and_passes(const characterise::Result& result) {
    for (const auto& cell : result.cells) {
        char centre[64] = "worst centre not measured";
        if (cell.worst_centre_pct)
            std::snprintf(centre, sizeof centre, "worst centre %.0f%% of its bound", *cell.worst_centre_pct);
        std::fprintf(stderr, "  %-28s %2zu x %2zu after %d round(s), %5d transients, %s\n", cell.name.c_str(),
                     cell.slews, cell.loads, cell.rounds, cell.transients, centre);
        if (cell.disable_slews) {
            char disable[64] = "worst centre not measured";
            if (cell.worst_disable_centre_pct)
                std::snprintf(disable, sizeof disable, "worst centre %.0f%% of its bound", *cell.worst_disable_centre_pct);
            std::fprintf(stderr, "  %-28s disable index of %zu slews after %d round(s), %s\n", "", cell.disable_slews,
                         cell.disable_rounds, disable);
        }
    }
    for (const auto& pass : result.passes)
        std::fprintf(stderr, "  pass %-16s %5d ngspice processes (%d cached), %5d transients, %6.1f s wall, %7.1f s CPU, %3.0f%% of the CPU\n",
                     pass.name.c_str(), pass.processes, pass.cached, pass.transients, pass.wall_seconds, pass.cpu_seconds,
                     result.cpu_seconds > 0 ? 100 * pass.cpu_seconds / result.cpu_seconds : 0.0);
    std::fprintf(stderr, "  total: %.1f s wall, %.1f s CPU, %d ngspice processes, %d transients\n", result.seconds,
                 result.cpu_seconds, result.runs - result.cached, result.transients);
}

struct CharRequest {
    std::string corner;
    std::string name = "library";
    std::vector<std::string> cells;     // empty: the whole library
    fs::path wire;
    fs::path out;
    int grid = 0;
    int max_rounds = 0;                 // 0: the characteriser's
    bool refine = true;
};

int run_char(const Common& common, const Kit& kit, const CharRequest& request) {
    const Corner& corner = kit.library_corner(request.corner);
    characterise::Options options;
    options.decks = common.root / "decks";
    options.out_dir = request.out.empty() ? common.root / "build" / kit.name / request.name : request.out;
    options.library_name = request.name;
    options.pool = pool_options(common, options.out_dir / "runs" / corner.name);
    options.grid_points = request.grid;
    options.refine = request.refine;
    if (request.max_rounds > 0) options.max_rounds = request.max_rounds;

    // A run that does not finish leaves no earlier result where it would look like its own.
    characterise::Result result;
    try {
        const fs::path wire_path = request.wire.empty() ? default_wire_file(common, kit) : request.wire;
        const auto line = wire::read_wire_file(wire_path);
        std::vector<std::string> cells = request.cells;
        if (cells.empty())
            for (const auto& cell : characterise::library_cells(kit, line)) cells.push_back(cell.name);
        result = characterise::characterise(kit, corner, line, cells, options);
        characterise::write_outputs(kit, corner, line, result, options);
    } catch (const std::exception& failure) {
        std::string note;
        try {
            const fs::path earlier = characterise::record_failure(kit, corner, options, failure.what());
            if (!earlier.empty()) note = "the earlier result is kept in " + earlier.string();
        } catch (const std::exception& unrecorded) {
            note = "the failure could not be recorded: " + std::string(unrecorded.what());
        }
        if (dynamic_cast<const spice::Stopped*>(&failure)) {
            if (!note.empty()) std::fprintf(stderr, "farwire char: %s\n", note.c_str());
            throw;
        }
        throw Error(failure.what() + (note.empty() ? "" : "\n" + note));
    }

    std::fprintf(stderr, "%s %s %s: %zu cells, %d decks (%d cached), %d transients, slews %.3g to %.3g ns "
                 "(slowest lane %.3g ns, %s), wrote %s\n",
                 kit.name.c_str(), request.name.c_str(), corner.name.c_str(), result.library.cells.size(), result.runs,
                 result.cached, result.transients, result.ranges.slew_min * 1e9, result.ranges.slew_max * 1e9,
                 result.ranges.slowest_lane_slew * 1e9, result.ranges.slowest_lane.c_str(),
                 options.out_dir.string().c_str());
    print_cells_and_passes(result);

    // every cell left out, last, where it is seen
    const std::size_t left_out = result.cells.size() - result.library.cells.size();
    if (left_out > 0) {
        std::fprintf(stderr, "%zu of %zu cells left out of the library, listed in %s:\n", left_out, result.cells.size(),
                     (options.out_dir / ("char_" + corner.name + ".toml")).string().c_str());
        for (const auto& cell : result.cells)
            if (!cell.left_out.empty()) std::fprintf(stderr, "  %s: %s\n", cell.name.c_str(), cell.left_out.c_str());
    }
    return 0;
}

std::string quoted_text(const std::string& text) {
    std::string out = "\"";
    for (char c : text) out += c == '"' || c == '\\' ? std::string("\\") + c : std::string(1, c);
    return out + "\"";
}

int run_logic_check(const Common& common, const Kit& kit, const std::string& corner_name, const fs::path& library_dir,
                    const std::string& header, const fs::path& out) {
    const Corner& corner = kit.library_corner(corner_name);
    const fs::path file = liberty::library_file(library_dir / "lib" / corner.name);
    const auto library = liberty::read_library(file);
    const std::string corner_text = header.empty() ? kit_corner_text(kit, corner) : read_text(header);
    const auto check = proof::check_logic(kit, corner, library, file, library_dir, corner_text,
                                          common.root / "decks", pool_options(common, out / "runs"), out);

    std::fprintf(stderr, "%s: %zu states of %zu cells at %.4g V, outputs pulled through %.3g ohm, %d decks (%d cached)\n",
                 file.string().c_str(), check.states.size(), library.cells.size(), check.vdd,
                 proof::logic_pull_ohm, check.runs, check.cached);
    std::ostringstream summary;
    summary.precision(10);
    summary << "library = " << quoted_text(file.string()) << "\nvdd_V = " << check.vdd
            << "\npull_ohm = " << proof::logic_pull_ohm << "\nstates_checked = " << check.states.size()
            << "\nliberty_disagreements = " << check.liberty_disagreements
            << "\nverilog_disagreements = " << check.verilog_disagreements << "\n";
    for (const auto& state : check.states) {
        std::string outputs;
        for (const auto& output : state.outputs) {
            char text[256];
            std::snprintf(text, sizeof text, "%s%s %.7g V up, %.7g V down: %s (Liberty %s, Verilog %s)",
                          outputs.empty() ? "" : "; ", output.output.c_str(), output.pulled_up, output.pulled_down,
                          proof::drive_text(output.transistors).c_str(),
                          proof::drive_text(output.liberty).c_str(),
                          proof::drive_text(output.verilog).c_str());
            outputs += text;
            summary << "\n[[output]]\ncell = " << quoted_text(state.cell) << "\nstate = "
                    << quoted_text(characterise::state_text(state.state)) << "\npin = " << quoted_text(output.output)
                    << "\npulled_up_V = " << output.pulled_up << "\npulled_down_V = " << output.pulled_down
                    << "\ntransistors = \"" << proof::drive_text(output.transistors) << "\"\nliberty = \""
                    << proof::drive_text(output.liberty) << "\"\nverilog = \""
                    << proof::drive_text(output.verilog) << "\"\n";
        }
        const char* mark = state.liberty_differs && state.verilog_differs ? "  <- Liberty and Verilog differ"
                           : state.liberty_differs                       ? "  <- Liberty differs"
                           : state.verilog_differs                       ? "  <- Verilog differs"
                                                                         : "";
        std::fprintf(stderr, "  %-28s %-16s %s%s\n", state.cell.c_str(),
                     characterise::state_text(state.state).c_str(), outputs.c_str(), mark);
    }
    fs::create_directories(out);
    write_text(out / "logic_check.toml", summary.str());

    figure("liberty_disagreements", check.liberty_disagreements);
    figure("verilog_disagreements", check.verilog_disagreements);
    figure("states_checked", static_cast<double>(check.states.size()));
    return 0;
}

std::vector<std::string> strings(const toml::table& entry, const std::string& key, const fs::path& file) {
    const toml::array* array = entry.get_as<toml::array>(key);
    if (!array) throw Error(at_line(file.string(), static_cast<int>(entry.source().begin.line)) + ": no list " + key);
    std::vector<std::string> out;
    for (const auto& item : *array) {
        auto value = item.value<std::string>();
        if (!value) throw Error(at_line(file.string(), static_cast<int>(item.source().begin.line)) + ": bad entry in " + key);
        out.push_back(*value);
    }
    return out;
}

// Wall and CPU time (this process and its finished ngspice and Magic runs) of each part of a
// run list, printed as one table once the list is done.
class PartClock {
public:
    template <class Run>
    void time(const std::string& name, Run&& run) {
        const double wall = wall_seconds();
        const double cpu = own_cpu_seconds() + children_cpu_seconds();
        run();
        parts_.push_back({name, wall_seconds() - wall, own_cpu_seconds() + children_cpu_seconds() - cpu});
    }

    void print() const {
        double wall = 0, cpu = 0;
        std::fprintf(stderr, "run list parts (%d cores):\n", spice::available_cores());
        for (const auto& part : parts_) {
            std::fprintf(stderr, "  %-44s %7.1f s wall %8.1f s CPU\n", part.name.c_str(), part.wall, part.cpu);
            wall += part.wall;
            cpu += part.cpu;
        }
        std::fprintf(stderr, "  %-44s %7.1f s wall %8.1f s CPU\n", "all", wall, cpu);
    }

private:
    struct Part {
        std::string name;
        double wall = 0;
        double cpu = 0;
    };
    std::vector<Part> parts_;
};

int run_all(const Common& common, const fs::path& runlist, bool libraries_only) {
    toml::table document;
    try {
        document = toml::parse_file(runlist.string());
    } catch (const toml::parse_error& error) {
        throw Error(at_line(runlist.string(), static_cast<int>(error.source().begin.line)) + ": "
                    + std::string(error.description()));
    }
    const toml::array* kits = document.get_as<toml::array>("kit");
    const toml::array* libraries = document.get_as<toml::array>("library");
    if ((!kits || kits->empty()) && (!libraries || libraries->empty()))
        throw Error(runlist.string() + ": no [[kit]] or [[library]] entries");
    PartClock clock;
    if (kits && !libraries_only) for (const auto& node : *kits) {
        const toml::table* entry = node.as_table();
        auto name = entry ? (*entry)["name"].value<std::string>() : std::nullopt;
        const toml::array* corners = entry ? entry->get_as<toml::array>("study_corners") : nullptr;
        if (!name || !corners) {
            throw Error(at_line(runlist.string(), static_cast<int>(node.source().begin.line))
                        + ": a [[kit]] needs name and study_corners");
        }
        Kit kit = load_kit(*name, common.root);
        clock.time(kit.name + " extraction and ladder", [&] {
            run_extract(common, kit, {});
            run_ladder(common, kit, {}, {}, "");
        });
        for (const auto& corner : *corners) {
            auto corner_name = corner.value<std::string>();
            if (!corner_name) throw Error(at_line(runlist.string(), static_cast<int>(corner.source().begin.line)) + ": bad corner");
            clock.time(kit.name + " study " + *corner_name, [&] { run_study(common, kit, *corner_name, {}, {}, {}); });
        }
    }
    if (libraries) for (const auto& node : *libraries) {
        const toml::table* entry = node.as_table();
        const std::string where = at_line(runlist.string(), static_cast<int>(node.source().begin.line));
        auto kit_name = entry ? (*entry)["kit"].value<std::string>() : std::nullopt;
        auto name = entry ? (*entry)["name"].value<std::string>() : std::nullopt;
        if (!kit_name || !name) throw Error(where + ": a [[library]] needs kit, name, corners and cells");
        Kit kit = load_kit(*kit_name, common.root);
        if (!fs::exists(default_wire_file(common, kit)))
            clock.time(kit.name + " extraction", [&] { run_extract(common, kit, {}); });
        CharRequest request;
        request.name = *name;
        request.cells = strings(*entry, "cells", runlist);
        if (request.cells.empty()) throw Error(where + ": no cells");
        for (const auto& corner : strings(*entry, "corners", runlist)) {
            request.corner = corner;
            clock.time(kit.name + " library " + *name + " " + corner, [&] { run_char(common, kit, request); });
        }
    }
    clock.print();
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
    std::string kit_name, corner, header, wire_path, out, runlist, root, from, run, cells, library_name, cache;
    std::string library_dir, library_run, study_dir, study_run, bus_dir, bus_run, bus_from, bus_signoff_run;
    int jobs = 0, grid = 0, max_rounds = 0;
    bool no_refine = false, libraries_only = false;
    std::string lane_cell, plain_dir, receiver, sta_file, deck, points;
    std::vector<std::string> holds;
    std::vector<std::string> bus_levels;
    double period = 0, slew = 0, load = 0;
    int cycles = 6;
    described.add_options()
        ("kit", po::value(&kit_name), "kit name (kits/NAME.toml)")
        ("corner", po::value(&corner), "study corner")
        ("header", po::value(&header), "corner file with models, .temp and vdd (signoff's header)")
        ("wire", po::value(&wire_path), "wire file from extract")
        ("out", po::value(&out), "output folder")
        ("jobs", po::value(&jobs), "ngspice runs at once (default: the cores)")
        ("root", po::value(&root), "project root (default: the current folder)")
        ("cache", po::value(&cache), "result cache (default: build/cache)")
        ("runlist", po::value(&runlist), "run list for all")
        ("from", po::value(&from), "signoff folder of a study configuration (report)")
        ("run", po::value(&run), "the run that made the figures, as the report names it")
        ("library", po::value(&library_dir), "folder of a whole-library char run (report-liberty)")
        ("library-run", po::value(&library_run), "the run that wrote that library")
        ("study", po::value(&study_dir), "study folder at the corner's supply (report-liberty)")
        ("study-run", po::value(&study_run), "the run that made that study")
        ("bus", po::value(&bus_dir), "folder of the three-state library's char run (report-liberty)")
        ("bus-run", po::value(&bus_run), "the run that wrote that library")
        ("bus-from", po::value(&bus_from), "signoff folder of the three-state sample (report-liberty)")
        ("bus-signoff-run", po::value(&bus_signoff_run), "the run that made that signoff folder")
        ("cells", po::value(&cells), "cells to characterise, comma-separated (default: the whole library)")
        ("name", po::value(&library_name), "library name, build/KIT/NAME (default: library)")
        ("grid", po::value(&grid), "points of each index before refinement (default: the kit's)")
        ("no-refine", po::bool_switch(&no_refine), "keep the first grid and simulate no interval centre")
        ("libraries", po::bool_switch(&libraries_only), "all: only the [[library]] entries of the run list")
        ("max-rounds", po::value(&max_rounds), "refinement rounds before a cell is left out (default 6)")
        ("deck", po::value(&deck), "disable-check: the second deck's template")
        ("points", po::value(&points), "disable-check: CELL:first, CELL:top or CELL:between, comma-separated")
        ("cell", po::value(&lane_cell), "lane-power: the cell that toggles; two-lane-bus: the bus lane")
        ("period", po::value(&period), "lane-power: input period (s)")
        ("slew", po::value(&slew), "lane-power, two-lane-bus: input slew between the kit's slew thresholds (s)")
        ("load", po::value(&load), "lane-power: load on the output (F)")
        ("cycles", po::value(&cycles), "lane-power: cycles simulated, the first left out of the average (default 6)")
        ("hold", po::value(&holds), "lane-power: PIN=0 or PIN=1, a side input held at that level (repeatable)")
        ("bus-level", po::value(&bus_levels), "lane-power: 0 or 1, the floating output held at that level by the bus")
        ("plain", po::value(&plain_dir), "two-lane-bus: library folder of the receiver")
        ("receiver", po::value(&receiver), "two-lane-bus: the cell whose input is on the net")
        ("sta", po::value(&sta_file), "two-lane-bus: what sta/two_lane_bus.tcl printed");
    po::positional_options_description positional;
    positional.add("runlist", 1);

    try {
        po::variables_map parsed;
        po::store(po::command_line_parser(argc - 1, argv + 1).options(described).positional(positional).run(), parsed);
        po::notify(parsed);

        Common common;
        if (!root.empty()) common.root = fs::absolute(root);
        if (!cache.empty()) common.cache = fs::absolute(cache);
        common.jobs = jobs > 0 ? jobs : spice::available_cores();

        if (verb == "all") {
            if (runlist.empty()) throw Error("all needs a run list, e.g. runs/ci.toml");
            return finished(run_all(common, runlist, libraries_only));
        }
        if (kit_name.empty() && verb != "sample") throw Error(verb + " needs --kit");
        Kit kit = verb == "sample" ? Kit{} : load_kit(kit_name, common.root);
        if (verb == "extract") return finished(run_extract(common, kit, out));
        if (verb == "ladder") {
            std::string models = header.empty() ? std::string() : ".include " + fs::absolute(header).string();
            return finished(run_ladder(common, kit, wire_path, out, models));
        }
        if (verb == "study") {
            if (corner.empty()) throw Error("study needs --corner (one of the kit's study corners)");
            return finished(run_study(common, kit, corner, wire_path, out, header));
        }
        if (verb == "char") {
            if (corner.empty()) throw Error("char needs --corner (one of the kit's Liberty corners)");
            if (parsed.count("grid") && (grid < 2 || grid > 24))
                throw Error("--grid " + std::to_string(grid) + ": an index needs 2 to 24 points");
            if (parsed.count("max-rounds") && max_rounds < 1)
                throw Error("--max-rounds " + std::to_string(max_rounds) + ": at least one round is needed");
            CharRequest request;
            request.corner = corner;
            request.wire = wire_path;
            request.out = out;
            request.grid = grid;
            request.max_rounds = max_rounds;
            request.refine = !no_refine;
            if (!library_name.empty()) request.name = library_name;
            std::stringstream list(cells);
            for (std::string cell; std::getline(list, cell, ',');)
                if (!cell.empty()) request.cells.push_back(cell);
            return finished(run_char(common, kit, request));
        }
        if (verb == "report") {
            if (from.empty() || run.empty()) throw Error("report needs --from and --run");
            fs::path reports = out.empty() ? common.root / "doc" / "reports" : fs::path(out);
            report::write_study_report(kit, from, run, reports);
            std::fprintf(stderr, "wrote %s\n", (reports / ("study_" + kit.name + ".md")).string().c_str());
            return 0;
        }
        if (verb == "energy-check") {
            if (corner.empty() || library_dir.empty()) throw Error("energy-check needs --corner and --library");
            const Corner& at = kit.library_corner(corner);
            const fs::path file = liberty::library_file(fs::path(library_dir) / "lib" / at.name);
            const auto library = liberty::read_library(file);
            const auto line = wire::read_wire_file(wire_path.empty() ? default_wire_file(common, kit) : fs::path(wire_path));
            const fs::path runs = out.empty() ? fs::path(library_dir) / "energy" / at.name : fs::path(out);
            const std::string corner_text = header.empty() ? kit_corner_text(kit, at) : read_text(header);
            const auto check = proof::check_energies(kit, at, line, library, corner_text, common.root / "decks",
                                                     pool_options(common, runs));
            std::fprintf(stderr, "%s: %d energies of %zu cells against the v i deck, %d decks (%d cached)\n",
                         file.string().c_str(), check.points, library.cells.size(), check.runs, check.cached);
            std::ostringstream summary;
            summary << "library = \"" << file.string() << "\"\npoints = " << check.points << "\n";
            for (const auto& [name, worst] : {std::pair{"internal_rise", check.internal_rise},
                                              {"internal_fall", check.internal_fall}, {"hidden_rise", check.hidden_rise},
                                              {"hidden_fall", check.hidden_fall}, {"disable_rise", check.disable_rise},
                                              {"disable_fall", check.disable_fall}}) {
                if (worst.error_of_bound < 0) {
                    std::fprintf(stderr, "  %s: no energy of this class in the library\n", name);
                    continue;
                }
                summary << "\n[" << name << "]\nerror_of_bound = " << worst.error_of_bound << "\nwritten_J = "
                        << worst.value << "\nvi_J = " << worst.reference << "\nwhere = \"" << worst.where << "\"\n";
                std::fprintf(stderr, "  %s: worst %.3g of its bound, %.4g fJ written against %.4g fJ (%s)\n", name,
                             worst.error_of_bound, worst.value * 1e15, worst.reference * 1e15, worst.where.c_str());
                figure(std::string(name) + "_error_of_bound", worst.error_of_bound);
            }
            fs::create_directories(runs);
            write_text(runs / "energy_check.toml", summary.str());
            return finished(0);
        }
        if (verb == "logic-check") {
            if (corner.empty() || library_dir.empty() || out.empty())
                throw Error("logic-check needs --corner, --library and --out");
            return finished(run_logic_check(common, kit, corner, library_dir, header, out));
        }
        if (verb == "cap-check") {
            if (corner.empty() || library_dir.empty() || out.empty())
                throw Error("cap-check needs --corner, --library and --out");
            return finished(run_cap_check(common, kit, corner, library_dir, wire_path, header, out));
        }
        if (verb == "disable-check") {
            if (corner.empty() || library_dir.empty() || deck.empty() || points.empty() || out.empty())
                throw Error("disable-check needs --corner, --library, --deck, --points and --out");
            return finished(run_disable_check(common, kit, corner, library_dir, deck, points, header, out));
        }
        if (verb == "lane-power") {
            if (corner.empty() || library_dir.empty() || lane_cell.empty() || !parsed.count("period") ||
                !parsed.count("slew") || !parsed.count("load"))
                throw Error("lane-power needs --corner, --library, --cell, --period, --slew and --load");
            const Corner& at = kit.library_corner(corner);
            const auto cell = proof::written_cell(library_dir, at, lane_cell, proof::parse_holds(holds),
                                                  proof::parse_bus(bus_levels));
            proof::Toggling toggling;
            toggling.period_s = period;
            toggling.slew_s = slew;
            toggling.load_farad = load;
            toggling.cycles = cycles;
            const fs::path runs = out.empty() ? fs::path(library_dir) / "lane_power" / at.name : fs::path(out);
            bool cached = false;
            const auto power = proof::lane_power(kit, at, cell, toggling, common.root / "decks",
                                                 pool_options(common, runs), &cached);
            std::string held;
            for (const auto& hold : cell.holds) held += ", " + hold.pin + (hold.high ? " at 1" : " at 0");
            if (cell.bus) held += ", " + cell.output + (*cell.bus ? " on the bus at 1" : " on the bus at 0");
            std::fprintf(stderr, "%s %s: %s to %s%s, %d cycles of %.4g ns, %.4g ns slew, %.4g fF load: %.6g uW%s\n",
                         cell.name.c_str(), at.name.c_str(), cell.input.c_str(), cell.output.c_str(), held.c_str(),
                         cycles, period * 1e9, slew * 1e9, load * 1e15, power.power_w * 1e6, cached ? " (cached)" : "");
            figure("spice_power_W", power.power_w);
            figure("spice_low_V", power.low_v);
            figure("spice_high_V", power.high_v);
            figure("spice_vdd_V", at.vdd);
            return finished(0);
        }
        if (verb == "two-lane-bus") {
            if (corner.empty() || library_dir.empty() || plain_dir.empty() || lane_cell.empty() || receiver.empty() ||
                !parsed.count("slew") || sta_file.empty() || out.empty())
                throw Error("two-lane-bus needs --corner, --library, --plain, --cell, --receiver, --slew, --sta and --out");
            return finished(run_two_lane_bus(common, kit, corner, library_dir, plain_dir, lane_cell, receiver, slew,
                                             sta_file, header, out));
        }
        if (verb == "sample") {
            if (from.empty() || cells.empty() || out.empty()) throw Error("sample needs --from LIB, --cells and --out");
            auto library = liberty::read_library(from);
            std::vector<liberty::Cell> kept;
            std::stringstream list(cells);
            for (std::string name; std::getline(list, name, ',');) kept.push_back(liberty::cell_named(library, name));
            library.cells = kept;
            library.comment = "Generated by farwire sample from " + fs::path(from).filename().string() +
                              (run.empty() ? std::string() : ", " + run) + "; " + std::to_string(kept.size()) +
                              " cells of the library, not the library";
            liberty::write_library(out, library);
            return 0;
        }
        if (verb == "report-power") {
            if (corner.empty() || library_dir.empty() || library_run.empty() || from.empty() || run.empty() ||
                bus_dir.empty() || bus_run.empty() || bus_from.empty() || bus_signoff_run.empty())
                throw Error("report-power needs --corner, --library, --library-run, --from, --run, --bus, --bus-run, "
                            "--bus-from and --bus-signoff-run");
            fs::path reports = out.empty() ? common.root / "doc" / "reports" : fs::path(out);
            report::write_power_report(kit, kit.library_corner(corner),
                                       {library_dir, library_run, from, run, bus_dir, bus_run, bus_from, bus_signoff_run},
                                       reports);
            std::fprintf(stderr, "wrote %s\n", (reports / ("power_" + kit.name + ".md")).string().c_str());
            return 0;
        }
        if (verb == "report-liberty") {
            if (corner.empty() || library_dir.empty() || library_run.empty() || from.empty() || run.empty() ||
                study_dir.empty() || study_run.empty() || bus_dir.empty() || bus_run.empty() || bus_from.empty() ||
                bus_signoff_run.empty())
                throw Error("report-liberty needs --corner, --library, --library-run, --from, --run, --study, --study-run, "
                            "--bus, --bus-run, --bus-from and --bus-signoff-run");
            const report::LibertyRuns runs{library_dir, library_run, from, run, study_dir, study_run,
                                           bus_dir, bus_run, bus_from, bus_signoff_run};
            fs::path reports = out.empty() ? common.root / "doc" / "reports" : fs::path(out);
            report::write_liberty_report(kit, kit.library_corner(corner), runs, reports);
            std::fprintf(stderr, "wrote %s\n", (reports / ("liberty_" + kit.name + ".md")).string().c_str());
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
