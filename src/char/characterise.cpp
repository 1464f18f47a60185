#include "char/characterise.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <tuple>

#include "char/energy.hpp"
#include "char/grid.hpp"
#include "char/jobs.hpp"
#include "char/three_state.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "common/usage.hpp"
#include "liberty/header.hpp"
#include "spice/render.hpp"

namespace farwire::characterise {

namespace fs = std::filesystem;

namespace {

// Input slew at which the lanes' far-end slews are read for the slew index
constexpr double reach_slew_s = 1.5e-9;

// Points a deck of the grid's passes gathers whole slew rows up to (deck_points)
constexpr std::size_t points_per_deck = 24;

// Slews a deck of a disable round holds, one transient each
constexpr std::size_t disable_slews_per_deck = 8;

// "1583%" for a share of 15.83
std::string whole_percent(double share) {
    char text[64];
    std::snprintf(text, sizeof text, "%.0f%%", 100 * share);
    return text;
}

using PointKey = std::tuple<std::size_t, std::size_t, double, double>;   // arc, state, slew, load

// Loads are outside the cell. A three-state cell's tables are written with its Z capacitance
// added to them, so that they are indexed by the net total that an STA tool computes.
struct Work {
    CellSpec spec;
    std::vector<Arc> arcs;
    std::vector<Arc> disables;          // three-state: measured at one load, by slew
    ZCapacitance z;                     // three-state: as written
    std::map<std::tuple<std::size_t, std::size_t, double>, double> disable_delay;   // arc, state, slew
    std::vector<double> disable_slews;  // the disable tables' own slew index
    bool disable_done = false;
    int disable_rounds = 0;
    std::optional<double> worst_disable_centre;
    std::map<PointKey, double> disable_energy;          // disable arc, state, slew, load
    std::vector<double> slews;
    std::vector<double> loads;
    std::map<PointKey, Measured> points;
    std::vector<Hidden> hidden;
    std::map<std::tuple<std::size_t, std::size_t, double>, PointEnergy> hidden_energy;
    std::vector<State> states;          // every input state, for leakage
    std::vector<double> leakage;        // W, by state
    bool done = false;
    std::string left_out;               // why the cell is not written
    int rounds = 0;
    int transients = 0;
    std::optional<double> worst_centre;
};

struct PendingJob {
    Work* work = nullptr;
    std::size_t arc = 0;
    std::size_t state = 0;
    std::vector<std::pair<double, double>> points;  // slew, load
};

}  // namespace



namespace {

// One state a pin's capacitance is measured in: the first of the first arc from it
const State& pin_state(const std::vector<Arc>& arcs, const std::string& input) {
    for (const auto& arc : arcs)
        if (arc.input == input) return arc.side_states.front();
    throw Error("input " + input + " has no arc");
}

// rise, fall; a three-state output's entry is its written Z capacitance
using PinCaps = std::map<std::string, std::pair<double, double>>;

// z_only: cells whose Z capacitance alone is needed, for the bus loads
std::map<std::string, PinCaps> pin_capacitances(const Kit& kit, const Corner& corner,
                                                const std::vector<CellSpec>& cells,
                                                const std::vector<CellSpec>& z_only, const Options& options,
                                                const std::string& corner_text, Pass& pass) {
    // one deck per cell for its inputs, and one per three-state cell for Z in every floating state
    std::vector<spice::Job> jobs;
    std::vector<const CellSpec*> owners;
    for (const auto& cell : cells) {
        const auto arcs = timed_arcs(cell);
        std::vector<std::pair<std::string, State>> pins;
        for (const auto& input : cell.inputs) pins.emplace_back(input, pin_state(arcs, input));
        jobs.push_back(pin_job(kit, corner, cell, pins, "pin_" + cell.name, corner_text, options.decks));
        owners.push_back(&cell);
    }
    const std::size_t inputs = jobs.size();

    std::vector<CellSpec> z_cells = cells;
    for (const auto& cell : z_only)
        if (std::none_of(cells.begin(), cells.end(), [&](const CellSpec& spec) { return spec.name == cell.name; }))
            z_cells.push_back(cell);
    std::vector<std::size_t> z_counts;
    for (const auto& cell : z_cells) {
        if (cell.three_state.empty()) continue;
        const auto states = floating_states(cell);
        jobs.push_back(z_job(kit, corner, cell, states, "z_" + cell.name, corner_text, options.decks));
        owners.push_back(&cell);
        z_counts.push_back(states.size());
    }

    const auto results = run_pass(jobs, options.pool, pass);
    std::map<std::string, PinCaps> caps;
    for (std::size_t k = inputs; k < jobs.size(); ++k) {
        std::vector<ZCapacitance> states;
        for (std::size_t state = 0; state < z_counts[k - inputs]; ++state) {
            try {
                states.push_back(read_z(results[k], std::to_string(state)));
            } catch (const Error& failure) {
                throw Error(jobs[k].name + ": " + failure.what());
            }
            pass.transients += 2;
        }
        const ZCapacitance written = written_z(largest_z(states));
        caps[owners[k]->name][owners[k]->output] = {written.rise, written.fall};
    }
    for (std::size_t k = 0; k < inputs; ++k) {
        for (const auto& input : owners[k]->inputs) {
            const double rise = results[k].values.at("rise_" + input);
            const double fall = results[k].values.at("fall_" + input);
            if (!(rise > 0) || !(fall > 0))
                throw Error(jobs[k].name + ": pin capacitance of " + input + " " + number_text(rise) + " F rising, " +
                            number_text(fall) + " F falling is not positive");
            caps[owners[k]->name][input] = {rise, fall};
            pass.transients += 2;
        }
    }
    return caps;
}

}  // namespace


namespace {

// Runs every pending job in one pool call and files the values under their points.
void run_pending(const Kit& kit, const Corner& corner, const liberty::Header& header,
                 std::vector<PendingJob>& pending, const std::string& prefix, const Options& options,
                 const std::string& corner_text, Pass& pass) {
    std::vector<spice::Job> jobs;
    for (std::size_t k = 0; k < pending.size(); ++k) {
        const CellSpec& spec = pending[k].work->spec;
        const Arc& arc = pending[k].work->arcs[pending[k].arc];
        const State& state = arc.side_states[pending[k].state];
        const std::string name = prefix + "_" + std::to_string(k);
        jobs.push_back(arc.type == "three_state_enable"
                           ? enable_job(kit, corner, header, spec, arc, state, pending[k].points, name, corner_text,
                                        options.decks)
                           : arc_job(kit, corner, header, spec, arc, state, pending[k].points, name, corner_text,
                                     options.decks));
    }
    const auto results = run_pass(jobs, options.pool, pass);
    for (std::size_t k = 0; k < pending.size(); ++k) {
        auto& job = pending[k];
        const Arc& arc = job.work->arcs[job.arc];
        const bool enable = arc.type == "three_state_enable";
        const bool positive = arc.sense == "positive_unate";
        const bool rises = enable && enable_rises(job.work->spec, arc, arc.side_states[job.state]);
        const ZCapacitance& z = job.work->z;
        for (std::size_t p = 0; p < job.points.size(); ++p) {
            const double load = job.points[p].second;
            Measured measured;
            try {
                measured = enable ? read_enable_point(results[k], p, rises, corner.vdd, load + (rises ? z.rise : z.fall))
                                  : read_point(results[k], p, positive, corner.vdd, load + z.rise, load + z.fall);
            } catch (const Error& failure) {
                throw Error(jobs[k].name + " (" + job.work->spec.name + "): " + failure.what());
            }
            job.work->points[{job.arc, job.state, job.points[p].first, job.points[p].second}] = measured;
        }
        const int transients = (enable ? 1 : 2) * static_cast<int>(job.points.size());
        job.work->transients += transients;
        pass.transients += transients;
    }
}

enum class Field { delay, slew, energy };

// The written load index of one output edge: the loads outside the cell, with a three-state
// output's own capacitance added
std::vector<double> z_indexed(const Work& work, bool rise) {
    std::vector<double> index = work.loads;
    if (!work.spec.three_state.empty())
        for (double& load : index) load += rise ? work.z.rise : work.z.fall;
    return index;
}

// The slowest state's value at a point, for one table
double table_value(const Work& work, std::size_t arc, double slew, double load, bool rise, Field field) {
    std::vector<Measured> states;
    for (std::size_t state = 0; state < work.arcs[arc].side_states.size(); ++state) {
        const auto found = work.points.find({arc, state, slew, load});
        if (found == work.points.end())
            throw Error(work.spec.name + ": no value at slew " + number_text(slew) + " s, load " + number_text(load) + " F");
        states.push_back(found->second);
    }
    const Measured worst = slowest(states);
    if (!(rise ? worst.has_rise : worst.has_fall))
        throw Error(work.spec.name + ": no side state of the " + work.arcs[arc].input + " arc moves the output " +
                    (rise ? "up" : "down"));
    const Edge& edge = rise ? worst.rise : worst.fall;
    return field == Field::delay ? edge.delay : field == Field::slew ? edge.slew : edge.energy;
}

// Points the grid needs that have no value yet, by arc and state, gathered into decks by
// deck_points
std::vector<PendingJob> missing_points(Work& work, bool with_centres) {
    const auto wanted = grid_points(work.slews, work.loads, with_centres);
    std::vector<PendingJob> jobs;
    for (std::size_t arc = 0; arc < work.arcs.size(); ++arc)
        for (std::size_t state = 0; state < work.arcs[arc].side_states.size(); ++state) {
            std::map<double, std::vector<double>> rows;
            for (const auto& [slew, load] : wanted)
                if (!work.points.count({arc, state, slew, load})) rows[slew].push_back(load);
            for (auto& points : deck_points(rows, points_per_deck)) jobs.push_back({&work, arc, state, std::move(points)});
        }
    return jobs;
}

// The disable delay of one edge at a slew: the slowest side state in which the output starts
// from that edge's level (rise: 0 to Z)
double disable_value(const Work& work, std::size_t arc, double slew, bool rise) {
    double slowest_state = -INFINITY;
    for (std::size_t state = 0; state < work.disables[arc].side_states.size(); ++state) {
        if (enable_rises(work.spec, work.disables[arc], work.disables[arc].side_states[state]) != rise) continue;
        const auto found = work.disable_delay.find({arc, state, slew});
        if (found == work.disable_delay.end())
            throw Error(work.spec.name + ": no disable delay at slew " + number_text(slew) + " s");
        slowest_state = std::max(slowest_state, found->second);
    }
    if (!std::isfinite(slowest_state))
        throw Error(work.spec.name + ": no side state of the " + work.disables[arc].input + " disable arc starts from " +
                    (rise ? "0" : "1"));
    return slowest_state;
}

// Slews of the disable index that have no value yet, with the centres of its intervals where
// the index is refined
std::vector<double> disable_slews_wanted(const Work& work, bool with_centres) {
    std::vector<double> wanted = work.disable_slews;
    if (with_centres)
        for (double slew : centres(work.disable_slews)) wanted.push_back(slew);
    std::sort(wanted.begin(), wanted.end());
    return wanted;
}

// Moves the disable tables to their next slew index; true when every centre holds or the cell
// is left out.
bool refine_disable(Work& work, const Options& options) {
    const auto centre_slews = centres(work.disable_slews);
    std::vector<SlewTable> tables;
    for (std::size_t arc = 0; arc < work.disables.size(); ++arc)
        for (bool rise : {true, false}) {
            SlewTable table;
            for (double slew : work.disable_slews) table.at_slews.push_back(disable_value(work, arc, slew, rise));
            for (double slew : centre_slews) table.at_centres.push_back(disable_value(work, arc, slew, rise));
            tables.push_back(table);
        }
    const SlewStep step = refine_slews(work.disable_slews, tables);
    work.worst_disable_centre = step.worst;
    if (step.settled) return true;
    if (static_cast<int>(step.slews.size()) > options.max_index_points) {
        work.left_out = "the disable centre check still misses by " + whole_percent(step.worst) + " of its bound after " +
                        std::to_string(work.disable_rounds) + " rounds, and the next disable index would hold " +
                        std::to_string(step.slews.size()) + " slews";
        return true;
    }
    work.disable_slews = step.slews;
    return false;
}

// Moves the cell to its next grid; true when every centre holds or the cell is left out.
bool refine(Work& work, const Options& options) {
    const auto centre_slews = centres(work.slews);
    const auto centre_loads = centres(work.loads);
    std::vector<Sample> tables;
    for (std::size_t arc = 0; arc < work.arcs.size(); ++arc)
        for (bool rise : {true, false})
            for (Field field : {Field::delay, Field::slew}) {
                Sample table{std::vector<std::vector<double>>(work.slews.size()),
                             std::vector<std::vector<double>>(centre_slews.size())};
                for (std::size_t i = 0; i < work.slews.size(); ++i)
                    for (double load : work.loads)
                        table.grid[i].push_back(table_value(work, arc, work.slews[i], load, rise, field));
                for (std::size_t i = 0; i < centre_slews.size(); ++i)
                    for (double load : centre_loads)
                        table.centre[i].push_back(table_value(work, arc, centre_slews[i], load, rise, field));
                tables.push_back(table);
            }
    const Step step = refine_step(work.slews, work.loads, tables);
    work.worst_centre = step.worst;
    if (step.settled) return true;
    if (static_cast<int>(step.slews.size()) > options.max_index_points ||
        static_cast<int>(step.loads.size()) > options.max_index_points) {
        work.left_out = "the centre check still misses by " + whole_percent(step.worst) + " of its bound after " +
                        std::to_string(work.rounds) + " rounds, and the next grid would hold " +
                        std::to_string(step.slews.size()) + " slews and " + std::to_string(step.loads.size()) + " loads";
        return true;
    }
    work.slews = step.slews;
    work.loads = step.loads;
    return false;
}

liberty::Table make_table(const Work& work, std::size_t arc, bool rise, Field field) {
    liberty::Table table;
    table.index_1 = work.slews;
    table.index_2 = z_indexed(work, rise);
    for (double slew : work.slews) {
        std::vector<double> row;
        for (double load : work.loads) row.push_back(table_value(work, arc, slew, load, rise, field));
        table.values.push_back(row);
    }
    return table;
}

liberty::Cell make_cell(const Kit& kit, const Work& work, const PinCaps& caps) {
    liberty::Cell cell;
    cell.name = work.spec.name;
    cell.area = work.spec.area_um2;
    cell.dont_use = work.spec.dont_use;
    for (const auto& supply : kit.supplies) {
        liberty::PgPin pin{supply, "", ""};
        if (supply == kit.power) {
            pin.type = "primary_power";
            pin.related_bias = kit.library.nwell;
        } else if (supply == kit.ground) {
            pin.type = "primary_ground";
            pin.related_bias = kit.library.pwell;
        } else if (supply == kit.library.nwell) {
            pin.type = "nwell";
        } else if (supply == kit.library.pwell) {
            pin.type = "pwell";
        } else {
            throw Error(kit.file.string() + ": supply " + supply + " is neither power, ground nor a well");
        }
        cell.pg_pins.push_back(pin);
    }
    std::sort(cell.pg_pins.begin(), cell.pg_pins.end(),
              [](const auto& left, const auto& right) { return left.name < right.name; });

    for (const auto& input : work.spec.inputs) {
        liberty::Pin pin;
        pin.name = input;
        pin.direction = "input";
        pin.rise_capacitance = caps.at(input).first;
        pin.fall_capacitance = caps.at(input).second;
        pin.related_power = kit.power;
        pin.related_ground = kit.ground;
        cell.pins.push_back(pin);
    }
    liberty::Pin output;
    output.name = work.spec.output;
    output.direction = "output";
    output.function = work.spec.function;
    output.related_power = kit.power;
    output.related_ground = kit.ground;
    const bool three_state = !work.spec.three_state.empty();
    if (three_state) {
        output.three_state = work.spec.three_state;
        output.rise_capacitance = work.z.rise;
        output.fall_capacitance = work.z.fall;
    }
    // an STA tool then reports a net past the index instead of extrapolating without a word
    output.max_capacitance = std::min(z_indexed(work, true).back(), z_indexed(work, false).back());
    for (std::size_t arc = 0; arc < work.arcs.size(); ++arc) {
        liberty::Timing timing;
        timing.related_pin = work.arcs[arc].input;
        timing.sense = work.arcs[arc].sense;
        timing.type = work.arcs[arc].type;
        timing.cell_rise = make_table(work, arc, true, Field::delay);
        timing.cell_fall = make_table(work, arc, false, Field::delay);
        timing.rise_transition = make_table(work, arc, true, Field::slew);
        timing.fall_transition = make_table(work, arc, false, Field::slew);
        output.timings.push_back(timing);

        // enable arcs are written with their disable arcs, by enable group
        if (timing.type == "three_state_enable") continue;
        liberty::InternalPower power;
        power.related_pin = work.arcs[arc].input;
        power.when = condition(work.arcs[arc].side_states, others(work.spec.inputs, work.arcs[arc].input));
        power.rise_power = make_table(work, arc, true, Field::energy);
        power.fall_power = make_table(work, arc, false, Field::energy);
        output.internal_powers.push_back(power);
    }
    for (std::size_t arc = 0; arc < work.disables.size(); ++arc) {
        liberty::Timing timing;
        timing.related_pin = work.disables[arc].input;
        timing.sense = work.disables[arc].sense;
        timing.type = work.disables[arc].type;
        for (bool rise : {true, false}) {
            liberty::Table& table = rise ? timing.cell_rise : timing.cell_fall;
            table.index_1 = work.disable_slews;
            table.index_2 = z_indexed(work, rise);
            // the output floats, so the delay does not depend on the load
            for (double slew : work.disable_slews)
                table.values.emplace_back(work.loads.size(), disable_value(work, arc, slew, rise));
        }
        output.timings.push_back(timing);
    }
    if (three_state) {
        const auto arc_of = [](const std::vector<Arc>& arcs, const Arc& wanted) {
            for (std::size_t k = 0; k < arcs.size(); ++k)
                if (arcs[k].input == wanted.input && arcs[k].type == wanted.type && arcs[k].sense == wanted.sense)
                    return k;
            throw Error("no " + wanted.type + " arc from " + wanted.input);
        };
        for (const EnableGroup& group : enable_groups(work.spec)) {
            const std::size_t enable = arc_of(work.arcs, group.enable);
            const std::size_t disable = arc_of(work.disables, group.disable);
            const auto enable_energy = [&](const State& state, double slew, double load) {
                const auto found = work.points.find({enable, state_index(group.enable, state), slew, load});
                if (found == work.points.end())
                    throw Error(work.spec.name + ": no enable energy at slew " + number_text(slew) + " s, load " +
                                number_text(load) + " F");
                const Measured& measured = found->second;
                return measured.has_rise ? measured.rise.energy : measured.fall.energy;
            };
            const auto disable_energy = [&](const State& state, double slew, double load) {
                return work.disable_energy.at({disable, state_index(group.disable, state), slew, load});
            };
            output.internal_powers.push_back(
                enable_group_power(work.spec, group, work.slews, work.loads, work.z, enable_energy, disable_energy));
        }
    }
    cell.pins.push_back(output);

    // hidden power under each input, by the input's edge
    for (std::size_t index = 0; index < work.hidden.size(); ++index) {
        const Hidden& hidden = work.hidden[index];
        liberty::InternalPower power;
        power.when = condition(hidden.side_states, others(work.spec.inputs, hidden.input));
        power.rise_power.index_1 = power.fall_power.index_1 = work.slews;
        power.rise_power.values.resize(1);
        power.fall_power.values.resize(1);
        for (double slew : work.slews) {
            double rise = -INFINITY, fall = -INFINITY;
            for (std::size_t state = 0; state < hidden.side_states.size(); ++state) {
                const auto& energy = work.hidden_energy.at({index, state, slew});
                rise = std::max(rise, energy.rise);
                fall = std::max(fall, energy.fall);
            }
            power.rise_power.values[0].push_back(rise);
            power.fall_power.values[0].push_back(fall);
        }
        for (auto& pin : cell.pins)
            if (pin.name == hidden.input) pin.internal_powers.push_back(power);
    }

    // leakage per state
    for (std::size_t state = 0; state < work.states.size(); ++state)
        cell.leakage.push_back({condition({work.states[state]}, work.spec.inputs), work.leakage.at(state)});
    return cell;
}

}  // namespace

std::vector<CellSpec> reach_lanes(const std::vector<CellSpec>& lanes) {
    if (lanes.empty()) throw Error("index ranges: no lanes to read the far-end slews of");
    std::vector<std::string> drivers;
    std::map<std::string, const CellSpec*> longest;
    for (const auto& lane : lanes) {
        if (lane.kind != Kind::lane || lane.driver.empty() || lane.line == Line::none)
            throw Error("index ranges: " + lane.name + " is not a lane with a driver and a line");
        if (std::find(drivers.begin(), drivers.end(), lane.driver) == drivers.end()) drivers.push_back(lane.driver);
        if (lane.line != Line::serpentine) continue;
        const CellSpec*& found = longest[lane.driver];
        if (!found || lane.length_mm > found->length_mm) found = &lane;
    }
    std::vector<CellSpec> picked;
    for (const auto& driver : drivers) {
        const auto found = longest.find(driver);
        if (found == longest.end()) throw Error("index ranges: driver " + driver + " has no serpentine lane");
        picked.push_back(*found->second);
    }
    return picked;
}

std::vector<std::pair<double, double>> grid_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                                   bool with_centres) {
    std::vector<std::pair<double, double>> points;
    for (double slew : slews)
        for (double load : loads) points.emplace_back(slew, load);
    if (with_centres) {
        const auto centre_loads = centres(loads);
        for (double slew : centres(slews))
            for (double load : centre_loads) points.emplace_back(slew, load);
    }
    return points;
}

