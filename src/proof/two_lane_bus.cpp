#include "proof/two_lane_bus.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include "char/jobs.hpp"
#include "char/logic.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/reader.hpp"
#include "spice/render.hpp"

namespace farwire::proof {

using characterise::Function;
using characterise::State;
using characterise::add_thresholds;
using characterise::every_state;
using characterise::full_ramp;
using characterise::others;
using characterise::supply_sources;

namespace fs = std::filesystem;

namespace {

// Names of every .subckt a netlist defines
std::set<std::string> subckt_names(const std::string& netlist) {
    std::set<std::string> names;
    std::istringstream in(netlist);
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string keyword, name;
        if (words >> keyword >> name && lowercase(keyword) == ".subckt") names.insert(name);
    }
    return names;
}

const liberty::Cell& cell_in(const liberty::Library& library, const fs::path& file, const std::string& name) {
    const auto found = std::find_if(library.cells.begin(), library.cells.end(),
                                    [&](const liberty::Cell& cell) { return cell.name == name; });
    if (found == library.cells.end()) throw Error(file.string() + ": no cell " + name);
    return *found;
}

const liberty::Pin& pin_of(const liberty::Cell& cell, const fs::path& file, const std::string& name) {
    const auto found = std::find_if(cell.pins.begin(), cell.pins.end(),
                                    [&](const liberty::Pin& pin) { return pin.name == name; });
    if (found == cell.pins.end()) throw Error(file.string() + ": cell " + cell.name + " has no pin " + name);
    return *found;
}

void positive_capacitance(const liberty::Pin& pin, const std::string& cell, const fs::path& file) {
    for (double value : {pin.rise_capacitance, pin.fall_capacitance})
        if (!std::isfinite(value) || !(value > 0))
            throw Error(file.string() + ": cell " + cell + " pin " + pin.name +
                        " has no positive rise_capacitance and fall_capacitance");
}

// The lane's data input, enable and levels from its output's function and three_state
BusLane bus_lane(const fs::path& bus_dir, const Corner& corner, const std::string& name) {
    BusLane lane;
    lane.name = name;
    auto netlist = written_netlist(bus_dir, corner, name);
    lane.netlist = std::move(netlist.text);
    lane.ports = std::move(netlist.ports);

    const fs::path file = liberty::library_file(bus_dir / "lib" / corner.name);
    const auto library = liberty::read_library(file);
    const liberty::Cell& cell = cell_in(library, file, name);

    std::vector<std::string> inputs;
    std::vector<const liberty::Pin*> outputs;
    for (const auto& pin : cell.pins) {
        if (pin.direction == "input") inputs.push_back(pin.name);
        if (pin.direction == "output") outputs.push_back(&pin);
    }
    if (outputs.size() != 1 || outputs.front()->three_state.empty())
        throw Error(file.string() + ": cell " + name + " has " + std::to_string(outputs.size()) +
                    " outputs, where the two-lane bench needs one with a three_state");
    const liberty::Pin& output = *outputs.front();
    lane.output = output.name;
    positive_capacitance(output, name, file);
    lane.rise_capacitance = output.rise_capacitance;
    lane.fall_capacitance = output.fall_capacitance;

    const std::string where = file.string() + ": cell " + name + " pin " + output.name;
    try {
        const Function function(output.function, inputs), three_state(output.three_state, inputs);
        // the enable is the input that three_state follows; the data input is the other one
        std::vector<std::string> enables;
        for (const auto& input : inputs)
            for (State state : every_state(others(inputs, input))) {
                State low = state, high = state;
                low[input] = false;
                high[input] = true;
                if (three_state(low) != three_state(high)) {
                    enables.push_back(input);
                    break;
                }
            }
        if (inputs.size() != 2 || enables.size() != 1)
            throw Error("inputs " + std::to_string(inputs.size()) + ", of which " + std::to_string(enables.size()) +
                        " turn the output on or off, where the bench drives one data input and one enable");
        lane.enable = enables.front();
        lane.data = others(inputs, lane.enable).front();
        const State on_high{{lane.enable, false}, {lane.data, true}};
        const State on_low{{lane.enable, false}, {lane.data, false}};
        const State off_high{{lane.enable, true}, {lane.data, true}};
        const State off_low{{lane.enable, true}, {lane.data, false}};
        if (three_state(off_high) != three_state(off_low) || three_state(on_high) != three_state(on_low))
            throw Error("three_state \"" + output.three_state + "\" depends on " + lane.data);
        lane.off_level = three_state(off_high);
        const State driven_high{{lane.enable, !lane.off_level}, {lane.data, true}};
        const State driven_low{{lane.enable, !lane.off_level}, {lane.data, false}};
        if (function(driven_high) == function(driven_low))
            throw Error("function \"" + output.function + "\" does not follow " + lane.data + " while driven");
        lane.positive = function(driven_high);
    } catch (const Error& failure) {
        throw Error(where + ": " + failure.what());
    }

    for (const auto& pin : {lane.data, lane.enable, lane.output})
        if (std::find(lane.ports.begin(), lane.ports.end(), pin) == lane.ports.end())
            throw Error(netlist.file.string() + ": .subckt " + name + " has no port " + pin);
    return lane;
}

// "lane0_A lane0_TE_B VGND VNB VPB VPWR bus": each port's net in subckt order
std::string port_nets(const Kit& kit, const std::vector<std::string>& ports, const std::map<std::string, std::string>& nets,
                      const std::string& cell) {
    std::string text;
    for (const auto& port : ports) {
        std::string net;
        const auto found = nets.find(port);
        if (found != nets.end())
            net = found->second;
        else if (std::find(kit.supplies.begin(), kit.supplies.end(), port) != kit.supplies.end())
            net = port;
        else
            throw Error(cell + ": port " + port + " is neither a supply of the kit nor a pin the bench drives");
        text += (text.empty() ? "" : " ") + net;
    }
    return text;
}

std::string level_text(bool high) { return high ? "{vdd}" : "0"; }

}  // namespace

