#include "proof/lane_power.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>
#include <utility>

#include "char/characterise.hpp"
#include "char/logic.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/reader.hpp"
#include "spice/render.hpp"

namespace farwire::proof {

using characterise::full_ramp;
using characterise::kit_header;
using characterise::supply_sources;

namespace fs = std::filesystem;

namespace {

bool high_supply(const Kit& kit, const std::string& supply) {
    return supply == kit.power || supply == kit.library.nwell;
}

double full_ramp(double slew, double lower, double upper, double derate, const liberty::Header& header) {
    if (!(upper > lower))
        throw Error(header.source.string() + ": slew thresholds " + number_text(lower) + " and " + number_text(upper) +
                    " leave no swing between them");
    return slew * derate / (upper - lower);
}

}  // namespace

std::vector<Hold> parse_holds(const std::vector<std::string>& texts) {
    std::vector<Hold> holds;
    for (const auto& text : texts) {
        const std::size_t equals = text.find('=');
        const std::string pin = text.substr(0, equals);
        const std::string level = equals == std::string::npos ? std::string() : text.substr(equals + 1);
        if (pin.empty() || (level != "0" && level != "1"))
            throw Error("hold '" + text + "': expected PIN=0 or PIN=1");
        for (const auto& hold : holds)
            if (hold.pin == pin) throw Error("hold '" + text + "': " + pin + " is held twice");
        holds.push_back({pin, level == "1"});
    }
    return holds;
}

std::optional<bool> parse_bus(const std::vector<std::string>& texts) {
    if (texts.empty()) return std::nullopt;
    for (const auto& text : texts)
        if (text != "0" && text != "1") throw Error("bus '" + text + "': expected 0 or 1");
    if (texts.size() > 1) throw Error("bus '" + texts[1] + "': the bus level is given twice");
    return texts.front() == "1";
}

std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& source, const std::string& cell) {
    // continuation lines joined, numbered by their first line
    std::vector<std::pair<int, std::string>> statements;
    std::istringstream in(netlist);
    std::string line;
    for (int line_number = 1; std::getline(in, line); ++line_number) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line.front() == '+' && !statements.empty())
            statements.back().second += " " + line.substr(1);
        else
            statements.emplace_back(line_number, line);
    }

    std::vector<std::string> ports;
    int defined_at = 0;
    for (const auto& [line_number, text] : statements) {
        std::istringstream words(text);
        std::string keyword, name;
        if (!(words >> keyword >> name) || lowercase(keyword) != ".subckt" || name != cell) continue;
        if (defined_at > 0)
            throw Error(at_line(source, line_number) + ": a second .subckt " + cell + " (the first is on line " +
                        std::to_string(defined_at) + ")");
        defined_at = line_number;
        for (std::string word; words >> word;) {
            if (word.find('=') != std::string::npos || lowercase(word) == "params:") break;
            ports.push_back(word);
        }
    }
    if (defined_at == 0) throw Error(source + ": no .subckt " + cell);
    if (ports.empty()) throw Error(at_line(source, defined_at) + ": .subckt " + cell + " has no ports");
    return ports;
}

WrittenNetlist written_netlist(const fs::path& library_dir, const Corner& corner, const std::string& cell) {
    const fs::path file = library_dir / "netlists" / corner.name / (cell + ".sp");
    WrittenNetlist netlist;
    netlist.file = file;
    netlist.text = read_text(file);
    netlist.ports = subckt_ports(netlist.text, file.string(), cell);
    return netlist;
}