std::vector<std::vector<std::pair<double, double>>> deck_points(const std::map<double, std::vector<double>>& rows,
                                                                std::size_t per_deck) {
    if (per_deck == 0) throw Error("deck_points: a deck needs room for at least one point");
    std::vector<std::vector<std::pair<double, double>>> decks;
    std::vector<std::pair<double, double>> deck;
    for (const auto& [slew, loads] : rows) {
        for (double load : loads) deck.emplace_back(slew, load);
        if (deck.size() >= per_deck) {
            decks.push_back(std::move(deck));
            deck.clear();
        }
    }
    if (!deck.empty()) decks.push_back(std::move(deck));
    return decks;
}

std::vector<spice::Result> run_pass(const std::vector<spice::Job>& jobs, const spice::PoolOptions& pool, Pass& pass) {
    const double before = children_cpu_seconds();
    const double started = wall_seconds();
    auto results = spice::run_jobs(jobs, pool);
    pass.wall_seconds += wall_seconds() - started;

    // A terminated child that has not been waited for is missing from RUSAGE_CHILDREN.
    siginfo_t info {};
    if (waitid(P_ALL, 0, &info, WEXITED | WNOHANG | WNOWAIT) == 0 && info.si_pid != 0)
        throw Error(pass.name + ": child process " + std::to_string(info.si_pid) +
                    " has ended but is not reaped, so the pass's CPU time is not known");
    pass.cpu_seconds += children_cpu_seconds() - before;
    for (const auto& result : results) (result.cached ? pass.cached : pass.processes) += 1;
    return results;
}

