#include "proof/energy_check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <tuple>

#include "char/cells.hpp"
#include "char/characterise.hpp"
#include "char/jobs.hpp"
#include "char/logic.hpp"
#include "common/error.hpp"

namespace farwire::proof {

using characterise::Arc;
using characterise::CellSpec;
using characterise::ChargeRecord;
using characterise::ClassWorst;
using characterise::EnableGroup;
using characterise::Hidden;
using characterise::PowerRecord;
using characterise::State;
using characterise::ZCapacitance;
using characterise::condition;
using characterise::driven_energy;
using characterise::enable_groups;
using characterise::floating_energy;
using characterise::kit_header;
using characterise::library_cells;
using characterise::others;
using characterise::outside_load;
using characterise::pick_cells;
using characterise::power_enable_job;
using characterise::power_energy;
using characterise::power_job;
using characterise::read_charge;
using characterise::output_floats;
using characterise::power_floating_job;
using characterise::still_transitions;
using characterise::take_worst;
using characterise::timed_arcs;

namespace {

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

enum class Kind { data, enable, hidden };

// A group of the written library to check, with the side states its when stands for
struct Group {
    const liberty::Cell* cell = nullptr;
    CellSpec spec;
    const liberty::InternalPower* power = nullptr;
    std::string input;
    Kind kind = Kind::data;
    bool positive = true;               // a data arc's sense
    bool three_state = false;
    ZCapacitance z;                     // three-state outputs, as written
    EnableGroup enable;                 // enable groups
    std::vector<State> states;
    std::vector<std::pair<double, double>> points;  // slew, load outside the cell
};

const liberty::Pin& output_of(const liberty::Cell& cell) {
    for (const auto& pin : cell.pins)
        if (pin.direction == "output") return pin;
    throw Error(cell.name + ": no output pin");
}

// Every (slew, load) of a group's tables. A three-state table is indexed by C_Z of its edge plus
// the load outside the cell, and both edges must leave the same outside loads.
std::vector<std::pair<double, double>> table_points(const Group& group) {
    const liberty::Table& rise = group.power->rise_power;
    const liberty::Table& fall = group.power->fall_power;
    std::vector<double> loads = rise.index_2;
    if (group.three_state) {
        if (fall.index_2.size() != rise.index_2.size())
            throw Error(group.cell->name + ": internal_power from " + group.input + " when \"" + group.power->when +
                        "\" has rise and fall tables of different loads");
        for (std::size_t j = 0; j < loads.size(); ++j) {
            loads[j] = outside_load(rise.index_2[j], group.z.rise);
            const double from_fall = outside_load(fall.index_2[j], group.z.fall);
            if (std::fabs(from_fall - loads[j]) > 1e-6 * loads[j])
                throw Error(group.cell->name + ": internal_power from " + group.input + " when \"" + group.power->when +
                            "\" leaves " + number(loads[j] * 1e15) + " fF outside the cell on its rise index and " +
                            number(from_fall * 1e15) + " fF on its fall index");
        }
    }
    std::vector<std::pair<double, double>> points;
    for (double slew : rise.index_1)
        for (double load : loads) points.emplace_back(slew, load);
    return points;
}

std::vector<Group> groups_of(const Kit& kit, const wire::PerLength& wire, const liberty::Library& library) {
    const auto all = library_cells(kit, wire);
    std::vector<Group> groups;
    for (const auto& cell : library.cells) {
        const CellSpec spec = pick_cells(all, {cell.name}).front();
        const bool three_state = !spec.three_state.empty();
        const auto arcs = timed_arcs(spec);
        const auto hidden = still_transitions(spec);
        const auto enables = three_state ? enable_groups(spec) : std::vector<EnableGroup>{};
        const liberty::Pin& output = output_of(cell);
        if (output.three_state.empty() == three_state)
            throw Error(library.header.source.string() + ": cell " + cell.name + " pin " + output.name +
                        ": three_state \"" + output.three_state + "\" where the kit's cell has \"" + spec.three_state +
                        "\"");
        const ZCapacitance z = three_state ? written_z_of(output, cell.name, library.header.source) : ZCapacitance{};
        if (output.timings.empty()) throw Error(cell.name + ": no timing to take the hidden load from");
        double hidden_load = output.timings.front().cell_rise.index_2.at(0);
        if (three_state) hidden_load = outside_load(hidden_load, z.rise);

        // output groups: the data arc or enable group whose states the when stands for
        for (const auto& power : output.internal_powers) {
            Group group{&cell, spec, &power, power.related_pin, Kind::data, true, three_state, z, {}, {}, {}};
            const auto arc = std::find_if(arcs.begin(), arcs.end(), [&](const Arc& candidate) {
                return candidate.type == "combinational" && candidate.input == power.related_pin &&
                       condition(candidate.side_states, others(spec.inputs, candidate.input)) == power.when;
            });
            const auto enable = std::find_if(enables.begin(), enables.end(), [&](const EnableGroup& candidate) {
                return candidate.enable.input == power.related_pin &&
                       condition(candidate.states, others(spec.inputs, candidate.enable.input)) == power.when;
            });
            if (arc != arcs.end()) {
                group.positive = arc->sense == "positive_unate";
                group.states = arc->side_states;
            } else if (enable != enables.end()) {
                group.kind = Kind::enable;
                group.enable = *enable;
                group.states = enable->states;
            } else {
                throw Error(cell.name + ": internal_power from " + power.related_pin + " when \"" + power.when +
                            "\" matches no arc of " + spec.function +
                            (three_state ? " and no enable group of three_state " + spec.three_state : ""));
            }
            group.points = table_points(group);
            groups.push_back(group);
        }

        // hidden groups under the inputs
        for (const auto& pin : cell.pins) {
            if (pin.direction != "input") continue;
            for (const auto& power : pin.internal_powers) {
                const auto still = std::find_if(hidden.begin(), hidden.end(), [&](const Hidden& candidate) {
                    return candidate.input == pin.name &&
                           condition(candidate.side_states, others(spec.inputs, candidate.input)) == power.when;
                });
                if (still == hidden.end())
                    throw Error(cell.name + ": hidden power of " + pin.name + " when \"" + power.when +
                                "\" is no state that leaves the output still");
                Group group{&cell, spec, &power, pin.name, Kind::hidden, true, three_state, z, {},
                            still->side_states, {}};
                for (double slew : power.rise_power.index_1) group.points.emplace_back(slew, hidden_load);
                groups.push_back(group);
            }
        }
    }
    return groups;
}

PowerRecord power_record(const spice::Result& result, const std::string& name) {
    const ChargeRecord charge = read_charge(result, name);
    return {result.values.at("e" + name), result.values.at("c" + name), charge.current_before, charge.current_after,
            charge.window};
}

// A point of a data or hidden deck, by the output's edge (hidden: the input's)
PointEnergy toggled_point(const Group& group, const spice::Result& result, std::size_t p, double vdd) {
    double by_input[2];
    for (int edge = 0; edge < 2; ++edge) {
        const PowerRecord record = power_record(result, std::to_string(p) + (edge == 0 ? "r" : "f"));
        const bool output_rises = (edge == 0) == group.positive;
        if (group.kind == Kind::hidden)
            by_input[edge] = power_energy(record, vdd, false);
        else if (group.three_state)
            by_input[edge] = driven_energy(record, vdd, output_rises ? group.z.rise : group.z.fall);
        else
            by_input[edge] = power_energy(record, vdd, true);
    }
    const bool straight = group.kind == Kind::hidden || group.positive;
    return {straight ? by_input[0] : by_input[1], straight ? by_input[1] : by_input[0]};
}

// A point of an enable deck: the enable edge moves the output from its held rail, the disable
// edge leaves it floating
PointEnergy enable_point(const Group& group, const spice::Result& result, std::size_t p, double vdd) {
    const bool rises = group.enable.enable_rises;
    const std::string enable_name = std::to_string(p) + "e";
    check_held_level(result.values.at("h" + enable_name), rises, vdd);
    const double enabled = driven_energy(power_record(result, enable_name), vdd, rises ? group.z.rise : group.z.fall);
    const double disabled = floating_energy(power_record(result, std::to_string(p) + "d"), vdd);
    return {rises ? enabled : disabled, rises ? disabled : enabled};
}

}  // namespace

ZCapacitance written_z_of(const liberty::Pin& output, const std::string& cell, const std::filesystem::path& file) {
    for (const auto& [name, value] : {std::pair{"rise_capacitance", output.rise_capacitance},
                                      {"fall_capacitance", output.fall_capacitance}})
        if (!std::isfinite(value) || !(value > 0))
            throw Error(file.string() + ": cell " + cell + " pin " + output.name + ": " + name + " " +
                        number(value * 1e15) + " fF is missing or not above zero, and a three-state output needs C_Z");
    return {output.rise_capacitance, output.fall_capacitance};
}

void check_held_level(double level, bool rises, double vdd) {
    const double held = rises ? 0 : vdd;
    if (!(std::fabs(level - held) <= held_tolerance * vdd))
        throw Error("the output starts its window at " + number(level) + " V, not at the held " + number(held) + " V");
}

PointEnergy largest_over_states(const std::vector<PointEnergy>& states) {
    if (states.empty()) throw Error("no side state to take the largest energy of");
    PointEnergy largest = states.front();
    for (const PointEnergy& state : states) {
        if (!std::isfinite(state.rise) || !std::isfinite(state.fall))
            throw Error("a side state's energy is not a number");
        largest.rise = std::max(largest.rise, state.rise);
        largest.fall = std::max(largest.fall, state.fall);
    }
    return largest;
}

EnergyCheck check_energies(const Kit& kit, const Corner& corner, const wire::PerLength& wire,
                           const liberty::Library& library, const std::string& corner_text,
                           const std::filesystem::path& decks, const spice::PoolOptions& pool) {
    const liberty::Header header = kit_header(kit, corner);
    const auto groups = groups_of(kit, wire, library);

    // one deck for each group and side state
    std::vector<spice::Job> jobs;
    std::vector<std::pair<std::size_t, std::size_t>> owners;   // group, state
    std::vector<bool> on_bus;                                    // a floating output held by the bus
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (std::size_t state = 0; state < groups[g].states.size(); ++state) {
            const Group& group = groups[g];
            const std::string name =
                "energy_" + group.spec.name + "_" + std::to_string(g) + "_" + std::to_string(state);
            if (group.kind == Kind::hidden && output_floats(group.spec, group.input, group.states[state])) {
                // the bus holds the floating output at each level, and the costlier cycle is written
                for (bool bus_high : {false, true}) {
                    jobs.push_back(power_floating_job(kit, corner, header, group.spec, group.input,
                                                      group.states[state], group.points, bus_high,
                                                      name + (bus_high ? "_bus1" : "_bus0"), corner_text, decks));
                    owners.emplace_back(g, state);
                    on_bus.push_back(true);
                }
                continue;
            }
            jobs.push_back(group.kind == Kind::enable
                               ? power_enable_job(kit, corner, header, group.spec, group.enable.enable,
                                                  group.enable.disable, group.states[state], group.points, name,
                                                  corner_text, decks)
                               : power_job(kit, corner, header, group.spec, group.input, group.states[state],
                                           group.points, name, corner_text, decks));
            owners.emplace_back(g, state);
            on_bus.push_back(false);
        }
    const auto results = spice::run_jobs(jobs, pool);

    // every state's energy at each point, by the output's edge (hidden: the input's)
    std::map<std::pair<std::size_t, std::size_t>, std::vector<PointEnergy>> by_state;   // group, point
    std::map<std::tuple<std::size_t, std::size_t, std::size_t>, std::vector<PointEnergy>> bus_levels;  // group, state, point
    EnergyCheck check;
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        const Group& group = groups[owners[k].first];
        check.runs += 1;
        check.cached += results[k].cached ? 1 : 0;
        for (std::size_t p = 0; p < group.points.size(); ++p) {
            try {
                const PointEnergy energy = group.kind == Kind::enable ? enable_point(group, results[k], p, corner.vdd)
                                                                      : toggled_point(group, results[k], p, corner.vdd);
                if (on_bus[k])
                    bus_levels[{owners[k].first, owners[k].second, p}].push_back(energy);
                else
                    by_state[{owners[k].first, p}].push_back(energy);
            } catch (const std::exception& failure) {
                throw Error(jobs[k].name + ": point " + std::to_string(p) + ": " + failure.what());
            }
        }
    }
    for (const auto& [key, levels] : bus_levels)
        by_state[{std::get<0>(key), std::get<2>(key)}].push_back(costlier_cycle(levels));