LaneCell written_cell(const fs::path& library_dir, const Corner& corner, const std::string& name,
                      const std::vector<Hold>& holds, std::optional<bool> bus) {
    LaneCell cell;
    cell.name = name;
    cell.holds = holds;
    cell.bus = bus;
    auto netlist = written_netlist(library_dir, corner, name);
    cell.netlist = std::move(netlist.text);
    cell.ports = std::move(netlist.ports);

    const fs::path file = liberty::library_file(library_dir / "lib" / corner.name);
    const auto library = liberty::read_library(file);
    const auto found = std::find_if(library.cells.begin(), library.cells.end(),
                                    [&](const liberty::Cell& entry) { return entry.name == name; });
    if (found == library.cells.end()) throw Error(file.string() + ": no cell " + name);

    std::vector<std::string> inputs, outputs;
    std::string three_state;
    for (const auto& pin : found->pins) {
        if (pin.direction == "input") inputs.push_back(pin.name);
        if (pin.direction == "output") {
            outputs.push_back(pin.name);
            three_state = pin.three_state;
        }
    }
    const std::vector<std::string> pins = inputs;

    // held inputs
    const std::size_t all_inputs = inputs.size();
    for (const auto& hold : holds) {
        const auto input = std::find(inputs.begin(), inputs.end(), hold.pin);
        if (input == inputs.end()) throw Error(file.string() + ": cell " + name + " has no input " + hold.pin + " to hold");
        inputs.erase(input);
    }

    if (inputs.size() != 1 || outputs.size() != 1)
        throw Error(file.string() + ": cell " + name + " has " + std::to_string(all_inputs) + " inputs" +
                    (holds.empty() ? std::string() : " (" + std::to_string(holds.size()) + " held)") + " and " +
                    std::to_string(outputs.size()) + " outputs, where the lane-power deck drives one of each");
    cell.input = inputs.front();
    cell.output = outputs.front();

    // driver off at both levels of the toggled input
    if (!three_state.empty()) {
        const characterise::Function off(three_state, pins);
        characterise::State state;
        for (const auto& hold : holds) state[hold.pin] = hold.high;
        cell.floating = true;
        for (const bool level : {false, true}) {
            state[cell.input] = level;
            cell.floating = cell.floating && off(state);
        }
    }
    if (bus && !cell.floating)
        throw Error(file.string() + ": cell " + name + ": the bus can hold " + cell.output +
                    " only where the holds turn its driver off" +
                    (three_state.empty() ? std::string(", and it has no three_state")
                                         : " (three_state \"" + three_state + "\")"));
    return cell;
}