liberty::Header kit_header(const Kit& kit, const Corner& corner) {
    std::string path = kit.library.liberty;
    path.replace(path.find("{corner}"), 8, corner.name);
    liberty::Header header = liberty::read_header(path);
    if (std::fabs(header.voltage - corner.vdd) > 1e-9 || std::fabs(header.temperature - corner.temp) > 1e-9)
        throw Error(path + ": operating conditions " + number_text(header.voltage) + " V, " + number_text(header.temperature) +
                    " C differ from corner " + corner.name);
    return header;
}

Result characterise(const Kit& kit, const Corner& corner, const wire::PerLength& wire,
                    const std::vector<std::string>& names, const Options& options) {
    const double started = wall_seconds();
    const double cpu_started = own_cpu_seconds() + children_cpu_seconds();
    if (options.max_rounds < 1) throw Error("characterise: max_rounds " + std::to_string(options.max_rounds) + " is below 1");
    Result result;
    const liberty::Header header = kit_header(kit, corner);
    const std::string corner_text = options.corner_text.empty() ? kit_corner_text(kit, corner) : options.corner_text;
    const auto all = library_cells(kit, wire);
    const auto picked = pick_cells(all, names);

    // pin capacitances of every driver, which set the lanes' load index
    std::vector<CellSpec> drivers, lanes;
    for (const auto& cell : all) (cell.kind == Kind::lane ? lanes : drivers).push_back(cell);
    std::vector<CellSpec> measured = drivers;
    for (const auto& cell : picked)
        if (cell.kind == Kind::lane) measured.push_back(cell);
    const auto reach_specs = reach_lanes(lanes);
    std::vector<CellSpec> bus_lanes;
    for (const auto& lane : reach_specs)
        if (!lane.three_state.empty()) bus_lanes.push_back(lane);
    Pass pins{"pin capacitance"};
    const auto caps = pin_capacitances(kit, corner, measured, bus_lanes, options, corner_text, pins);
    result.passes.push_back(pins);
    std::vector<double> input_caps, line_farads, driver_z, lane_z;
    for (const auto& driver : drivers)
        for (const auto& [pin, cap] : caps.at(driver.name)) {
            auto& into = pin == driver.output ? driver_z : input_caps;
            into.push_back(cap.first);
            into.push_back(cap.second);
        }
    for (const auto& lane : lanes) line_farads.push_back(lane.line_farad);
    for (const auto& lane : bus_lanes) {
        const auto& z = caps.at(lane.name).at(lane.output);
        lane_z.push_back(z.first);
        lane_z.push_back(z.second);
    }

    // a bus net holds kit.library.bus_lanes lanes and the pins
    const double lane_load_max = lane_load_limit(input_caps);
    BusLoads bus;
    if (!bus_lanes.empty())
        bus = bus_load_limits(kit.library.bus_lanes, lane_load_max,
                              *std::max_element(line_farads.begin(), line_farads.end()), lane_z, driver_z);

    // far-end slews of the lanes that can set the slew index, at each lane's largest load
    {
        std::vector<Work> reach(reach_specs.size());
        std::vector<PendingJob> pending;
        for (std::size_t k = 0; k < reach_specs.size(); ++k) {
            reach[k].spec = reach_specs[k];
            reach[k].arcs = timed_arcs(reach_specs[k]);
            const double load = reach_specs[k].three_state.empty() ? lane_load_max : bus.lane_load_max;
            for (std::size_t arc = 0; arc < reach[k].arcs.size(); ++arc)
                for (std::size_t state = 0; state < reach[k].arcs[arc].side_states.size(); ++state)
                    pending.push_back({&reach[k], arc, state, {{reach_slew_s, load}}});
        }
        Pass index{"index"};
        run_pending(kit, corner, header, pending, "reach", options, corner_text, index);
        result.passes.push_back(index);
        std::vector<std::pair<std::string, double>> lane_slews;
        for (const auto& work : reach)
            for (const auto& [key, value] : work.points)
                lane_slews.emplace_back(work.spec.name, std::max(value.rise.slew, value.fall.slew));
        result.ranges = index_ranges(kit.library.fastest_slew_s, input_caps, line_farads, lane_slews);
        result.ranges.bus_lane_load_max = bus.lane_load_max;
        result.ranges.bus_driver_load_max = bus.driver_load_max;
    }
    const Ranges& ranges = result.ranges;

    // grids, refined until every centre holds
    const int points = options.grid_points > 0 ? options.grid_points : kit.library.grid_points;
    std::vector<Work> works(picked.size());
    for (std::size_t k = 0; k < picked.size(); ++k) {
        Work& work = works[k];
        work.spec = picked[k];
        work.arcs = timed_arcs(work.spec);
        if (!work.spec.three_state.empty()) {
            work.disables = three_state_arcs(Function(work.spec.function, work.spec.inputs),
                                             Function(work.spec.three_state, work.spec.inputs), work.spec.inputs)
                                .disables;
            const auto& z = caps.at(work.spec.name).at(work.spec.output);
            work.z = {z.first, z.second};
        }
        work.slews = geometric(ranges.slew_min, ranges.slew_max, points);
        const bool lane = work.spec.kind == Kind::lane;
        double load_max = lane ? ranges.lane_load_max : ranges.driver_load_max;
        if (!work.spec.three_state.empty()) load_max = lane ? ranges.bus_lane_load_max : ranges.bus_driver_load_max;
        work.loads = geometric(lane ? ranges.lane_load_min : ranges.driver_load_min, load_max, points);
        if (!work.spec.left_out.empty()) {
            work.done = true;
            work.left_out = work.spec.left_out;
            work.slews.clear();
            work.loads.clear();
        }
    }
    for (int round = 0;; ++round) {
        std::vector<PendingJob> pending;
        for (auto& work : works)
            if (!work.done)
                for (auto& job : missing_points(work, options.refine)) pending.push_back(job);
        if (pending.empty()) break;
        if (round >= options.max_rounds) {
            for (auto& work : works)
                if (!work.done) {
                    work.done = true;
                    work.left_out = "the centre check still misses by " + whole_percent(*work.worst_centre) +
                                    " of its bound after " + std::to_string(round) + " rounds";
                }
            break;
        }
        Pass pass{"round " + std::to_string(round + 1)};
        run_pending(kit, corner, header, pending, "round" + std::to_string(round), options, corner_text, pass);
        result.passes.push_back(pass);
        for (auto& work : works)
            if (!work.done) {
                work.rounds = round + 1;
                work.done = options.refine ? refine(work, options) : true;
            }
    }

    // disable arcs of every three-state cell that is written, one transient a slew at one load.
    // The delay does not depend on the load, so the disable tables have a slew index of their
    // own. It starts from the cell's and is refined by refine_slews in rounds of its own.
    for (auto& work : works) {
        work.disable_done = !work.left_out.empty() || work.disables.empty();
        if (!work.disable_done) work.disable_slews = work.slews;
    }
    for (int round = 0;; ++round) {
        std::vector<spice::Job> jobs;
        struct Owner {
            Work* work;
            std::size_t arc;
            std::size_t state;
            std::vector<double> slews;
        };
        std::vector<Owner> owners;
        for (auto& work : works) {
            if (work.disable_done) continue;
            const auto wanted = disable_slews_wanted(work, options.refine);
            for (std::size_t arc = 0; arc < work.disables.size(); ++arc)
                for (std::size_t state = 0; state < work.disables[arc].side_states.size(); ++state) {
                    std::vector<double> missing;
                    for (double slew : wanted)
                        if (!work.disable_delay.count({arc, state, slew})) missing.push_back(slew);
                    for (std::size_t first = 0; first < missing.size(); first += disable_slews_per_deck) {
                        const std::vector<double> slews(
                            missing.begin() + first,
                            missing.begin() + std::min(missing.size(), first + disable_slews_per_deck));
                        jobs.push_back(disable_job(kit, corner, header, work.spec, work.disables[arc],
                                                   work.disables[arc].side_states[state], slews,
                                                   "disable" + std::to_string(round) + "_" + work.spec.name + "_" +
                                                       std::to_string(arc) + "_" + std::to_string(state) + "_" +
                                                       std::to_string(first),
                                                   corner_text, options.decks));
                        owners.push_back({&work, arc, state, slews});
                    }
                }
        }
        if (jobs.empty()) break;
        if (round >= options.max_rounds) {
            for (auto& work : works)
                if (!work.disable_done) {
                    work.disable_done = true;
                    work.left_out = "the disable centre check still misses by " +
                                    whole_percent(work.worst_disable_centre.value_or(0)) + " of its bound after " +
                                    std::to_string(round) + " rounds";
                }
            break;
        }
        Pass pass{"disable round " + std::to_string(round + 1)};
        const auto results = run_pass(jobs, options.pool, pass);
        for (std::size_t k = 0; k < jobs.size(); ++k) {
            Owner& owner = owners[k];
            try {
                for (std::size_t p = 0; p < owner.slews.size(); ++p)
                    owner.work->disable_delay[{owner.arc, owner.state, owner.slews[p]}] = read_disable_point(results[k], p);
            } catch (const Error& failure) {
                throw Error(jobs[k].name + " (" + owner.work->spec.name + "): " + failure.what());
            }
            owner.work->transients += static_cast<int>(owner.slews.size());
            pass.transients += static_cast<int>(owner.slews.size());
        }
        result.passes.push_back(pass);
        for (auto& work : works)
            if (!work.disable_done) {
                work.disable_rounds = round + 1;
                work.disable_done = options.refine ? refine_disable(work, options) : true;
            }
    }

    // supply energy of the disable arcs over the whole grid, since the floating output still
    // couples to its load
    {
        std::vector<spice::Job> jobs;
        struct Owner {
            Work* work;
            std::size_t arc;
            std::size_t state;
            std::vector<std::pair<double, double>> points;
        };
        std::vector<Owner> owners;
        for (auto& work : works) {
            if (!work.left_out.empty()) continue;
            std::map<double, std::vector<double>> rows;
            for (double slew : work.slews) rows[slew] = work.loads;
            for (std::size_t arc = 0; arc < work.disables.size(); ++arc)
                for (std::size_t state = 0; state < work.disables[arc].side_states.size(); ++state)
                    for (auto& points : deck_points(rows, points_per_deck)) {
                        jobs.push_back(disable_energy_job(kit, corner, header, work.spec, work.disables[arc],
                                                          work.disables[arc].side_states[state], points,
                                                          "disable_energy_" + work.spec.name + "_" + std::to_string(arc) +
                                                              "_" + std::to_string(state) + "_" +
                                                              std::to_string(jobs.size()),
                                                          corner_text, options.decks));
                        owners.push_back({&work, arc, state, std::move(points)});
                    }
        }
        Pass pass{"disable energy"};
        const auto results = run_pass(jobs, options.pool, pass);
        for (std::size_t k = 0; k < jobs.size(); ++k) {
            Owner& owner = owners[k];
            try {
                for (std::size_t p = 0; p < owner.points.size(); ++p)
                    owner.work->disable_energy[{owner.arc, owner.state, owner.points[p].first, owner.points[p].second}] =
                        read_disable_energy(results[k], p, corner.vdd);
            } catch (const Error& failure) {
                throw Error(jobs[k].name + " (" + owner.work->spec.name + "): " + failure.what());
            }
            owner.work->transients += static_cast<int>(owner.points.size());
            pass.transients += static_cast<int>(owner.points.size());
        }
        if (!jobs.empty()) result.passes.push_back(pass);
    }

    // hidden power of every cell that is written
    {
        std::vector<spice::Job> jobs;
        struct Owner {
            Work* work;
            std::size_t hidden;
            std::size_t state;
        };
        std::vector<Owner> owners;
        for (auto& work : works) {
            if (!work.left_out.empty()) continue;
            work.hidden = still_transitions(work.spec);
            for (std::size_t index = 0; index < work.hidden.size(); ++index)
                for (std::size_t state = 0; state < work.hidden[index].side_states.size(); ++state) {
                    const std::string& input = work.hidden[index].input;
                    const State& side = work.hidden[index].side_states[state];
                    const std::string name =
                        "hidden_" + work.spec.name + "_" + std::to_string(index) + "_" + std::to_string(state);
                    if (!output_floats(work.spec, input, side)) {
                        jobs.push_back(hidden_job(kit, corner, header, work.spec, input, side, work.slews,
                                                  work.loads.front(), name, corner_text, options.decks));
                        owners.push_back({&work, index, state});
                        continue;
                    }
                    // The floating output's nodes follow the bus level, so both levels are run and the
                    // one whose cycle (both edges) costs more is written, both edges from it.
                    for (bool bus_high : {false, true}) {
                        jobs.push_back(floating_hidden_job(kit, corner, header, work.spec, input, side, work.slews,
                                                           work.loads.front(), bus_high,
                                                           name + (bus_high ? "_bus1" : "_bus0"), corner_text,
                                                           options.decks));
                        owners.push_back({&work, index, state});
                    }
                }
        }
        Pass pass{"hidden power"};
        const auto results = run_pass(jobs, options.pool, pass);
        for (std::size_t k = 0; k < jobs.size(); ++k) {
            Work& work = *owners[k].work;
            try {
                for (std::size_t p = 0; p < work.slews.size(); ++p) {
                    const double rise = internal_energy(read_charge(results[k], std::to_string(p) + "r"), corner.vdd, 0, false);
                    const double fall = internal_energy(read_charge(results[k], std::to_string(p) + "f"), corner.vdd, 0, false);
                    const auto key = std::make_tuple(owners[k].hidden, owners[k].state, work.slews[p]);
                    const auto found = work.hidden_energy.find(key);
                    if (found == work.hidden_energy.end())
                        work.hidden_energy[key] = {rise, fall};
                    else
                        found->second = costlier_cycle({found->second, {rise, fall}});
                }
            } catch (const Error& failure) {
                throw Error(jobs[k].name + " (" + work.spec.name + "): " + failure.what());
            }
            work.transients += 2 * static_cast<int>(work.slews.size());
            pass.transients += 2 * static_cast<int>(work.slews.size());
        }
        result.passes.push_back(pass);
    }

    // leakage of every cell that is written
    {
        std::vector<spice::Job> jobs;
        std::vector<Work*> owners;
        for (auto& work : works) {
            if (!work.left_out.empty()) continue;
            work.states = every_state(work.spec.inputs);
            jobs.push_back(leakage_job(kit, corner, work.spec, work.states, "leakage_" + work.spec.name, corner_text,
                                       options.decks));
            owners.push_back(&work);
        }
        Pass pass{"leakage"};
        const auto results = run_pass(jobs, options.pool, pass);
        for (std::size_t k = 0; k < jobs.size(); ++k) {
            Work& work = *owners[k];
            for (std::size_t state = 0; state < work.states.size(); ++state) {
                const double current = results[k].values.at("l" + std::to_string(state));
                if (!std::isfinite(current) || current < 0)
                    throw Error(jobs[k].name + " (" + work.spec.name + "): leakage current " + number_text(current) +
                                " A is not a positive number");
                work.leakage.push_back(current * corner.vdd);
            }
        }
        result.passes.push_back(pass);
    }

    // library
    auto& library = result.library;
    library.name = "farwire_" + kit.name + "_" + options.library_name + "_" + corner.name;
    std::replace(library.name.begin(), library.name.end(), '-', '_');
    library.header = header;
    library.voltage_map = header.voltage_map;
    if (library.voltage_map.empty())
        for (const auto& supply : kit.supplies) {
            const bool high = supply == kit.power || supply == kit.library.nwell;
            library.voltage_map.emplace_back(supply, high ? corner.vdd : 0.0);
        }
    for (const auto& work : works) {
        std::optional<double> worst_centre_pct;
        if (work.worst_centre) worst_centre_pct = 100 * *work.worst_centre;
        std::optional<double> worst_disable_centre_pct;
        if (work.worst_disable_centre) worst_disable_centre_pct = 100 * *work.worst_disable_centre;
        result.cells.push_back({work.spec.name, work.slews.size(), work.loads.size(), work.rounds, work.transients,
                                worst_centre_pct, work.left_out, work.disable_slews.size(), work.disable_rounds,
                                worst_disable_centre_pct});
        if (work.left_out.empty()) library.cells.push_back(make_cell(kit, work, caps.at(work.spec.name)));
    }

    // totals
    for (const Pass& pass : result.passes) {
        result.runs += pass.processes + pass.cached;
        result.cached += pass.cached;
        result.transients += pass.transients;
    }
    result.seconds = wall_seconds() - started;
    result.cpu_seconds = own_cpu_seconds() + children_cpu_seconds() - cpu_started;
    return result;
}

