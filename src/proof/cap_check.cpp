#include "proof/cap_check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <tuple>

#include "char/cells.hpp"
#include "char/jobs.hpp"
#include "char/outputs.hpp"
#include "char/three_state.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/reader.hpp"
#include "proof/lane_power.hpp"

namespace farwire::proof {

using characterise::Function;
using characterise::Line;
using characterise::State;
using characterise::every_state;
using characterise::floating_states;
using characterise::lane_name;
using characterise::others;
using characterise::state_text;
using characterise::toml_quoted;

namespace fs = std::filesystem;

namespace {

std::string femtofarads(double farad) {
    char text[64];
    std::snprintf(text, sizeof text, "%.4g fF", farad * 1e15);
    return text;
}

// Where each cell and pin group stands in the file, for the errors
struct Lines {
    int cell = 0;
    std::map<std::string, int> pins;
};

std::map<std::string, Lines> group_lines(const fs::path& file) {
    std::ifstream in(file);
    if (!in) throw Error(file.string() + ": cannot be read");
    const auto library = liberty::syntax::parse(in, file.string(), false);
    std::map<std::string, Lines> lines;
    for (const auto* cell : liberty::syntax::all_of(library, "cell")) {
        if (cell->values.empty()) continue;
        Lines& entry = lines[cell->values.front().text];
        entry.cell = cell->line;
        for (const auto* pin : liberty::syntax::all_of(*cell, "pin"))
            for (const auto& name : pin->values) entry.pins[name.text] = pin->line;
    }
    return lines;
}

WrittenPin written_pin(const liberty::Pin& pin, const std::string& cell, const Lines& lines, const fs::path& file) {
    const auto found = lines.pins.find(pin.name);
    const int line = found == lines.pins.end() ? lines.cell : found->second;
    for (double value : {pin.rise_capacitance, pin.fall_capacitance})
        if (!std::isfinite(value) || !(value > 0))
            throw Error(at_line(file.string(), line) + ": cell " + cell + " pin " + pin.name +
                        " has no positive rise_capacitance and fall_capacitance (" + number_text(pin.rise_capacitance) +
                        " and " + number_text(pin.fall_capacitance) + " F read)");
    return {pin.name, pin.rise_capacitance, pin.fall_capacitance, line};
}

// The states of the output and of each input
void add_states(ThreeStateCell& cell, const std::string& where) {
    std::vector<std::string> inputs;
    for (const auto& pin : cell.inputs) inputs.push_back(pin.name);
    try {
        const Function function(cell.function, inputs), three_state(cell.three_state, inputs);
        cell.output_states = floating_states(three_state, inputs);
        for (const auto& input : inputs) cell.input_states.push_back(input_state(function, three_state, inputs, input));
    } catch (const Error& failure) {
        throw Error(where + ": " + failure.what());
    }
}

// fw_DRIVER_{comb,serp}LLLL, matched against every cell of the library as a driver
LaneOf lane_of(const Kit& kit, const std::string& name, const liberty::Library& library, const std::string& where) {
    static const std::regex pattern("fw_(.+)_(comb|serp)([0-9]{4})");
    std::smatch parts;
    if (!std::regex_match(name, parts, pattern)) return {};
    const Line line = parts[2] == "comb" ? Line::comb : Line::serpentine;
    const double length_um = std::stod(parts[3]);
    for (const auto& cell : library.cells)
        if (cell.name != name && lane_name(kit, cell.name, line, length_um / 1000) == name) return {cell.name, length_um};
    throw Error(where + ": lane " + name + " has no driver in the library, so its C_Z has no hand value");
}

}  // namespace

double cap_error_pct(double written, double reference) {
    if (!std::isfinite(written) || !std::isfinite(reference) || !(reference > 0))
        throw Error("capacitance error of " + number_text(written) + " F against " + number_text(reference) + " F");
    return 100 * std::fabs(written - reference) / reference;
}

void keep_worst(CapWorst& worst, double written, double reference, const std::string& where) {
    const double error = cap_error_pct(written, reference);
    if (error > worst.error_pct) worst = {error, where, written, reference};
}

State input_state(const Function& function, const Function& three_state, const std::vector<std::string>& inputs,
                  const std::string& input) {
    std::vector<State> positive, negative, enable;
    for (State side : every_state(others(inputs, input))) {
        State low = side, high = side;
        low[input] = false;
        high[input] = true;
        const bool off_low = three_state(low), off_high = three_state(high);
        if (!off_low && !off_high && function(low) != function(high))
            (function(high) ? positive : negative).push_back(side);
        if (off_low != off_high) enable.push_back(side);
    }
    for (const auto* arc : {&positive, &negative, &enable})
        if (!arc->empty()) return arc->front();
    throw Error("function \"" + function.text() + "\" with three_state \"" + three_state.text() + "\": input " + input +
                " neither moves the output nor turns the driver on or off");
}

std::size_t largest(const std::vector<double>& values) {
    if (values.empty()) throw Error("largest of no values");
    std::size_t best = 0;
    for (std::size_t k = 1; k < values.size(); ++k)
        if (values[k] > values[best]) best = k;
    return best;
}

std::vector<ThreeStateCell> three_state_cells(const Kit& kit, const fs::path& liberty_file, const fs::path& netlists) {
    const auto library = liberty::read_library(liberty_file);
    const auto lines = group_lines(liberty_file);
    const std::string file = liberty_file.string();

    std::vector<ThreeStateCell> cells;
    for (const auto& cell : library.cells) {
        const auto three_state = std::find_if(cell.pins.begin(), cell.pins.end(), [](const liberty::Pin& pin) {
            return pin.direction == "output" && !pin.three_state.empty();
        });
        if (three_state == cell.pins.end()) continue;
        const Lines& at = lines.at(cell.name);
        const std::string where = at_line(file, at.cell);

        // written pins
        ThreeStateCell entry;
        int outputs = 0;
        for (const auto& pin : cell.pins) {
            if (pin.direction == "output") ++outputs;
            if (pin.direction == "input") entry.inputs.push_back(written_pin(pin, cell.name, at, liberty_file));
        }
        if (outputs != 1)
            throw Error(where + ": cell " + cell.name + " has " + std::to_string(outputs) +
                        " outputs, where a three-state cell is checked with one");
        entry.output = written_pin(*three_state, cell.name, at, liberty_file);
        entry.function = three_state->function;
        entry.three_state = three_state->three_state;
        add_states(entry, at_line(file, entry.output.line) + ": cell " + cell.name + " pin " + entry.output.name);

        entry.lane = lane_of(kit, cell.name, library, where);

        // netlist, and the line of a lane
        const fs::path netlist = netlists / (cell.name + ".sp");
        entry.deck.name = cell.name;
        entry.deck.netlist = read_text(netlist);
        entry.deck.ports = subckt_ports(entry.deck.netlist, netlist.string(), cell.name);
        std::vector<WrittenPin> pins = entry.inputs;
        pins.push_back(entry.output);
        for (const auto& pin : pins)
            if (std::find(entry.deck.ports.begin(), entry.deck.ports.end(), pin.name) == entry.deck.ports.end())
                throw Error(netlist.string() + ": .subckt " + cell.name + " has no port " + pin.name);
        if (!entry.lane.driver.empty()) subckt_ports(entry.deck.netlist, netlist.string(), cell.name + "_line");
        cells.push_back(entry);
    }
    if (cells.empty()) throw Error(file + ": no cell with a three-state output, so the capacitance check cannot run");

    // every lane's driver is checked with it
    for (const auto& cell : cells) {
        if (cell.lane.driver.empty()) continue;
        const bool found = std::any_of(cells.begin(), cells.end(),
                                       [&](const ThreeStateCell& other) { return other.deck.name == cell.lane.driver; });
        if (!found)
            throw Error(at_line(file, lines.at(cell.deck.name).cell) + ": the driver " + cell.lane.driver + " of lane " +
                        cell.deck.name + " has no three-state output, so the lane's C_Z has no hand value");
    }
    return cells;
}

std::vector<LaneHand> lane_hands(const std::vector<ThreeStateCell>& cells, const wire::PerLength& wire) {
    if (!(wire.capacitance_fF_per_um > 0))
        throw Error("wire " + wire.layer + ": C' " + number_text(wire.capacitance_fF_per_um) + " fF/um is not positive");
    std::vector<LaneHand> hands;
    for (const auto& cell : cells) {
        if (cell.lane.driver.empty()) continue;
        const auto driver = std::find_if(cells.begin(), cells.end(),
                                         [&](const ThreeStateCell& other) { return other.deck.name == cell.lane.driver; });
        if (driver == cells.end()) throw Error("lane " + cell.deck.name + ": its driver " + cell.lane.driver + " is not checked");
        hands.push_back({cell.deck.name, wire.capacitance_fF_per_um * cell.lane.length_um * 1e-15, driver->output.rise,
                         driver->output.fall, cell.output.rise, cell.output.fall});
    }
    return hands;
}

void judge(CapCheck& check) {
    check.output = check.input = check.lane = CapWorst{};
    for (const auto& pin : check.pins) {
        const std::size_t state = largest(pin.measured);
        const double reference = pin.measured[state];
        const std::string where = pin.cell + " " + pin.pin + " (" + state_text(pin.states[state]) + ")";
        CapWorst& worst = pin.output ? check.output : check.input;
        keep_worst(worst, pin.written_rise, reference, where + " rise");
        keep_worst(worst, pin.written_fall, reference, where + " fall");
    }
    for (const auto& lane : check.lanes) {
        keep_worst(check.lane, lane.written_rise, lane.line_farad + lane.driver_rise,
                   lane.cell + " rise, C'L " + femtofarads(lane.line_farad) + " and driver " + femtofarads(lane.driver_rise));
        keep_worst(check.lane, lane.written_fall, lane.line_farad + lane.driver_fall,
                   lane.cell + " fall, C'L " + femtofarads(lane.line_farad) + " and driver " + femtofarads(lane.driver_fall));
    }
}

CapCheck check_capacitances(const Kit& kit, const Corner& corner, const std::vector<ThreeStateCell>& cells,
                            const wire::PerLength& wire, const std::string& corner_text, const fs::path& decks,
                            const spice::PoolOptions& pool, double bias_step) {
    CapCheck check;
    check.lanes = lane_hands(cells, wire);
    const BiasSweep sweep = bias_sweep(corner.vdd, bias_step);

    // the output in every state with the driver off, each input in its own state
    std::vector<spice::Job> jobs;
    std::vector<std::size_t> owners;
    for (const auto& cell : cells) {
        check.pins.push_back({cell.deck.name, cell.output.name, true, cell.output_states, {}, cell.output.rise,
                              cell.output.fall});
        for (std::size_t k = 0; k < cell.inputs.size(); ++k)
            check.pins.push_back({cell.deck.name, cell.inputs[k].name, false, {cell.input_states.at(k)}, {},
                                  cell.inputs[k].rise, cell.inputs[k].fall});
    }
    for (std::size_t p = 0; p < check.pins.size(); ++p) {
        const PinResult& pin = check.pins[p];
        const auto cell = std::find_if(cells.begin(), cells.end(),
                                       [&](const ThreeStateCell& entry) { return entry.deck.name == pin.cell; });
        for (std::size_t s = 0; s < pin.states.size(); ++s) {
            jobs.push_back(ac_pin_job(kit, cell->deck, pin.pin, pin.states[s], sweep,
                                      "capac_" + pin.cell + "_" + pin.pin + "_" + std::to_string(s), corner_text, decks));
            owners.push_back(p);
        }
    }
    const auto results = spice::run_jobs(jobs, pool);

    for (std::size_t k = 0; k < jobs.size(); ++k) {
        check.pins[owners[k]].measured.push_back(read_ac_capacitance(results[k], sweep, jobs[k].name));
        check.runs += 1;
        check.cached += results[k].cached ? 1 : 0;
    }
    judge(check);
    return check;
}

std::string cap_summary(const CapCheck& check, const fs::path& liberty_file, const Corner& corner, double bias_step) {
    std::ostringstream out;
    out << "library = " << toml_quoted(liberty_file.string()) << "\ncorner = " << toml_quoted(corner.name)
        << "\nbound_pct = " << number_text(cap_bound_pct) << "\nfrequency_hz = " << number_text(ac_frequency_hz)
        << "\nbias_step_v = " << number_text(bias_sweep(corner.vdd, bias_step).step) << "\nruns = " << check.runs
        << "\ncached = " << check.cached << "\n";

    // figures
    for (const auto& [name, worst, reference] : {std::tuple{"output", &check.output, "ac_F"},
                                                 {"input", &check.input, "ac_F"},
                                                 {"lane_hand", &check.lane, "hand_F"}}) {
        if (worst->error_pct < 0) continue;
        out << "\n[" << name << "]\nerror_pct = " << number_text(worst->error_pct) << "\nwhere = " << toml_quoted(worst->where)
            << "\nwritten_F = " << number_text(worst->written) << "\n" << reference << " = "
            << number_text(worst->reference) << "\n";
    }

    // every pin and state
    for (const auto& pin : check.pins)
        for (std::size_t s = 0; s < pin.states.size() && s < pin.measured.size(); ++s)
            out << "\n[[pin]]\ncell = " << toml_quoted(pin.cell) << "\npin = " << toml_quoted(pin.pin)
                << "\nstate = " << toml_quoted(state_text(pin.states[s])) << "\nac_F = " << number_text(pin.measured[s])
                << "\nwritten_rise_F = " << number_text(pin.written_rise) << "\nwritten_fall_F = "
                << number_text(pin.written_fall) << "\n";
    for (const auto& lane : check.lanes)
        out << "\n[[lane]]\ncell = " << toml_quoted(lane.cell) << "\nline_F = " << number_text(lane.line_farad)
            << "\ndriver_rise_F = " << number_text(lane.driver_rise) << "\ndriver_fall_F = "
            << number_text(lane.driver_fall) << "\nwritten_rise_F = " << number_text(lane.written_rise)
            << "\nwritten_fall_F = " << number_text(lane.written_fall) << "\n";
    return out.str();
}

}  // namespace farwire::proof
