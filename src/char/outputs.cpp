#include "char/outputs.hpp"

#include <chrono>
#include <cstdio>
#include <ctime>
#include <sstream>
#include <system_error>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/writer.hpp"
#include "verilog/model.hpp"

namespace farwire::characterise {

namespace fs = std::filesystem;

namespace {

std::string summary_name(const std::string& corner) {
    return "char_" + corner + ".toml";
}

std::string now_text() {
    const std::time_t now = std::chrono::system_clock::to_time_t(std::chrono::system_clock::now());
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%dT%H:%M:%SZ", std::gmtime(&now));
    return text;
}

void clear(const fs::path& path) {
    std::error_code error;
    fs::remove_all(path, error);
    if (error) throw Error(path.string() + ": cannot remove: " + error.message());
}

void make_folder(const fs::path& path) {
    std::error_code error;
    fs::create_directories(path, error);
    if (error) throw Error(path.string() + ": cannot create folder: " + error.message());
}

// Moves from onto to, replacing what stood there
void move(const fs::path& from, const fs::path& to) {
    clear(to);
    make_folder(to.parent_path());
    std::error_code error;
    fs::rename(from, to, error);
    if (error) throw Error(from.string() + ": cannot move to " + to.string() + ": " + error.message());
}

std::string summary_text(const Kit& kit, const Corner& corner, const Result& result) {
    std::ostringstream summary;
    const auto& ranges = result.ranges;
    summary << "kit = " << toml_quoted(kit.name) << "\ncorner = " << toml_quoted(corner.name)
            << "\nstatus = \"finished\"\nfinished = " << toml_quoted(now_text())
            << "\nlibrary = " << toml_quoted(result.library.name) << "\ncells_written = " << result.library.cells.size()
            << "\ncells_left_out = " << result.cells.size() - result.library.cells.size()
            << "\nseconds = " << number_text(result.seconds) << "\nruns = " << result.runs << "\ncached = " << result.cached
            << "\ntransients = " << result.transients << "\ncpu_seconds = " << number_text(result.cpu_seconds)
            << "\nslew_min_s = " << number_text(ranges.slew_min) << "\nslew_max_s = " << number_text(ranges.slew_max)
            << "\nslowest_lane_slew_s = " << number_text(ranges.slowest_lane_slew)
            << "\nslowest_lane = " << toml_quoted(ranges.slowest_lane)
            << "\nlane_load_max_F = " << number_text(ranges.lane_load_max)
            << "\ndriver_load_max_F = " << number_text(ranges.driver_load_max)
            << "\nbus_lanes = " << kit.library.bus_lanes
            << "\nbus_lane_load_max_F = " << number_text(ranges.bus_lane_load_max)
            << "\nbus_driver_load_max_F = " << number_text(ranges.bus_driver_load_max) << "\n";
    for (const auto& cell : result.cells)
        summary << "\n[[cell]]\nname = " << toml_quoted(cell.name) << "\nslews = " << cell.slews
                << "\nloads = " << cell.loads << "\nrounds = " << cell.rounds << "\ntransients = " << cell.transients
                << (cell.worst_centre_pct ? "\nworst_centre_pct_of_bound = " + number_text(*cell.worst_centre_pct) : "")
                << (cell.disable_slews ? "\ndisable_slews = " + std::to_string(cell.disable_slews) +
                                             "\ndisable_rounds = " + std::to_string(cell.disable_rounds)
                                       : "")
                << (cell.worst_disable_centre_pct
                        ? "\nworst_disable_centre_pct_of_bound = " + number_text(*cell.worst_disable_centre_pct)
                        : "")
                << "\nleft_out = " << toml_quoted(cell.left_out) << "\n";
    for (const auto& pass : result.passes)
        summary << "\n[[pass]]\nname = " << toml_quoted(pass.name) << "\nprocesses = " << pass.processes
                << "\ncached = " << pass.cached << "\ntransients = " << pass.transients
                << "\nwall_seconds = " << number_text(pass.wall_seconds)
                << "\ncpu_seconds = " << number_text(pass.cpu_seconds) << "\n";
    return summary.str();
}

// Verilog models in the folder that no finished result holds
std::vector<fs::path> orphan_models(const fs::path& out_dir) {
    const fs::path verilog = out_dir / "verilog";
    std::vector<fs::path> orphans;
    std::error_code error;
    if (!fs::is_directory(verilog, error)) return orphans;
    const auto held = written_cells(out_dir);
    for (const auto& entry : fs::directory_iterator(verilog))
        if (entry.path().extension() == ".v" && !held.count(entry.path().stem().string()))
            orphans.push_back(entry.path());
    return orphans;
}

}  // namespace

toml::table read_summary(const fs::path& path) {
    try {
        return toml::parse(read_text(path), path.string());
    } catch (const toml::parse_error& failure) {
        throw Error(at_line(path.string(), static_cast<int>(failure.source().begin.line)) + ": " +
                    std::string(failure.description()));
    }
}

bool finished(const toml::table& summary) {
    return summary["status"].value_or(std::string("finished")) == "finished";
}

std::string toml_quoted(const std::string& text) {
    std::string out = "\"";
    for (const char c : text) {
        switch (c) {
            case '"': out += "\\\""; break;
            case '\\': out += "\\\\"; break;
            case '\n': out += "\\n"; break;
            case '\t': out += "\\t"; break;
            case '\r': out += "\\r"; break;
            default:
                if (static_cast<unsigned char>(c) < 0x20 || c == 0x7f) {
                    char escaped[8];
                    std::snprintf(escaped, sizeof escaped, "\\u%04x", static_cast<unsigned char>(c));
                    out += escaped;
                } else {
                    out += c;
                }
        }
    }
    return out + "\"";
}

std::set<std::string> written_cells(const fs::path& out_dir) {
    std::set<std::string> cells;
    std::error_code error;
    if (!fs::is_directory(out_dir, error)) return cells;
    for (const auto& entry : fs::directory_iterator(out_dir)) {
        const std::string name = entry.path().filename().string();
        if (name.rfind("char_", 0) != 0 || entry.path().extension() != ".toml") continue;
        const toml::table summary = read_summary(entry.path());
        if (!finished(summary)) continue;
        const toml::array* listed = summary["cell"].as_array();
        if (!listed) continue;
        for (const auto& node : *listed) {
            const toml::table* cell = node.as_table();
            const auto cell_name = cell ? (*cell)["name"].value<std::string>() : std::nullopt;
            if (!cell_name)
                throw Error(at_line(entry.path().string(), static_cast<int>(node.source().begin.line)) +
                            ": a [[cell]] without a name");
            if ((*cell)["left_out"].value_or(std::string()).empty()) cells.insert(*cell_name);
        }
    }
    return cells;
}

void write_outputs(const Kit& kit, const Corner& corner, const wire::PerLength& wire, const Result& result,
                   const Options& options) {
    if (result.library.cells.empty()) {
        std::string message = "no cell of the library settled, so nothing was written:";
        for (const auto& cell : result.cells) message += "\n  " + cell.name + " left out: " + cell.left_out;
        throw Error(message);
    }

    // staging
    const fs::path staging = options.out_dir / ".staging" / corner.name;
    clear(staging);
    make_folder(staging / "lib");
    make_folder(staging / "netlists");
    make_folder(staging / "verilog");
    liberty::write_library(staging / "lib" / (result.library.name + ".lib"), result.library);
    const auto all = library_cells(kit, wire);
    for (const auto& cell : result.library.cells) {
        const auto spec = pick_cells(all, {cell.name}).front();
        write_text(staging / "netlists" / (cell.name + ".sp"),
                   "* " + cell.name + ", written by farwire char\n" + spec.netlist);
        verilog::write_verilog_model(staging / "verilog" / (cell.name + ".v"), cell);
    }
    write_text(staging / "summary.toml", summary_text(kit, corner, result));

    // swap in
    move(staging / "lib", options.out_dir / "lib" / corner.name);
    move(staging / "netlists", options.out_dir / "netlists" / corner.name);
    make_folder(options.out_dir / "verilog");
    for (const auto& entry : fs::directory_iterator(staging / "verilog"))
        fs::rename(entry.path(), options.out_dir / "verilog" / entry.path().filename());
    fs::rename(staging / "summary.toml", options.out_dir / summary_name(corner.name));
    for (const auto& orphan : orphan_models(options.out_dir)) fs::remove(orphan);
    clear(options.out_dir / "earlier" / corner.name);
    clear(options.out_dir / ".staging");
}

fs::path record_failure(const Kit& kit, const Corner& corner, const Options& options, const std::string& error) {
    const fs::path summary = options.out_dir / summary_name(corner.name);
    const fs::path lib = options.out_dir / "lib" / corner.name;
    const fs::path netlists = options.out_dir / "netlists" / corner.name;
    const fs::path earlier = options.out_dir / "earlier" / corner.name;
    clear(options.out_dir / ".staging" / corner.name);

    // the earlier result, moved whole
    std::error_code missing;
    const bool had_result = fs::exists(lib, missing) || fs::exists(netlists, missing) ||
                            (fs::exists(summary, missing) && finished(read_summary(summary)));
    if (had_result) {
        clear(earlier);
        make_folder(earlier);
        if (fs::exists(lib, missing)) move(lib, earlier / "lib");
        if (fs::exists(netlists, missing)) move(netlists, earlier / "netlists");
        if (fs::exists(summary, missing)) fs::rename(summary, earlier / summary_name(corner.name));
        for (const auto& orphan : orphan_models(options.out_dir)) move(orphan, earlier / "verilog" / orphan.filename());
    }
    const bool has_earlier = fs::exists(earlier, missing);

    make_folder(options.out_dir);
    write_text(summary, "kit = " + toml_quoted(kit.name) + "\ncorner = " + toml_quoted(corner.name) +
                            "\nstatus = \"failed\"\nfailed = " + toml_quoted(now_text()) +
                            "\nerror = " + toml_quoted(error) +
                            "\nearlier = " + toml_quoted(has_earlier ? "earlier/" + corner.name : "") + "\n");
    return has_earlier ? earlier : fs::path();
}

}  // namespace farwire::characterise
