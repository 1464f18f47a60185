#include "proof/disable_check.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <thread>

#include "char/logic.hpp"
#include "char/outputs.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "proof/lane_power.hpp"
#include "spice/stop.hpp"

namespace farwire::proof {

using characterise::Function;
using characterise::State;
using characterise::every_state;
using characterise::others;
using characterise::toml_quoted;

namespace fs = std::filesystem;

namespace {

// The ramp starts once the operating point has held for this long, so that the current before
// the edge is read off a flat stretch of the waveform.
constexpr double edge_start_s = 0.3e-9;
// After the ramp, time for the current to fall: a lane's line drains into the held pin for
// some hundreds of ps after its driver has turned off (676 ps at 2.88 mm).
constexpr double tail_s = 4e-9;
// Samples at most 1 ps apart, and a hundredth of the ramp on fast edges
constexpr double longest_step_s = 1e-12;
constexpr double shortest_step_s = 0.05e-12;
// A driver that is on sends hundreds of uA into the held pin
constexpr double least_current_a = 1e-6;
constexpr double settled_share = 1e-3;

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

std::string sides_text(const std::map<std::string, bool>& sides) {
    std::string text;
    for (const auto& [pin, level] : sides) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text.empty() ? "no other input" : text;
}

std::string shell_quoted(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

// Lines of a cell's three_state_disable groups and of their delay tables
struct GroupLines {
    int cell = 0;
    std::vector<int> disables;          // timing groups
    std::map<std::string, int> tables;  // cell_rise, cell_fall of the first one
};

GroupLines lines_of(const fs::path& file, const std::string& cell_name) {
    std::ifstream in(file);
    if (!in) throw Error(file.string() + ": cannot be read");
    const auto library = liberty::syntax::parse(in, file.string(), false);
    GroupLines lines;
    for (const auto* cell : liberty::syntax::all_of(library, "cell")) {
        if (cell->values.empty() || cell->values.front().text != cell_name) continue;
        lines.cell = cell->line;
        for (const auto* pin : liberty::syntax::all_of(*cell, "pin"))
            for (const auto* timing : liberty::syntax::all_of(*pin, "timing")) {
                const auto* type = liberty::syntax::one_of(*timing, "timing_type", file.string());
                if (!type || type->values.empty() || type->values.front().text != "three_state_disable") continue;
                lines.disables.push_back(timing->line);
                if (lines.disables.size() > 1) continue;
                for (const char* table : {"cell_rise", "cell_fall"})
                    if (const auto* group = liberty::syntax::one_of(*timing, table, file.string()))
                        lines.tables[table] = group->line;
            }
    }
    return lines;
}

// The state of the other inputs in which the output starts at `level` before the input's edge
// that turns it off; false where there is none
bool side_state(const Function& function, const Function& three_state, const std::vector<std::string>& inputs,
                const std::string& input, bool input_rises, bool level, State& found) {
    for (State state : every_state(others(inputs, input))) {
        State before = state, after = state;
        before[input] = !input_rises;
        after[input] = input_rises;
        if (!three_state(before) && three_state(after) && function(before) == level) {
            found = state;
            return true;
        }
    }
    return false;
}

std::vector<double> first_numbers(const std::string& line) {
    std::vector<double> values;
    std::istringstream in(line);
    for (std::string word; in >> word;) {
        char* end = nullptr;
        const double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0') return {};
        values.push_back(value);
    }
    return values;
}

std::string first_error_line(const fs::path& log) {
    std::ifstream in(log);
    std::string line, first;
    while (std::getline(in, line)) {
        std::string lower = line;
        std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
        if (lower.find("error") != std::string::npos) return line;
        if (first.empty() && !line.empty()) first = line;
    }
    return first.empty() ? "(empty log)" : first;
}

// The deck's values for one point
std::map<std::string, std::string> deck_values(const DisableEntry& entry, const liberty::Cell& cell,
                                               const liberty::Header& header, const DisableSetup& setup,
                                               const fs::path& netlist, const std::vector<std::string>& ports,
                                               const fs::path& waves) {
    const double vdd = setup.vdd;
    const double lower = entry.input_rises ? header.slew_lower_rise : header.slew_lower_fall;
    const double upper = entry.input_rises ? header.slew_upper_rise : header.slew_upper_fall;
    const double ramp = disable_ramp_s(entry.slew, lower, upper, header.slew_derate);
    const double step = std::clamp(ramp / 100, shortest_step_s, longest_step_s);
    const double stop = edge_start_s + ramp + tail_s;

    // every port of the subckt, by what the Liberty says it is
    std::string sources;
    for (const auto& port : ports) {
        std::string value;
        if (port == entry.output) continue;
        if (port == entry.input) {
            const std::string from = entry.input_rises ? "0" : number_text(vdd);
            const std::string to = entry.input_rises ? number_text(vdd) : "0";
            sources += "vedge " + port + " 0 pwl(0 " + from + " " + number_text(edge_start_s) + " " + from + " " +
                       number_text(edge_start_s + ramp) + " " + to + ")\n";
            continue;
        }
        const auto side = entry.sides.find(port);
        if (side != entry.sides.end()) {
            value = side->second ? number_text(vdd) : "0";
        } else {
            const auto pg_pin = std::find_if(cell.pg_pins.begin(), cell.pg_pins.end(),
                                             [&](const liberty::PgPin& pin) { return pin.name == port; });
            if (pg_pin == cell.pg_pins.end())
                throw Error(netlist.string() + ": port " + port + " of " + entry.cell +
                            " is neither a pin nor a pg_pin of the Liberty's cell");
            if (pg_pin->type == "primary_power" || pg_pin->type == "nwell") value = number_text(vdd);
            else if (pg_pin->type == "primary_ground" || pg_pin->type == "pwell") value = "0";
            else throw Error("cell " + entry.cell + ": pg_pin " + port + " of type '" + pg_pin->type + "' has no level");
        }
        sources += "v" + port + " " + port + " 0 dc " + value + "\n";
    }
    std::string port_list;
    for (const auto& port : ports) port_list += (port_list.empty() ? "" : " ") + port;

    return {{"TITLE", entry.cell + ": " + entry.input + (entry.input_rises ? " rising" : " falling") + " over " +
                          number_text(entry.slew) + " s, " + (entry.zero_to_z ? "0 to Z" : "1 to Z") + ", " +
                          sides_text(entry.sides)},
            {"HEADER", fs::absolute(setup.header).string()},
            {"NETLIST", fs::absolute(netlist).string()},
            {"SOURCES", sources},
            {"PORTS", port_list},
            {"CELL", entry.cell},
            {"OUTPUT", entry.output},
            {"MID", number_text(0.5 * vdd)},
            {"STEP", number_text(step)},
            {"STOP", number_text(stop)},
            {"WAVES", waves.string()},
            {"INPUT", entry.input}};
}

struct Run {
    fs::path folder;
    std::string deck;
    double level = 0;
};

void run_ngspice(const Kit& kit, const Run& run) {
    fs::create_directories(run.folder);
    write_text(run.folder / "deck.sp", run.deck);
    std::string init;
    for (const auto& line : kit.spiceinit) init += line + "\n";
    if (!init.empty()) write_text(run.folder / ".spiceinit", init);
    if (!kit.spiceinit_copy.empty()) {
        std::error_code error;
        fs::copy_file(kit.spiceinit_copy, run.folder / ".spiceinit", fs::copy_options::overwrite_existing, error);
        if (error) throw Error(kit.spiceinit_copy + ": cannot be copied to " + run.folder.string() + ": " + error.message());
    }
    std::string environment;
    for (const auto& [name, value] : kit.env) environment += name + "=" + shell_quoted(value) + " ";
    const int status = spice::run_shell("cd " + shell_quoted(run.folder.string()) + " && " + environment +
                                        "ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null");
    if (spice::stop_requested())
        throw spice::Stopped(spice::stop_signal(), "ngspice in " + run.folder.string() + " stopped, its waves not read");
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error((run.folder / "deck.sp").string() + ": ngspice failed: " + first_error_line(run.folder / "ngspice.log"));
}

}  // namespace

namespace {

double error_over(double measured, double written, double bound) {
    if (!std::isfinite(measured) || !std::isfinite(written))
        throw Error("disable delay " + number_text(measured) + " s against " + number_text(written) + " s written");
    return std::fabs(measured - written) / bound;
}

}  // namespace

double disable_bound(double written) {
    return std::max(disable_bound_share * std::fabs(written), disable_bound_floor_s);
}

double disable_error_of_bound(double measured, double written) {
    return error_over(measured, written, disable_bound(written));
}

double between_bound(double measured) {
    return std::max(between_bound_share * std::fabs(measured), between_bound_floor_s);
}

double between_error_of_bound(double measured, double written) {
    return error_over(measured, written, between_bound(measured));
}

std::vector<DisableRequest> parse_disable_points(const std::string& text) {
    std::vector<DisableRequest> requests;
    std::stringstream list(text);
    for (std::string item; std::getline(list, item, ',');) {
        if (item.empty()) continue;
        const auto colon = item.rfind(':');
        const std::string cell = colon == std::string::npos ? item : item.substr(0, colon);
        const std::string at = colon == std::string::npos ? "" : item.substr(colon + 1);
        if (cell.empty() || (at != "first" && at != "top" && at != "between"))
            throw Error("--points " + item + ": not CELL:first, CELL:top or CELL:between");
        for (const auto& request : requests)
            if (request.cell == cell) throw Error("--points: cell " + cell + " is named twice");
        requests.push_back({cell, at == "first" ? SlewAt::first : at == "top" ? SlewAt::top : SlewAt::between});
    }
    if (requests.empty()) throw Error("--points names no cell");
    return requests;
}

double disable_ramp_s(double slew_index, double lower, double upper, double derate) {
    if (!(slew_index > 0) || !(upper > lower) || !(lower >= 0) || !(upper <= 1) || !(derate > 0))
        throw Error("a ramp of " + number_text(slew_index) + " s between " + number_text(lower) + " and " +
                    number_text(upper) + " of the swing with slew_derate_from_library " + number_text(derate));
    // the index times the derate is the time between the thresholds, a share upper - lower of the swing
    return slew_index * derate / (upper - lower);
}

std::vector<DisableEntry> disable_entries(const liberty::Library& library, const fs::path& file,
                                          const std::vector<DisableRequest>& requests) {
    std::vector<DisableEntry> entries;
    for (const auto& request : requests) {
        const auto cell = std::find_if(library.cells.begin(), library.cells.end(),
                                       [&](const liberty::Cell& entry) { return entry.name == request.cell; });
        if (cell == library.cells.end()) throw Error(file.string() + ": no cell " + request.cell);
        const GroupLines lines = lines_of(file, cell->name);
        const std::string where = at_line(file.string(), lines.cell) + ": cell " + cell->name;

        const liberty::Pin* output = nullptr;
        std::vector<std::string> inputs;
        for (const auto& pin : cell->pins) {
            if (pin.direction == "input") inputs.push_back(pin.name);
            if (pin.direction == "output" && !pin.three_state.empty()) {
                if (output) throw Error(where + " has more than one three-state output");
                output = &pin;
            }
        }
        if (!output) throw Error(where + " has no three-state output");
        std::vector<const liberty::Timing*> disables;
        for (const auto& timing : output->timings)
            if (timing.type == "three_state_disable") disables.push_back(&timing);
        if (disables.empty()) throw Error(where + " pin " + output->name + " has no three_state_disable group");
        if (disables.size() > 1 || lines.disables.size() > 1)
            throw Error(at_line(file.string(), lines.disables.size() > 1 ? lines.disables[1] : lines.cell) + ": cell " +
                        cell->name + " has more than one three_state_disable group, where one is checked");
        const liberty::Timing& timing = *disables.front();
        const int timing_line = lines.disables.empty() ? lines.cell : lines.disables.front();
        if (!timing.when.empty())
            throw Error(at_line(file.string(), timing_line) + ": cell " + cell->name +
                        ": a three_state_disable group with a when is not checked");

        Function function("0", inputs), three_state("0", inputs);
        try {
            function = Function(output->function, inputs);
            three_state = Function(output->three_state, inputs);
        } catch (const Error& failure) {
            throw Error(where + ": " + failure.what());
        }
        if (std::find(inputs.begin(), inputs.end(), timing.related_pin) == inputs.end())
            throw Error(at_line(file.string(), timing_line) + ": cell " + cell->name + ": related_pin '" +
                        timing.related_pin + "' is no input");
        // the edge of the related pin that turns the output off
        State any;
        const std::string& input = timing.related_pin;
        bool input_rises = true;
        if (!side_state(function, three_state, inputs, input, true, false, any) &&
            !side_state(function, three_state, inputs, input, true, true, any))
            input_rises = false;

        const liberty::Table* first_index = nullptr;
        for (const bool zero_to_z : {true, false}) {
            const char* name = zero_to_z ? "cell_rise" : "cell_fall";
            const liberty::Table& table = zero_to_z ? timing.cell_rise : timing.cell_fall;
            const auto found = lines.tables.find(name);
            const int line = found == lines.tables.end() ? timing_line : found->second;
            const std::string at = at_line(file.string(), line) + ": cell " + cell->name + " " + name;
            if (table.index_1.empty() || table.values.size() != table.index_1.size())
                throw Error(at + ": no table of the disable arc's " + (zero_to_z ? "0 to Z" : "1 to Z") + " edge");
            if (first_index && first_index->index_1 != table.index_1)
                throw Error(at + ": its slew index differs from cell_rise's");
            first_index = &table;
            DisableEntry entry;
            entry.cell = cell->name;
            entry.input = input;
            entry.output = output->name;
            entry.zero_to_z = zero_to_z;
            entry.input_rises = input_rises;
            State sides;
            if (!side_state(function, three_state, inputs, input, input_rises, !zero_to_z, sides))
                throw Error(at + ": no state of the other inputs in which " + input + " turns " + output->name +
                            " off from " + (zero_to_z ? "0" : "1"));
            entry.sides = sides;
            entry.line = line;
            for (const auto& row : table.values) {
                if (row.empty() || row.size() != table.index_2.size())
                    throw Error(at + ": a row holds " + std::to_string(row.size()) + " entries for " +
                                std::to_string(table.index_2.size()) + " loads");
                for (double value : row)
                    if (!std::isfinite(value)) throw Error(at + ": an entry is not a number");
            }
            if (request.at != SlewAt::between) {
                entry.slew_index = request.at == SlewAt::first ? 0 : table.index_1.size() - 1;
                entry.slew = table.index_1[entry.slew_index];
                entry.row = table.values[entry.slew_index];
                entries.push_back(entry);
                continue;
            }
            if (table.index_1.size() < 2)
                throw Error(at + ": one slew in the index, so there is no point between two");
            entry.between = true;
            for (std::size_t k = 0; k + 1 < table.index_1.size(); ++k)
                for (double share : between_shares) {
                    entry.slew_index = k;
                    entry.share = share;
                    entry.slew = table.index_1[k] + share * (table.index_1[k + 1] - table.index_1[k]);
                    entry.row.clear();
                    try {
                        for (double load : table.index_2) entry.row.push_back(liberty::lookup(table, entry.slew, load));
                    } catch (const Error& failure) {
                        throw Error(at + ": " + failure.what());
                    }
                    entries.push_back(entry);
                }
        }
    }
    return entries;
}

DisableWaves read_disable_waves(const std::string& text, const std::string& file) {
    DisableWaves waves;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    bool named = false;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        if (!named) {
            // the line of vector names
            if (line.find("time") == std::string::npos)
                throw Error(at_line(file, number) + ": no line of vector names starting with time");
            named = true;
            continue;
        }
        const auto values = first_numbers(line);
        if (values.size() != 3) throw Error(at_line(file, number) + ": not three numbers (time, input, current)");
        for (double value : values)
            if (!std::isfinite(value)) throw Error(at_line(file, number) + ": a value that is not finite");
        if (!waves.time.empty() && !(values[0] > waves.time.back()))
            throw Error(at_line(file, number) + ": time does not increase");
        waves.time.push_back(values[0]);
        waves.input.push_back(values[1]);
        waves.current.push_back(values[2]);
    }
    if (waves.time.size() < 2) throw Error(file + ": fewer than two samples");
    return waves;
}

double disable_value_at(const std::vector<double>& time, const std::vector<double>& y, double t) {
    if (time.size() != y.size() || time.empty() || t < time.front() || t > time.back()) return nan;
    const auto after = std::lower_bound(time.begin(), time.end(), t);
    const std::size_t k = static_cast<std::size_t>(after - time.begin());
    if (time[k] == t) return y[k];
    const double share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    return y[k - 1] + share * (y[k] - y[k - 1]);
}

double disable_crossing(const std::vector<double>& time, const std::vector<double>& y, double level, bool rising,
                        double from) {
    if (time.size() != y.size()) return nan;
    for (std::size_t k = 1; k < time.size(); ++k) {
        if (time[k] < from) continue;
        const double before = y[k - 1] - level, after = y[k] - level;
        const bool passes = rising ? (before < 0 && after >= 0) : (before > 0 && after <= 0);
        if (!passes) continue;
        const double t = time[k - 1] + (time[k] - time[k - 1]) * before / (before - after);
        if (t >= from) return t;
    }
    return nan;
}

double disable_time_above(const std::vector<double>& time, const std::vector<double>& y, double level, double from) {
    if (time.size() != y.size() || time.size() < 2) throw Error("time above a level: waves of unequal or too few samples");
    double above = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        double t0 = time[k - 1], y0 = y[k - 1] - level;
        const double t1 = time[k], y1 = y[k] - level;
        if (t1 <= from) continue;
        if (t0 < from) {
            // the part of the segment from `from` on
            y0 += (y1 - y0) * (from - t0) / (t1 - t0);
            t0 = from;
        }
        if (y0 >= 0 && y1 >= 0) above += t1 - t0;
        else if (y0 > 0 || y1 > 0) above += (t1 - t0) * std::max(y0, y1) / (std::fabs(y0) + std::fabs(y1));
    }
    return above;
}

