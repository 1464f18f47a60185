#include "char/three_state.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/render.hpp"

namespace farwire::characterise {

namespace fs = std::filesystem;

namespace {

// Full-swing time of the ramp that drives Z for C_Z, as for input pins
constexpr double z_ramp_s = 2.5e-9;
// Steps of a C_Z transient at the step limit. The integral moved by under 0.07% on sky130A's
// ebufn_2 and its 2.88 mm lane from the 2000 steps it had before.
constexpr double z_steps = 400;
// Before an enable edge the floating Z is pulled to the rail it leaves, as signoff's arcs check
// does: from an operating point with Z floating, a pull whose time constant on the load is
// 100 ps (1 mS at the least), held for 1.5 ns and ten Elmore time constants of a lane's line,
// and let go 70 ps before the input ramp starts. The internal nodes of the output stack then
// start where signoff's start, and a lane's whole line sits at the rail.
constexpr double hold_from_s = 0.1e-9;
constexpr double hold_s = 1.5e-9;
constexpr double hold_edge_s = 0.03e-9;
constexpr double released_before_edge_s = 0.07e-9;
constexpr double hold_time_constant_s = 100e-12;
constexpr double least_hold_siemens = 1e-3;
// A lane's runs last until its line settles, up to 26 ns, and a thousandth of that is coarser
// than a comb lane's whole disable delay (about 30 ps)
constexpr double disable_longest_step_s = 1e-12;

bool holds(const Function& function, State state, const std::string& pin, bool level) {
    state[pin] = level;
    return function(state);
}

// Whether an input level is driven (the three-state condition false) in a state of the others
bool driven(const Function& three_state, const State& state, const std::string& input, bool level) {
    return !holds(three_state, state, input, level);
}

}  // namespace

bool edges_agree(const ZCapacitance& measured) {
    if (!(measured.rise > 0) || !(measured.fall > 0))
        throw Error("Z capacitance " + number_text(measured.rise) + " F rising, " + number_text(measured.fall) +
                    " F falling is not positive");
    return std::fabs(measured.rise - measured.fall) <= z_edges_agree * std::min(measured.rise, measured.fall);
}

ZCapacitance written_z(const ZCapacitance& measured) {
    if (!edges_agree(measured)) return measured;
    const double mean = 0.5 * (measured.rise + measured.fall);
    return {mean, mean};
}

ZCapacitance largest_z(const std::vector<ZCapacitance>& states) {
    if (states.empty()) throw Error("no floating state to take Z's capacitance from");
    ZCapacitance largest = states.front();
    for (const auto& state : states) {
        largest.rise = std::max(largest.rise, state.rise);
        largest.fall = std::max(largest.fall, state.fall);
    }
    return largest;
}

double outside_load(double index, double z_capacitance) {
    if (!std::isfinite(index) || !std::isfinite(z_capacitance) || !(z_capacitance > 0))
        throw Error("index " + number_text(index) + " F or Z capacitance " + number_text(z_capacitance) +
                    " F is not usable");
    const double outside = index - z_capacitance;
    if (!(outside > 0))
        throw Error("index " + number_text(index) + " F does not exceed Z's own " + number_text(z_capacitance) +
                    " F, so it leaves no load outside the cell");
    return outside;
}

ThreeStateArcs three_state_arcs(const Function& function, const Function& three_state,
                                const std::vector<std::string>& inputs) {
    ThreeStateArcs arcs;
    for (const auto& input : inputs) {
        Arc positive{input, "positive_unate", {}};
        Arc negative{input, "negative_unate", {}};
        Arc enable_falling{input, "negative_unate", {}, "three_state_enable"};
        Arc enable_rising{input, "positive_unate", {}, "three_state_enable"};
        Arc disable_rising{input, "positive_unate", {}, "three_state_disable"};
        Arc disable_falling{input, "negative_unate", {}, "three_state_disable"};
        for (const State& state : every_state(others(inputs, input))) {
            const bool low_driven = driven(three_state, state, input, false);
            const bool high_driven = driven(three_state, state, input, true);
            if (low_driven && high_driven) {
                const bool low = holds(function, state, input, false);
                const bool high = holds(function, state, input, true);
                if (!low && high) positive.side_states.push_back(state);
                if (low && !high) negative.side_states.push_back(state);
            } else if (high_driven && !low_driven) {
                enable_rising.side_states.push_back(state);
                disable_falling.side_states.push_back(state);
            } else if (low_driven && !high_driven) {
                enable_falling.side_states.push_back(state);
                disable_rising.side_states.push_back(state);
            }
        }
        for (Arc* arc : {&positive, &negative})
            if (!arc->side_states.empty()) arcs.data.push_back(*arc);
        for (Arc* arc : {&enable_falling, &enable_rising})
            if (!arc->side_states.empty()) arcs.enables.push_back(*arc);
        for (Arc* arc : {&disable_rising, &disable_falling})
            if (!arc->side_states.empty()) arcs.disables.push_back(*arc);
        if (!enable_falling.side_states.empty() && !enable_rising.side_states.empty())
            throw Error("three_state \"" + three_state.text() + "\": input " + input +
                        " enables the output on both of its edges, which is not handled");
        if (positive.side_states.empty() && negative.side_states.empty() && enable_falling.side_states.empty() &&
            enable_rising.side_states.empty())
            throw Error("function \"" + function.text() + "\" with three_state \"" + three_state.text() + "\": input " +
                        input + " never moves the output");
    }
    if (arcs.enables.empty())
        throw Error("three_state \"" + three_state.text() + "\": no input enables the output");
    return arcs;
}

std::vector<Arc> timed_arcs(const CellSpec& spec) {
    const Function function(spec.function, spec.inputs);
    if (spec.three_state.empty()) return arcs_of(function, spec.inputs);
    auto arcs = three_state_arcs(function, Function(spec.three_state, spec.inputs), spec.inputs);
    std::vector<Arc> timed = arcs.data;
    timed.insert(timed.end(), arcs.enables.begin(), arcs.enables.end());
    return timed;
}

bool enable_rises(const CellSpec& spec, const Arc& arc, const State& state) {
    const Function function(spec.function, spec.inputs);
    const bool to = arc.sense == "positive_unate";
    const bool enable = arc.type == "three_state_enable";
    // an enable arc ends at the function, a disable arc starts from it
    const bool level = holds(function, state, arc.input, enable ? to : !to);
    return enable ? level : !level;
}

std::vector<Hidden> still_transitions(const CellSpec& spec) {
    const Function function(spec.function, spec.inputs);
    if (spec.three_state.empty()) return hidden_of(function, spec.inputs);
    const Function three_state(spec.three_state, spec.inputs);
    std::vector<Hidden> still;
    for (const auto& input : spec.inputs) {
        Hidden transition{input, {}};
        for (const State& state : every_state(others(spec.inputs, input))) {
            const bool low_driven = driven(three_state, state, input, false);
            const bool high_driven = driven(three_state, state, input, true);
            const bool floats = !low_driven && !high_driven;
            const bool same = low_driven && high_driven &&
                              holds(function, state, input, false) == holds(function, state, input, true);
            if (floats || same) transition.side_states.push_back(state);
        }
        if (!transition.side_states.empty()) still.push_back(transition);
    }
    return still;
}

bool output_floats(const CellSpec& spec, const std::string& input, const State& state) {
    if (spec.three_state.empty()) return false;
    const Function three_state(spec.three_state, spec.inputs);
    return !driven(three_state, state, input, false) && !driven(three_state, state, input, true);
}

std::vector<EnableGroup> enable_groups(const CellSpec& spec) {
    if (spec.three_state.empty()) throw Error(spec.name + ": no three_state, so no enable groups");
    const auto arcs = three_state_arcs(Function(spec.function, spec.inputs), Function(spec.three_state, spec.inputs),
                                       spec.inputs);
    std::vector<EnableGroup> groups;
    for (const Arc& enable : arcs.enables) {
        const auto disable = std::find_if(arcs.disables.begin(), arcs.disables.end(), [&](const Arc& candidate) {
            return candidate.input == enable.input;
        });
        if (disable == arcs.disables.end())
            throw Error(spec.name + ": the enable arc from " + enable.input + " has no disable arc");
        for (bool rises : {true, false}) {
            EnableGroup group{enable, *disable, {}, rises};
            for (const State& state : enable.side_states) {
                state_index(*disable, state);
                if (enable_rises(spec, enable, state) == rises) group.states.push_back(state);
            }
            if (!group.states.empty()) groups.push_back(group);
        }
    }
    return groups;
}

liberty::InternalPower enable_group_power(const CellSpec& spec, const EnableGroup& group,
                                          const std::vector<double>& slews, const std::vector<double>& loads,
                                          const ZCapacitance& z, const StateEnergy& enable,
                                          const StateEnergy& disable) {
    if (group.states.empty()) throw Error(spec.name + ": an enable group from " + group.enable.input + " has no state");
    liberty::InternalPower power;
    power.related_pin = group.enable.input;
    power.when = condition(group.states, others(spec.inputs, group.enable.input));
    for (bool rise : {true, false}) {
        liberty::Table& table = rise ? power.rise_power : power.fall_power;
        const StateEnergy& source = rise == group.enable_rises ? enable : disable;
        table.index_1 = slews;
        for (double load : loads) table.index_2.push_back(load + (rise ? z.rise : z.fall));
        for (double slew : slews) {
            std::vector<double> row;
            for (double load : loads) {
                double largest = -INFINITY;
                for (const State& state : group.states) {
                    const double energy = source(state, slew, load);
                    if (!std::isfinite(energy))
                        throw Error(spec.name + ": energy " + number_text(energy) + " J from " + group.enable.input +
                                    " in " + state_text(state) + " is not a number");
                    largest = std::max(largest, energy);
                }
                row.push_back(largest);
            }
            table.values.push_back(row);
        }
    }
    return power;
}

std::size_t state_index(const Arc& arc, const State& state) {
    const auto found = std::find(arc.side_states.begin(), arc.side_states.end(), state);
    if (found == arc.side_states.end())
        throw Error("the " + arc.type + " arc from " + arc.input + " has no side state " + state_text(state));
    return static_cast<std::size_t>(found - arc.side_states.begin());
}

std::vector<State> floating_states(const Function& three_state, const std::vector<std::string>& inputs) {
    std::vector<State> states;
    for (const State& state : every_state(inputs))
        if (three_state(state)) states.push_back(state);
    if (states.empty()) throw Error("three_state \"" + three_state.text() + "\" never holds");
    return states;
}

std::vector<State> floating_states(const CellSpec& spec) {
    try {
        return floating_states(Function(spec.three_state, spec.inputs), spec.inputs);
    } catch (const Error& failure) {
        throw Error(spec.name + ": " + failure.what());
    }
}

spice::Job z_job(const Kit& kit, const Corner& corner, const CellSpec& spec, const std::vector<State>& states,
                 const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    if (states.empty()) throw Error(spec.name + ": no floating state for the Z capacitance deck");
    const double start = 0.1e-9;
    const double stop = stop_time(spec, start + z_ramp_s, 0) + 1e-9;
    std::string rendered;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < states.size(); ++k) {
        const std::string name = std::to_string(k);
        rendered += spice::render_file(decks / "zcap_state.sp", {{"name", name},
                                                                 {"state", state_text(states[k])},
                                                                 {"levels", held_inputs(spec, states[k], "", corner.vdd, stop)},
                                                                 {"start", number_text(start)},
                                                                 {"end", number_text(start + z_ramp_s)},
                                                                 {"stop", number_text(stop)},
                                                                 {"step", number_text(stop / z_steps)},
                                                                 {"max_step", number_text(stop / z_steps)},
                                                                 {"vdd", number_text(corner.vdd)}});
        expected.push_back("rise_" + name);
        expected.push_back("fall_" + name);
    }
    return cell_job(kit, spec, "zcap.sp",
                    {{"ramp", number_text(z_ramp_s)}, {"corner", corner_text}, {"inputs", input_sources(spec)},
                     {"states", rendered}},
                    job_name, expected, decks);
}