    // against the written tables
    for (std::size_t g = 0; g < groups.size(); ++g) {
        const Group& group = groups[g];
        const auto& power = *group.power;
        const bool hidden = group.kind == Kind::hidden;
        for (std::size_t p = 0; p < group.points.size(); ++p) {
            const PointEnergy energy = largest_over_states(by_state.at({g, p}));
            const std::size_t i = hidden ? p : p / power.rise_power.index_2.size();
            const std::size_t j = hidden ? p : p % power.rise_power.index_2.size();
            const double written_rise = hidden ? power.rise_power.values.at(0).at(i) : power.rise_power.values.at(i).at(j);
            const double written_fall = hidden ? power.fall_power.values.at(0).at(i) : power.fall_power.values.at(i).at(j);
            const auto where = [&](const std::string& what) {
                return group.cell->name + " " + group.input + what + (power.when.empty() ? "" : " when " + power.when) +
                       " at " + number(group.points[p].first * 1e9) + " ns, " + number(group.points[p].second * 1e15) +
                       " fF" + (group.three_state ? " outside" : "");
            };
            if (group.kind == Kind::enable) {
                const bool rises = group.enable.enable_rises;
                take_worst(rises ? check.internal_rise : check.disable_rise, written_rise, energy.rise,
                           where(rises ? " enabling" : " disabling"));
                take_worst(rises ? check.disable_fall : check.internal_fall, written_fall, energy.fall,
                           where(rises ? " disabling" : " enabling"));
            } else {
                const std::string what = hidden ? " still" : " to output";
                take_worst(hidden ? check.hidden_rise : check.internal_rise, written_rise, energy.rise, where(what));
                take_worst(hidden ? check.hidden_fall : check.internal_fall, written_fall, energy.fall, where(what));
            }
            check.points += 1;
        }
    }
    return check;
}

}  // namespace farwire::proof