DisableReading read_disable_delay(const DisableWaves& waves, double level, bool input_rises, double edge_start,
                                  const std::string& where) {
    DisableReading reading;
    reading.current_before = disable_value_at(waves.time, waves.current, edge_start);
    if (!std::isfinite(reading.current_before))
        throw Error(where + ": the waves do not reach the start of the edge at " + number_text(edge_start) + " s");
    if (!(std::fabs(reading.current_before) >= least_current_a))
        throw Error(where + ": " + number_text(reading.current_before) +
                    " A into the held pin before the edge, so the cell does not drive it");
    for (std::size_t k = 0; k < waves.time.size() && waves.time[k] <= edge_start; ++k)
        if (std::fabs(waves.current[k] - reading.current_before) > settled_share * std::fabs(reading.current_before))
            throw Error(where + ": the current into the held pin moves before the edge (" + number_text(waves.current[k]) +
                        " A at " + number_text(waves.time[k]) + " s, " + number_text(reading.current_before) + " A at " +
                        number_text(edge_start) + " s)");
    reading.input_crossing = disable_crossing(waves.time, waves.input, level, input_rises, 0);
    if (!std::isfinite(reading.input_crossing))
        throw Error(where + ": the input never " + (input_rises ? "rises" : "falls") + " through " + number_text(level) + " V");
    // the share of the current before the edge; it falls through a tenth
    std::vector<double> share(waves.current.size());
    for (std::size_t k = 0; k < share.size(); ++k) share[k] = waves.current[k] / reading.current_before;
    if (!std::isfinite(disable_crossing(waves.time, share, 0.1, false, edge_start)) || !(share.back() < 0.1))
        throw Error(where + ": the current into the held pin never fell to a tenth of its " +
                    number_text(reading.current_before) + " A before the edge and stayed there, by " +
                    number_text(waves.time.back()) + " s");
    reading.tenth = edge_start + disable_time_above(waves.time, share, 0.1, edge_start);
    reading.delay = reading.tenth - reading.input_crossing;
    return reading;
}