TwoLaneNet two_lane_net(const fs::path& bus_dir, const fs::path& plain_dir, const Corner& corner,
                        const std::string& lane, const std::string& receiver) {
    TwoLaneNet net;
    net.lane = bus_lane(bus_dir, corner, lane);
    net.header = liberty::read_library(liberty::library_file(bus_dir / "lib" / corner.name)).header;

    net.receiver = written_cell(plain_dir, corner, receiver);
    const fs::path plain_file = liberty::library_file(plain_dir / "lib" / corner.name);
    const auto plain = liberty::read_library(plain_file);
    const liberty::Pin& input = pin_of(cell_in(plain, plain_file, receiver), plain_file, net.receiver.input);
    positive_capacitance(input, receiver, plain_file);
    net.receiver_rise_capacitance = input.rise_capacitance;
    net.receiver_fall_capacitance = input.fall_capacitance;

    // both netlists go into one deck
    const auto lane_subckts = subckt_names(net.lane.netlist);
    for (const auto& name : subckt_names(net.receiver.netlist))
        if (lane_subckts.count(name))
            throw Error((plain_dir / "netlists" / corner.name / (receiver + ".sp")).string() + ": .subckt " + name +
                        " is defined in the netlist of " + lane + " too");
    return net;
}

spice::Job two_lane_job(const Kit& kit, const Corner& corner, const TwoLaneNet& net, const BusEdge& edge,
                        const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    const BusLane& lane = net.lane;
    const liberty::Header& header = net.header;
    if (!(edge.slew_s > 0)) throw Error(lane.name + ": slew " + number_text(edge.slew_s) + " s is not positive");
    if (!(edge.start_s >= 0) || !(edge.window_s > 0) || !(edge.max_step_s > 0))
        throw Error(lane.name + ": start " + number_text(edge.start_s) + " s, window " + number_text(edge.window_s) +
                    " s and step " + number_text(edge.max_step_s) + " s leave no transient");
    const double lower = edge.input_rises ? header.slew_lower_rise : header.slew_lower_fall;
    const double upper = edge.input_rises ? header.slew_upper_rise : header.slew_upper_fall;
    if (!(upper > lower))
        throw Error(header.source.string() + ": slew thresholds " + number_text(lower) + " and " + number_text(upper) +
                    " leave no swing between them");
    const double ramp = full_ramp(edge.slew_s, lower, upper, header.slew_derate);
    const double end = edge.start_s + ramp;
    const double stop = end + edge.window_s;
    const double max_step = std::min(edge.max_step_s, ramp / 10);
    const bool output_rises = edge.input_rises == lane.positive;

    const std::string active = driving_lane, idle = idle_lane, on_net = bus_net;
    const std::map<std::string, std::string> active_nets = {{lane.data, active + "_" + lane.data},
                                                            {lane.enable, active + "_" + lane.enable},
                                                            {lane.output, on_net}};
    const std::map<std::string, std::string> idle_nets = {{lane.data, idle + "_" + lane.data},
                                                          {lane.enable, idle + "_" + lane.enable},
                                                          {lane.output, on_net}};
    const std::map<std::string, std::string> receiver_nets = {{net.receiver.input, on_net},
                                                              {net.receiver.output, "receiver_" + net.receiver.output}};
    const std::string holds = "vhold_" + active + "_" + lane.enable + " " + active + "_" + lane.enable + " 0 " +
                              level_text(!lane.off_level) + "\n" + "vhold_" + idle + "_" + lane.enable + " " + idle +
                              "_" + lane.enable + " 0 " + level_text(lane.off_level) + "\n" + "vhold_" + idle + "_" +
                              lane.data + " " + idle + "_" + lane.data + " 0 0\n";

    spice::Values values = {{"lane", lane.name},
                            {"active", active},
                            {"idle", idle},
                            {"net", on_net},
                            {"output", lane.output},
                            {"data", lane.data},
                            {"receiver", net.receiver.name},
                            {"receiver_input", net.receiver.input},
                            {"edge", edge.input_rises ? "rising" : "falling"},
                            {"slew", number_text(edge.slew_s)},
                            {"corner", corner_text},
                            {"lane_netlist", lane.netlist},
                            {"receiver_netlist", net.receiver.netlist},
                            {"supplies", supply_sources(kit)},
                            {"from", edge.input_rises ? "0" : number_text(corner.vdd)},
                            {"to", edge.input_rises ? number_text(corner.vdd) : "0"},
                            {"start", number_text(edge.start_s)},
                            {"end", number_text(end)},
                            {"stop", number_text(stop)},
                            {"step", number_text(max_step)},
                            {"max_step", number_text(max_step)},
                            {"holds", holds},
                            {"active_ports", port_nets(kit, lane.ports, active_nets, lane.name)},
                            {"idle_ports", port_nets(kit, lane.ports, idle_nets, lane.name)},
                            {"receiver_ports",
                             port_nets(kit, net.receiver.ports, receiver_nets, net.receiver.name)}};
    add_thresholds(values, header, corner.vdd, edge.input_rises, output_rises);

    spice::Job job;
    job.name = job_name;
    job.deck = spice::render_file(decks / "two_lane_bus.sp", values);
    job.expected = {"delay", "transition"};
    set_up_run(kit, job);
    return job;
}