Measured slowest(const std::vector<Measured>& states) {
    if (states.empty()) throw Error("no side state to take the slowest of");
    Measured worst;
    worst.has_rise = worst.has_fall = false;
    const auto take = [](Edge& into, const Edge& edge, bool first) {
        into.delay = first ? edge.delay : std::max(into.delay, edge.delay);
        into.slew = first ? edge.slew : std::max(into.slew, edge.slew);
        into.energy = first ? edge.energy : std::max(into.energy, edge.energy);
    };
    for (const Measured& state : states) {
        if (state.has_rise) take(worst.rise, state.rise, !worst.has_rise);
        if (state.has_fall) take(worst.fall, state.fall, !worst.has_fall);
        worst.has_rise = worst.has_rise || state.has_rise;
        worst.has_fall = worst.has_fall || state.has_fall;
    }
    return worst;
}

double lane_load_limit(const std::vector<double>& input_caps) {
    if (input_caps.empty()) throw Error("index ranges: no input capacitance to take the lane loads from");
    return round_up(1.25 * *std::max_element(input_caps.begin(), input_caps.end()));
}

BusLoads bus_load_limits(int bus_lanes, double lane_load_max, double longest_line, const std::vector<double>& lane_z,
                         const std::vector<double>& driver_z) {
    if (bus_lanes < 1) throw Error("bus loads: bus_lanes is " + std::to_string(bus_lanes) + ", at least 1 needed");
    if (lane_z.empty() || driver_z.empty()) throw Error("bus loads: no C_Z of a bus lane or a three-state driver");
    for (double value : lane_z)
        if (!(value > 0)) throw Error("bus loads: a bus lane's C_Z of " + number_text(value) + " F is not above zero");
    for (double value : driver_z)
        if (!(value > 0)) throw Error("bus loads: a driver's C_Z of " + number_text(value) + " F is not above zero");
    if (!(lane_load_max > 0) || !(longest_line > 0))
        throw Error("bus loads: the pin load and the longest line must be above zero");
    const double lane = *std::max_element(lane_z.begin(), lane_z.end());
    const double driver = *std::max_element(driver_z.begin(), driver_z.end());
    return {round_up((bus_lanes - 1) * lane + lane_load_max), round_up(bus_lanes * (longest_line + driver) + lane_load_max)};
}

Ranges index_ranges(double fastest_slew, const std::vector<double>& input_caps, const std::vector<double>& line_farads,
                    const std::vector<std::pair<std::string, double>>& lane_slews) {
    if (input_caps.empty() || line_farads.empty() || lane_slews.empty())
        throw Error("index ranges: no drivers, lines or lanes to take them from");
    Ranges ranges;
    ranges.slew_min = fastest_slew;
    for (const auto& [lane, slew] : lane_slews)
        if (slew > ranges.slowest_lane_slew) {
            ranges.slowest_lane_slew = slew;
            ranges.slowest_lane = lane;
        }
    ranges.slew_max = round_up(1.1 * ranges.slowest_lane_slew);
    ranges.lane_load_max = lane_load_limit(input_caps);
    ranges.driver_load_max = round_up(*std::max_element(line_farads.begin(), line_farads.end()) + ranges.lane_load_max);
    if (!(ranges.slew_max > ranges.slew_min)) throw Error("index ranges: the slowest lane slew is below the fastest slew");
    return ranges;
}


}  // namespace farwire::characterise