void judge_disable_point(DisablePoint& point) {
    if (point.entry.row.empty()) throw Error("cell " + point.entry.cell + ": no written entry to hold the point to");
    point.error_of_bound = -1;
    for (double written : point.entry.row) {
        const double error = point.entry.between ? between_error_of_bound(point.reading.delay, written)
                                                 : disable_error_of_bound(point.reading.delay, written);
        if (error > point.error_of_bound) {
            point.error_of_bound = error;
            point.written = written;
        }
    }
}

std::size_t worst_disable_point(const std::vector<DisablePoint>& points) {
    if (points.empty()) throw Error("no disable point measured");
    std::size_t worst = 0;
    for (std::size_t k = 1; k < points.size(); ++k)
        if (points[k].error_of_bound > points[worst].error_of_bound) worst = k;
    return worst;
}

std::string disable_edge_name(const DisableEntry& entry) {
    return entry.zero_to_z ? "0_to_z" : "1_to_z";
}

std::string disable_point_name(const DisableEntry& entry) {
    const std::string name = entry.cell + "_" + disable_edge_name(entry);
    if (!entry.between) return name;
    char share[16];
    std::snprintf(share, sizeof share, "%.1f", entry.share);
    return name + "_" + std::to_string(entry.slew_index) + "_" + share;
}