BusDelays two_lane_delays(const Kit& kit, const Corner& corner, const TwoLaneNet& net, double slew_s,
                          const std::string& corner_text, const fs::path& decks, const spice::PoolOptions& pool,
                          int* cached) {
    std::vector<spice::Job> jobs;
    for (bool input_rises : {true, false}) {
        BusEdge edge;
        edge.input_rises = input_rises;
        edge.slew_s = slew_s;
        jobs.push_back(two_lane_job(kit, corner, net, edge,
                                    std::string("two_lane_") + net.lane.name + (input_rises ? "_rise" : "_fall"),
                                    corner_text, decks));
    }
    const auto results = spice::run_jobs(jobs, pool);
    if (cached) *cached = static_cast<int>(std::count_if(results.begin(), results.end(),
                                                         [](const spice::Result& result) { return result.cached; }));
    // by the output's edge
    const auto& on_rise = net.lane.positive ? results[0] : results[1];
    const auto& on_fall = net.lane.positive ? results[1] : results[0];
    BusDelays delays{on_rise.values.at("delay"), on_fall.values.at("delay"), on_rise.values.at("transition"),
                     on_fall.values.at("transition")};
    for (const auto& [name, value] : {std::pair{"rise delay", delays.rise}, {"fall delay", delays.fall},
                                      {"rise slew", delays.rise_slew}, {"fall slew", delays.fall_slew}})
        if (!std::isfinite(value) || !(value > 0))
            throw Error(net.lane.name + ": the two-lane net's " + name + " of " + number_text(value) +
                        " s is not positive");
    return delays;
}