spice::Job lane_power_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const LaneCell& cell,
                          const Toggling& toggling, const std::string& job_name, const std::string& corner_text,
                          const fs::path& decks) {
    for (const auto& pin : {cell.input, cell.output})
        if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end())
            throw Error(cell.name + ": pin " + pin + " is not a port of its subckt");
    std::string holds, held;
    for (std::size_t index = 0; index < cell.holds.size(); ++index) {
        const Hold& hold = cell.holds[index];
        if (std::find(cell.ports.begin(), cell.ports.end(), hold.pin) == cell.ports.end())
            throw Error(cell.name + ": held pin " + hold.pin + " is not a port of its subckt");
        if (hold.pin == cell.input || hold.pin == cell.output)
            throw Error(cell.name + ": pin " + hold.pin + " cannot be held, since the deck " +
                        (hold.pin == cell.input ? "toggles" : "loads") + " it");
        for (std::size_t other = 0; other < index; ++other)
            if (cell.holds[other].pin == hold.pin) throw Error(cell.name + ": pin " + hold.pin + " is held twice");
        holds += "vhold_" + hold.pin + " " + hold.pin + " 0 " + (hold.high ? "{vdd}" : "0") + "\n";
        held += ", " + hold.pin + " held at " + (hold.high ? "1" : "0");
    }
    std::string bus;
    if (cell.bus) {
        if (!cell.floating)
            throw Error(cell.name + ": the bus can hold " + cell.output + " only while its driver is off");
        bus = characterise::bus_source(cell.output, *cell.bus);
        held += ", " + cell.output + " on the bus at " + (*cell.bus ? "1" : "0");
    }
    if (!(toggling.period_s > 0)) throw Error(cell.name + ": period " + number_text(toggling.period_s) + " s is not positive");
    if (!(toggling.slew_s > 0)) throw Error(cell.name + ": slew " + number_text(toggling.slew_s) + " s is not positive");
    if (!(toggling.load_farad >= 0)) throw Error(cell.name + ": load " + number_text(toggling.load_farad) + " F is negative");
    if (toggling.cycles < 2)
        throw Error(cell.name + ": " + std::to_string(toggling.cycles) +
                    " cycles leave none to average once the first is left out");

    const double rise = full_ramp(toggling.slew_s, header.slew_lower_rise, header.slew_upper_rise, header.slew_derate,
                                  header);
    const double fall = full_ramp(toggling.slew_s, header.slew_lower_fall, header.slew_upper_fall, header.slew_derate,
                                  header);
    const double width = 0.5 * (toggling.period_s - rise - fall);
    if (!(width > 0))
        throw Error(cell.name + ": ramps of " + number_text(rise) + " s and " + number_text(fall) +
                    " s do not fit in a period of " + number_text(toggling.period_s) + " s");

    // The step is held to a thousandth of the period and a tenth of the shorter ramp: the supply
    // charge is summed over the transient's points, and 60 ps steps read fw_invw10_serp2880 0.3%
    // low at a 10 ns period.
    const double max_step = std::min(toggling.period_s / 1000, std::min(rise, fall) / 10);
    const double from = toggling.period_s;
    const double stop = toggling.cycles * toggling.period_s;

    std::string charges, charge_sum;
    for (const auto& supply : kit.supplies) {
        if (!high_supply(kit, supply)) continue;
        charges += (charges.empty() ? "" : "\n") + std::string("meas tran q_") + supply + " integ i(v" + supply +
                   ") from=" + number_text(from) + " to=" + number_text(stop);
        charge_sum += (charge_sum.empty() ? "q_" : " + q_") + supply;
    }
    if (charge_sum.empty()) throw Error(kit.file.string() + ": no supply at vdd to draw the lane's power from");

    std::string ports;
    for (const auto& port : cell.ports) ports += (ports.empty() ? "" : " ") + port;

    spice::Job job;
    job.name = job_name;
    job.deck = spice::render_file(decks / "lane_power.sp", {{"cell", cell.name},
                                                            {"cycles", std::to_string(toggling.cycles)},
                                                            {"period", number_text(toggling.period_s)},
                                                            {"slew", number_text(toggling.slew_s)},
                                                            {"load", number_text(toggling.load_farad)},
                                                            {"output", cell.output},
                                                            {"input", cell.input},
                                                            {"holds", holds},
                                                            {"bus", bus},
                                                            {"held", held},
                                                            {"corner", corner_text},
                                                            {"netlist", cell.netlist},
                                                            {"supplies", supply_sources(kit)},
                                                            {"rise", number_text(rise)},
                                                            {"fall", number_text(fall)},
                                                            {"width", number_text(width)},
                                                            {"ports", ports},
                                                            {"step", number_text(max_step)},
                                                            {"stop", number_text(stop)},
                                                            {"max_step", number_text(max_step)},
                                                            {"from", number_text(from)},
                                                            {"charges", charges},
                                                            {"charge_sum", charge_sum},
                                                            {"vdd", number_text(corner.vdd)}});
    job.expected = {"power", "low", "high"};
    set_up_run(kit, job);
    return job;
}

LanePower lane_power(const Kit& kit, const Corner& corner, const LaneCell& cell, const Toggling& toggling,
                  const fs::path& decks, const spice::PoolOptions& pool, bool* cached) {
    std::string name = "lane_power_" + cell.name;
    for (const auto& hold : cell.holds) name += "_" + hold.pin + (hold.high ? "1" : "0");
    if (cell.bus) name += std::string("_bus") + (*cell.bus ? "1" : "0");
    const auto job = lane_power_job(kit, corner, kit_header(kit, corner), cell, toggling, name,
                                    kit_corner_text(kit, corner), decks);
    const auto result = spice::run_jobs({job}, pool).front();
    if (cached) *cached = result.cached;
    return {result.values.at("power"), result.values.at("low"), result.values.at("high")};
}

}  // namespace farwire::proof