std::string fill_disable_deck(const std::string& deck, const std::map<std::string, std::string>& values,
                              const std::string& source) {
    static const std::regex name("@([A-Z_]+)@");
    std::set<std::string> used;
    std::string filled;
    auto from = deck.cbegin();
    for (std::sregex_iterator at(deck.begin(), deck.end(), name), end; at != end; ++at) {
        const std::string key = (*at)[1];
        const auto found = values.find(key);
        if (found == values.end()) throw Error(source + ": @" + key + "@ is given no value");
        filled.append(from, deck.cbegin() + at->position());
        filled += found->second;
        from = deck.cbegin() + at->position() + at->length();
        used.insert(key);
    }
    filled.append(from, deck.cend());
    for (const auto& [key, value] : values)
        if (!used.count(key)) throw Error(source + ": has no @" + key + "@");
    return filled;
}

std::vector<DisablePoint> check_disables(const Kit& kit, const liberty::Library& library,
                                         const std::vector<DisableEntry>& entries, const DisableSetup& setup) {
    if (entries.empty()) throw Error("no disable entry to check");
    if (!(setup.vdd > 0)) throw Error("supply " + number_text(setup.vdd) + " V is not positive");
    if (!fs::is_regular_file(setup.deck)) throw Error(setup.deck.string() + ": no such deck");
    if (!fs::is_regular_file(setup.header)) throw Error(setup.header.string() + ": no such header");
    const std::string deck = read_text(setup.deck);
    const liberty::Header& header = library.header;

    // every deck first, so that a missing netlist stops the check before any run
    std::vector<Run> runs;
    std::vector<DisablePoint> points;
    for (const auto& entry : entries) {
        const fs::path netlist = setup.netlists / (entry.cell + ".sp");
        if (!fs::is_regular_file(netlist)) throw Error(netlist.string() + ": no such netlist");
        const auto ports = subckt_ports(read_text(netlist), netlist.string(), entry.cell);
        for (const auto& pin : {entry.input, entry.output})
            if (std::find(ports.begin(), ports.end(), pin) == ports.end())
                throw Error(netlist.string() + ": .subckt " + entry.cell + " has no port " + pin);
        for (const auto& [pin, level] : entry.sides)
            if (std::find(ports.begin(), ports.end(), pin) == ports.end())
                throw Error(netlist.string() + ": .subckt " + entry.cell + " has no port " + pin);
        const auto& cell = liberty::cell_named(library, entry.cell);
        const fs::path folder = fs::absolute(setup.out / disable_point_name(entry));
        Run run;
        run.folder = folder;
        run.deck = fill_disable_deck(deck, deck_values(entry, cell, header, setup, netlist, ports, "waves.txt"),
                                     setup.deck.string());
        const double threshold = entry.input_rises ? header.input_threshold_rise : header.input_threshold_fall;
        if (!(threshold > 0 && threshold < 1))
            throw Error("input threshold " + number_text(threshold) + " of the swing is not inside it");
        run.level = threshold * setup.vdd;
        runs.push_back(run);
        DisablePoint point;
        point.entry = entry;
        points.push_back(point);
    }

    // the runs, at most setup.jobs at once
    std::atomic<std::size_t> next{0};
    std::mutex guard;
    std::vector<std::string> failures;
    bool stopped = false;
    const auto work = [&]() {
        for (std::size_t k = next++; k < runs.size(); k = next++) {
            try {
                if (spice::stop_requested()) return;
                run_ngspice(kit, runs[k]);
                const fs::path waves = runs[k].folder / "waves.txt";
                if (!fs::is_regular_file(waves))
                    throw Error((runs[k].folder / "deck.sp").string() + ": ngspice wrote no waves");
                points[k].reading = read_disable_delay(read_disable_waves(read_text(waves), waves.string()), runs[k].level,
                                                       points[k].entry.input_rises, edge_start_s,
                                                       (runs[k].folder / "deck.sp").string());
                judge_disable_point(points[k]);
            } catch (const spice::Stopped&) {
                std::lock_guard<std::mutex> lock(guard);
                stopped = true;
            } catch (const std::exception& failure) {
                std::lock_guard<std::mutex> lock(guard);
                failures.push_back(failure.what());
            }
        }
    };
    std::vector<std::thread> threads;
    const int count = std::max(1, std::min<int>(setup.jobs, static_cast<int>(runs.size())));
    for (int k = 0; k < count; ++k) threads.emplace_back(work);
    for (auto& thread : threads) thread.join();
    if (stopped || spice::stop_requested())
        throw spice::Stopped(spice::stop_signal(), "the disable check stopped, its waves not all read");
    if (!failures.empty()) {
        std::string text = failures.front();
        for (std::size_t k = 1; k < failures.size(); ++k) text += "\n" + failures[k];
        throw Error(text);
    }
    return points;
}