StaBus read_sta_bus(const std::string& text, const std::string& source) {
    const std::vector<std::string> names = {"sta_rise_s", "sta_fall_s", "sta_net_load_F", "sta_max_cap_violations"};
    std::map<std::string, std::pair<double, int>> read;     // value, line
    std::istringstream in(text);
    std::string line;
    for (int line_number = 1; std::getline(in, line); ++line_number) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.find_first_not_of(" \t") == std::string::npos) continue;
        const std::string where = at_line(source, line_number);
        const std::size_t equals = line.find(" = ");
        const std::string name = equals == std::string::npos ? std::string() : line.substr(0, equals);
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw Error(where + ": unexpected line '" + line + "'");
        if (read.count(name))
            throw Error(where + ": a second " + name + " (the first is on line " + std::to_string(read[name].second) +
                        ")");
        const std::string value = line.substr(equals + 3);
        double number = 0;
        std::size_t used = 0;
        try {
            number = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || value.find_first_not_of(" \t", used) != std::string::npos || !std::isfinite(number))
            throw Error(where + ": " + name + " = '" + value + "' is not a number");
        if (name == "sta_max_cap_violations") {
            if (number < 0 || number != std::floor(number))
                throw Error(where + ": " + name + " = '" + value + "' is not a count");
        } else if (!(number > 0)) {
            throw Error(where + ": " + name + " = '" + value + "' is not positive");
        }
        read[name] = {number, line_number};
    }
    for (const auto& name : names)
        if (!read.count(name)) throw Error(source + ": no " + name);
    return {read["sta_rise_s"].first, read["sta_fall_s"].first, read["sta_net_load_F"].first,
            static_cast<int>(read["sta_max_cap_violations"].first)};
}

StaBus read_sta_bus_file(const fs::path& file) { return read_sta_bus(read_text(file), file.string()); }

double delay_error_pct(double sta, double spice) {
    if (!std::isfinite(sta) || !std::isfinite(spice) || !(sta > 0) || !(spice > 0))
        throw Error("delay error of " + number_text(sta) + " s against " + number_text(spice) + " s");
    return 100 * std::fabs(sta - spice) / spice;
}

BusError worse_edge(double sta_rise, double spice_rise, double sta_fall, double spice_fall) {
    BusError error;
    error.rise_pct = delay_error_pct(sta_rise, spice_rise);
    error.fall_pct = delay_error_pct(sta_fall, spice_fall);
    error.rise = error.rise_pct >= error.fall_pct;
    error.error_pct = error.rise ? error.rise_pct : error.fall_pct;
    return error;
}

}  // namespace farwire::proof