ZCapacitance read_z(const spice::Result& result, const std::string& state) {
    ZCapacitance measured;
    for (const auto& [edge, value] : {std::pair{"rise_", &measured.rise}, {"fall_", &measured.fall}}) {
        const std::string name = edge + state;
        const auto found = result.values.find(name);
        if (found == result.values.end()) throw Error("Z capacitance: no " + name + " value");
        *value = found->second;
        if (!std::isfinite(*value) || !(*value > 0))
            throw Error("Z capacitance: " + name + " value " + number_text(*value) + " F is not positive");
    }
    return measured;
}

spice::Job enable_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                      const Arc& arc, const State& state, const std::vector<std::pair<double, double>>& slew_loads,
                      const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    if (arc.type != "three_state_enable") throw Error(spec.name + ": " + arc.input + " arc is no enable arc");
    const double vdd = corner.vdd;
    const bool input_rises = arc.sense == "positive_unate";
    const bool output_rises = enable_rises(spec, arc, state);

    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slew_loads.size(); ++k) {
        const auto [slew, load] = slew_loads[k];
        const std::string name = std::to_string(k);
        const double hold_until = hold_from_s + hold_s + 10 * spec.line_ohm * (0.5 * spec.line_farad + load);
        auto values = stimulus(kit, corner, header, spec, arc.input, input_rises, slew, load, name, decks,
                               hold_until + released_before_edge_s);
        add_thresholds(values, header, vdd, input_rises, output_rises);
        const double pulled = load + spec.line_farad + output_estimate_farad;
        values["held"] = output_rises ? "0" : number_text(vdd);
        values["hold"] = number_text(std::max(least_hold_siemens, pulled / hold_time_constant_s));
        values["hold_from"] = number_text(hold_from_s);
        values["hold_on"] = number_text(hold_from_s + hold_edge_s);
        values["hold_until"] = number_text(hold_until);
        values["released"] = number_text(hold_until + hold_edge_s);
        points += spice::render_file(decks / "enable_point.sp", values);
        expected.push_back("d" + name);
        expected.push_back("s" + name);
        expect_supply(expected, name);
    }
    return cell_job(kit, spec, "enable.sp",
                    {{"input", arc.input}, {"sense", arc.sense}, {"state", state_text(state)}, {"corner", corner_text},
                     {"sides", side_sources(state)}, {"points", points}},
                    job_name, expected, decks);
}