std::string disable_summary(const std::vector<DisablePoint>& points, const fs::path& liberty_file,
                            const std::string& corner) {
    std::ostringstream out;
    out << "library = " << toml_quoted(liberty_file.string()) << "\ncorner = " << toml_quoted(corner)
        << "\nbound_share = " << number_text(disable_bound_share) << "\nbound_floor_s = "
        << number_text(disable_bound_floor_s) << "\nbetween_bound_share = " << number_text(between_bound_share)
        << "\nbetween_bound_floor_s = " << number_text(between_bound_floor_s) << "\nedge_start_s = " << number_text(edge_start_s)
        << "\n";
    if (!points.empty()) {
        const auto& worst = points[worst_disable_point(points)];
        out << "\n[worst]\nerror_of_bound = " << number_text(worst.error_of_bound) << "\nwhere = "
            << toml_quoted(worst.entry.cell + " " + disable_edge_name(worst.entry) + " at " +
                           number_text(worst.entry.slew) + " s")
            << "\nmeasured_s = " << number_text(worst.reading.delay) << "\nwritten_s = " << number_text(worst.written)
            << "\n";
    }
    for (const auto& point : points) {
        out << "\n[[point]]\ncell = " << toml_quoted(point.entry.cell) << "\nedge = "
            << toml_quoted(point.entry.zero_to_z ? "0 to Z" : "1 to Z") << "\ninput = " << toml_quoted(point.entry.input)
            << "\ninput_rises = " << (point.entry.input_rises ? "true" : "false")
            << "\nsides = " << toml_quoted(sides_text(point.entry.sides)) << "\nslew_s = " << number_text(point.entry.slew)
            << "\nslew_index = " << point.entry.slew_index << "\nbetween = " << (point.entry.between ? "true" : "false")
            << "\nshare = " << number_text(point.entry.share) << "\nliberty_line = " << point.entry.line
            << "\ninput_crossing_s = " << number_text(point.reading.input_crossing)
            << "\ncurrent_before_A = " << number_text(point.reading.current_before)
            << "\ntenth_s = " << number_text(point.reading.tenth) << "\nmeasured_s = " << number_text(point.reading.delay)
            << "\nwritten_s = " << number_text(point.written) << "\nbound_s = "
            << number_text(point.entry.between ? between_bound(point.reading.delay) : disable_bound(point.written))
            << "\nerror_of_bound = " << number_text(point.error_of_bound) << "\n";
    }
    return out.str();
}

}  // namespace farwire::proof
