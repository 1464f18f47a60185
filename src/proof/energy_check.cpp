#include "proof/energy_check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

#include "char/cells.hpp"
#include "char/characterise.hpp"
#include "char/logic.hpp"
#include "common/error.hpp"

namespace farwire::proof {

using characterise::Arc;
using characterise::CellSpec;
using characterise::ChargeRecord;
using characterise::Function;
using characterise::Hidden;
using characterise::PowerRecord;
using characterise::State;
using characterise::arcs_of;
using characterise::condition;
using characterise::hidden_of;
using characterise::kit_header;
using characterise::library_cells;
using characterise::others;
using characterise::pick_cells;
using characterise::power_energy;
using characterise::power_job;
using characterise::read_charge;
using characterise::take_worst;

namespace {

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

// A group of the written library to check, with the side states its when stands for
struct Group {
    const liberty::Cell* cell = nullptr;
    CellSpec spec;
    const liberty::InternalPower* power = nullptr;
    std::string input;
    bool hidden = false;
    bool positive = true;               // an output arc's sense
    std::vector<State> states;
    std::vector<std::pair<double, double>> points;  // slew, load
};

const liberty::Pin& output_of(const liberty::Cell& cell) {
    for (const auto& pin : cell.pins)
        if (pin.direction == "output") return pin;
    throw Error(cell.name + ": no output pin");
}

std::vector<Group> groups_of(const Kit& kit, const wire::PerLength& wire, const liberty::Library& library) {
    const auto all = library_cells(kit, wire);
    std::vector<Group> groups;
    for (const auto& cell : library.cells) {
        const CellSpec spec = pick_cells(all, {cell.name}).front();
        const Function function(spec.function, spec.inputs);
        const auto arcs = arcs_of(function, spec.inputs);
        const auto hidden = hidden_of(function, spec.inputs);
        const liberty::Pin& output = output_of(cell);
        if (output.timings.empty()) throw Error(cell.name + ": no timing to take the hidden load from");
        const double hidden_load = output.timings.front().cell_rise.index_2.at(0);

        // output groups: the arc whose states the when stands for
        for (const auto& power : output.internal_powers) {
            const auto arc = std::find_if(arcs.begin(), arcs.end(), [&](const Arc& candidate) {
                return candidate.input == power.related_pin &&
                       condition(candidate.side_states, others(spec.inputs, candidate.input)) == power.when;
            });
            if (arc == arcs.end())
                throw Error(cell.name + ": internal_power from " + power.related_pin + " when \"" + power.when +
                            "\" matches no arc of " + spec.function);
            Group group{&cell, spec, &power, arc->input, false, arc->sense == "positive_unate", arc->side_states, {}};
            for (double slew : power.rise_power.index_1)
                for (double load : power.rise_power.index_2) group.points.emplace_back(slew, load);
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
                Group group{&cell, spec, &power, pin.name, true, true, still->side_states, {}};
                for (double slew : power.rise_power.index_1) group.points.emplace_back(slew, hidden_load);
                groups.push_back(group);
            }
        }
    }
    return groups;
}

}  // namespace

EnergyCheck check_energies(const Kit& kit, const Corner& corner, const wire::PerLength& wire,
                           const liberty::Library& library, const std::string& corner_text,
                           const std::filesystem::path& decks, const spice::PoolOptions& pool) {
    const liberty::Header header = kit_header(kit, corner);
    const auto groups = groups_of(kit, wire, library);

    // one deck for each group and side state
    std::vector<spice::Job> jobs;
    std::vector<std::pair<std::size_t, std::size_t>> owners;   // group, state
    for (std::size_t g = 0; g < groups.size(); ++g)
        for (std::size_t state = 0; state < groups[g].states.size(); ++state) {
            jobs.push_back(power_job(kit, corner, header, groups[g].spec, groups[g].input, groups[g].states[state],
                                     groups[g].points,
                                     "energy_" + groups[g].spec.name + "_" + std::to_string(g) + "_" + std::to_string(state),
                                     corner_text, decks));
            owners.emplace_back(g, state);
        }
    const auto results = spice::run_jobs(jobs, pool);

    // the slowest state's energy at each point, by the output's edge (hidden: the input's)
    std::map<std::pair<std::size_t, std::size_t>, std::pair<double, double>> energies;   // group, point -> rise, fall
    EnergyCheck check;
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        const auto [g, state] = owners[k];
        const Group& group = groups[g];
        check.runs += 1;
        check.cached += results[k].cached ? 1 : 0;
        for (std::size_t p = 0; p < group.points.size(); ++p) {
            double by_input[2];
            for (int edge = 0; edge < 2; ++edge) {
                const std::string name = std::to_string(p) + (edge == 0 ? "r" : "f");
                try {
                    const ChargeRecord charge = read_charge(results[k], name);
                    const PowerRecord record{results[k].values.at("e" + name), results[k].values.at("c" + name),
                                             charge.current_before, charge.current_after, charge.window};
                    by_input[edge] = power_energy(record, corner.vdd, !group.hidden);
                } catch (const std::exception& failure) {
                    throw Error(jobs[k].name + ": point " + name + ": " + failure.what());
                }
            }
            const double rise = group.hidden || group.positive ? by_input[0] : by_input[1];
            const double fall = group.hidden || group.positive ? by_input[1] : by_input[0];
            auto found = energies.find({g, p});
            if (found == energies.end())
                energies[{g, p}] = {rise, fall};
            else
                found->second = {std::max(found->second.first, rise), std::max(found->second.second, fall)};
        }
    }

    // against the written tables
    for (std::size_t g = 0; g < groups.size(); ++g) {
        const Group& group = groups[g];
        const auto& power = *group.power;
        for (std::size_t p = 0; p < group.points.size(); ++p) {
            const auto [rise, fall] = energies.at({g, p});
            const std::size_t i = group.hidden ? p : p / power.rise_power.index_2.size();
            const std::size_t j = group.hidden ? p : p % power.rise_power.index_2.size();
            const double written_rise = group.hidden ? power.rise_power.values.at(0).at(i) : power.rise_power.values.at(i).at(j);
            const double written_fall = group.hidden ? power.fall_power.values.at(0).at(i) : power.fall_power.values.at(i).at(j);
            const std::string where = group.cell->name + " " + group.input + (group.hidden ? " still" : " to output") +
                                      (power.when.empty() ? "" : " when " + power.when) + " at " +
                                      number(group.points[p].first * 1e9) + " ns, " +
                                      number(group.points[p].second * 1e15) + " fF";
            take_worst(group.hidden ? check.hidden_rise : check.internal_rise, written_rise, rise, where);
            take_worst(group.hidden ? check.hidden_fall : check.internal_fall, written_fall, fall, where);
            check.points += 1;
        }
    }
    return check;
}

}  // namespace farwire::proof