Measured read_enable_point(const spice::Result& result, std::size_t k, bool rises, double vdd, double stored) {
    const std::string name = std::to_string(k);
    const auto value = [&](const std::string& key) {
        const auto found = result.values.find(key);
        if (found == result.values.end()) throw Error("enable point " + name + ": no value " + key);
        return found->second;
    };
    Edge edge{value("d" + name), value("s" + name), 0};
    if (!std::isfinite(edge.delay) || !(edge.slew > 0))
        throw Error("enable point " + name + ": delay " + number_text(edge.delay) + " s or slew " +
                    number_text(edge.slew) + " s is not usable");
    const ChargeRecord record{value("q" + name), value("b" + name), value("a" + name), value("w" + name)};
    edge.energy = internal_energy(record, vdd, stored, true);
    Measured measured;
    measured.has_rise = rises;
    measured.has_fall = !rises;
    (rises ? measured.rise : measured.fall) = edge;
    return measured;
}

spice::Job disable_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                       const Arc& arc, const State& state, const std::vector<double>& slews,
                       const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    if (arc.type != "three_state_disable") throw Error(spec.name + ": " + arc.input + " arc is no disable arc");
    const double vdd = corner.vdd;
    const bool input_rises = arc.sense == "positive_unate";
    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slews.size(); ++k) {
        const std::string name = std::to_string(k);
        auto values = stimulus(kit, corner, header, spec, arc.input, input_rises, slews[k], 0, name, decks);
        values["input_level"] = number_text(vdd * (input_rises ? header.input_threshold_rise : header.input_threshold_fall));
        values["input_edge"] = input_rises ? "rise" : "fall";
        values["mid"] = number_text(0.5 * vdd);
        const double step = std::min(std::stod(values.at("stop")) / 1000, disable_longest_step_s);
        values["step"] = number_text(step / 2);
        values["max_step"] = number_text(step);
        points += spice::render_file(decks / "disable_point.sp", values);
        expected.push_back("d" + name);
        expected.push_back("e" + name);
    }
    return cell_job(kit, spec, "disable.sp",
                    {{"input", arc.input}, {"sense", arc.sense}, {"state", state_text(state)}, {"corner", corner_text},
                     {"sides", side_sources(state)}, {"points", points}, {"mid", number_text(0.5 * vdd)}},
                    job_name, expected, decks);
}

spice::Job disable_energy_job(const Kit& kit, const Corner& corner, const liberty::Header& header,
                              const CellSpec& spec, const Arc& arc, const State& state,
                              const std::vector<std::pair<double, double>>& slew_loads, const std::string& job_name,
                              const std::string& corner_text, const fs::path& decks) {
    if (arc.type != "three_state_disable") throw Error(spec.name + ": " + arc.input + " arc is no disable arc");
    const bool input_rises = arc.sense == "positive_unate";
    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slew_loads.size(); ++k) {
        const std::string name = std::to_string(k);
        points += spice::render_file(decks / "hidden_point.sp",
                                     stimulus(kit, corner, header, spec, arc.input, input_rises, slew_loads[k].first,
                                              slew_loads[k].second, name, decks));
        expect_supply(expected, name);
    }
    return cell_job(kit, spec, "arc.sp",
                    {{"input", arc.input}, {"sense", "output floating after the edge"}, {"state", state_text(state)},
                     {"corner", corner_text}, {"sides", side_sources(state)}, {"points", points}},
                    job_name, expected, decks);
}

double read_disable_energy(const spice::Result& result, std::size_t k, double vdd) {
    const std::string name = std::to_string(k);
    ChargeRecord record;
    for (const auto& [kind, into] : {std::pair{"q", &record.charge}, {"b", &record.current_before},
                                     {"a", &record.current_after}, {"w", &record.window}}) {
        const auto found = result.values.find(kind + name);
        if (found == result.values.end()) throw Error("disable energy point " + name + ": no value " + kind + name);
        *into = found->second;
    }
    return internal_energy(record, vdd, 0, false);
}

double read_disable_point(const spice::Result& result, std::size_t k) {
    const std::string key = "d" + std::to_string(k);
    const auto found = result.values.find(key);
    if (found == result.values.end()) throw Error("disable point " + std::to_string(k) + ": no value " + key);
    // a slow edge can turn the output stage off before the input reaches its threshold
    if (!std::isfinite(found->second))
        throw Error("disable point " + std::to_string(k) + ": delay " + number_text(found->second) + " s is not a number");
    const std::string end_key = "e" + std::to_string(k);
    const auto end = result.values.find(end_key);
    if (end == result.values.end()) throw Error("disable point " + std::to_string(k) + ": no value " + end_key);
    if (!(end->second < 0))
        throw Error("disable point " + std::to_string(k) + ": the current into the held output ends the run at " +
                    number_text(end->second + 0.1) + " of its value before the edge, not below a tenth");
    return found->second;
}

}  // namespace farwire::characterise
