#include "report/power_report.hpp"

#include <algorithm>
#include <cmath>
#include <regex>
#include <sstream>

#include <toml++/toml.hpp>

#include "char/cells.hpp"
#include "char/logic.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "report/format.hpp"

namespace farwire::report {

namespace fs = std::filesystem;

namespace {

// Linear in the input transition; nothing outside the index
double lookup_1d(const liberty::Table& table, double slew, const std::string& what) {
    const auto& index = table.index_1;
    if (index.size() < 2 || table.values.size() != 1 || table.values[0].size() != index.size())
        throw Error(what + ": not a table of the input transition alone");
    if (slew < index.front() || slew > index.back())
        throw Error(what + ": slew " + fixed(slew * 1e9, 3) + " ns lies outside its index");
    std::size_t k = 0;
    while (k + 2 < index.size() && slew > index[k + 1]) ++k;
    const double share = (slew - index[k]) / (index[k + 1] - index[k]);
    return table.values[0][k] + share * (table.values[0][k + 1] - table.values[0][k]);
}

const liberty::Pin& pin_named(const liberty::Cell& cell, const std::string& name) {
    for (const auto& pin : cell.pins)
        if (pin.name == name) return pin;
    throw Error(cell.name + ": no pin " + name);
}

// A table cell may hold the | of a Liberty condition
std::string escaped(const std::string& text) {
    std::string out;
    for (char c : text) out += c == '|' ? std::string("\\|") : std::string(1, c);
    return out;
}

toml::table parse_toml(const fs::path& file) {
    try {
        return toml::parse(read_text(file), file.string());
    } catch (const toml::parse_error& error) {
        throw Error(at_line(file.string(), static_cast<int>(error.source().begin.line)) + ": " +
                    std::string(error.description()));
    }
}

// One row a class of a farwire energy-check summary
void write_energy_classes(std::ostringstream& out, const fs::path& file, const std::vector<std::string>& classes) {
    const toml::table energy = parse_toml(file);
    out << "| class | worst error, share of its bound | written (fJ) | v i deck (fJ) | where |\n|---|---:|---:|---:|---|\n";
    for (const std::string& name : classes) {
        const toml::table* row = energy[name].as_table();
        if (!row) throw Error(file.string() + ": no [" + name + "]");
        const auto value = [&](const char* key) {
            const auto number = (*row)[key].value<double>();
            if (!number) throw Error(file.string() + ": [" + name + "] has no " + key);
            return *number;
        };
        std::string label = name;
        std::replace(label.begin(), label.end(), '_', ' ');
        out << "| " << label << " | " << fixed(100 * value("error_of_bound"), 1) << "% | "
            << fixed(value("written_J") * 1e15, 3) << " | " << fixed(value("vi_J") * 1e15, 3) << " | "
            << escaped((*row)["where"].value_or(std::string("?"))) << " |\n";
    }
}

// A bench's figure from its command.log in a signoff folder
double bench_figure(const fs::path& signoff, const std::string& bench, const Corner& corner, const std::string& name) {
    const fs::path log = signoff / "spec" / bench / corner.name / "command.log";
    const auto figures = bench_figures(log);
    const auto found = figures.find(name);
    if (found == figures.end()) throw Error(log.string() + ": the " + bench + " bench printed no " + name);
    return found->second;
}

}  // namespace

std::map<std::string, double> bench_figures(const fs::path& log) {
    std::istringstream lines(read_text(log));
    const std::regex form(R"(^([A-Za-z_][A-Za-z0-9_]*) = (.*)$)");
    std::map<std::string, double> figures;
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        std::smatch match;
        if (!std::regex_match(line, match, form)) continue;
        const std::string text = match[2];
        std::size_t used = 0;
        double value = 0;
        try {
            value = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != text.size() || !std::isfinite(value))
            throw Error(at_line(log.string(), number) + ": " + match[1].str() + " = '" + text + "' is no number");
        figures[match[1]] = value;
    }
    return figures;
}

IdleShare idle_share(const liberty::Cell& mux, double slew, double load, double vdd) {
    IdleShare share;
    const liberty::Pin& unselected = pin_named(mux, "A0");
    const auto hidden = std::find_if(unselected.internal_powers.begin(), unselected.internal_powers.end(),
                                     [](const liberty::InternalPower& power) { return power.when == "S"; });
    if (hidden == unselected.internal_powers.end()) throw Error(mux.name + ": no hidden power of A0 when S");
    share.hidden = lookup_1d(hidden->rise_power, slew, mux.name + " A0 rise_power") +
                   lookup_1d(hidden->fall_power, slew, mux.name + " A0 fall_power");

    const liberty::Pin& output = pin_named(mux, "X");
    const auto active = std::find_if(output.internal_powers.begin(), output.internal_powers.end(),
                                     [](const liberty::InternalPower& power) { return power.related_pin == "A1"; });
    if (active == output.internal_powers.end()) throw Error(mux.name + ": no internal power from A1");
    share.active = liberty::lookup(active->rise_power, slew, load) + liberty::lookup(active->fall_power, slew, load) +
                   load * vdd * vdd;
    return share;
}

BusIdle bus_idle(const liberty::Cell& lane, double slew, double load, double vdd) {
    std::vector<std::string> inputs;
    const liberty::Pin* output = nullptr;
    for (const auto& pin : lane.pins) {
        if (pin.direction == "input") inputs.push_back(pin.name);
        if (pin.direction == "output") output = &pin;
    }
    if (!output || output->three_state.empty()) throw Error(lane.name + ": no three-state output");
    if (!(output->rise_capacitance > 0) || !(output->fall_capacitance > 0))
        throw Error(lane.name + ": " + output->name + " has no capacitance with the driver off");

    BusIdle idle;
    const liberty::Pin& data = pin_named(lane, "A");
    if (data.internal_powers.empty()) throw Error(lane.name + ": no hidden power of A");
    const auto& hidden = data.internal_powers.front();
    idle.hidden = lookup_1d(hidden.rise_power, slew, lane.name + " A rise_power") +
                  lookup_1d(hidden.fall_power, slew, lane.name + " A fall_power");

    // leakage of the states in which Z floats
    const characterise::Function floats(output->three_state, inputs);
    int floating = 0;
    for (const auto& leakage : lane.leakage) {
        const characterise::Function when(leakage.when, inputs);
        bool holds = false, always_floating = true;
        for (const auto& state : characterise::every_state(inputs))
            if (when(state)) {
                holds = true;
                always_floating = always_floating && floats(state);
            }
        if (holds && always_floating) {
            idle.floating_leakage += leakage.power;
            ++floating;
        }
    }
    if (floating == 0) throw Error(lane.name + ": no leakage state in which " + output->name + " floats");
    idle.floating_leakage /= floating;

    const auto active = std::find_if(output->internal_powers.begin(), output->internal_powers.end(),
                                     [](const liberty::InternalPower& power) { return power.related_pin == "A"; });
    if (active == output->internal_powers.end()) throw Error(lane.name + ": no internal power from A");
    const double rise = output->rise_capacitance + load, fall = output->fall_capacitance + load;
    idle.active = liberty::lookup(active->rise_power, slew, rise) + liberty::lookup(active->fall_power, slew, fall) +
                  (rise + fall) * vdd * vdd / 2;
    return idle;
}

namespace {

void write_bus_section(std::ostringstream& out, const Kit& kit, const Corner& corner, const PowerRuns& runs,
                       const liberty::Library& library) {
    const liberty::Library bus = liberty::read_library(liberty::library_file(runs.bus / "lib" / corner.name));
    const std::string driver = kit.library.prefix + "ebufn_2";
    const std::string lane_name = "fw_ebufn_2_serp2880";
    out << "\n## Bus lanes\n\n"
        << "A bus lane's Z pin states its capacitance with the driver off, C_Z, which holds the lane's line "
           "(247 fF for " << lane_name << "). Every table of Z is indexed by C_Z plus the load outside the cell, "
           "and OpenSTA adds C_Z to the load of the net, so each edge that moves Z takes (C_Z + outside) VDD^2 / 2 "
           "off its supply energy, on the data arcs from A and on the enable arcs from TE_B. The line's energy then "
           "appears once, as switching power. A disable arc leaves Z floating at its rail and takes nothing off. "
           "The power of TE_B is written under Z in two groups. Under when A its rise_power is the enable (Z to 1) "
           "and its fall_power the disable from 1, and under when !A the other way round, as the kit writes its "
           "ebufn_2. A toggling while the driver is off is hidden power under A, when TE_B. The tables come from "
        << runs.bus_run << ", and the v i proof and the OpenSTA comparison from " << runs.bus_signoff_run
        << ", on the bus sample.\n\n";

    // v i proof
    const fs::path energy_file = runs.bus_signoff / "spec" / "energy" / corner.name / "runs" / "energy_check.toml";
    out << "### The v i proof\n\n"
        << "The separate deck of the plain cells runs every group of the bus sample. On an edge that moves Z it "
           "also takes C_Z VDD^2 / 2 off, with C_Z of that edge read from the written Liberty, because its probe "
           "sees only the capacitor outside the cell. Before an enable edge it pulls Z to the rail that Z leaves and "
           "lets go before the window opens. On a disable edge nothing is taken off. "
        << parse_toml(energy_file)["points"].value_or(0) << " points were compared.\n\n";
    write_energy_classes(out, energy_file,
                         {"internal_rise", "internal_fall", "disable_rise", "disable_fall", "hidden_rise", "hidden_fall"});

    // OpenSTA against ngspice
    const auto figure = [&](const std::string& name) {
        return bench_figure(runs.bus_signoff, "bus_lane_power", corner, name);
    };
    out << "\n### OpenSTA against ngspice\n\n"
        << lane_name << " is driven on A with a 0.2 ns input slew at a " << fixed(figure("period_ns"), 0)
        << " ns period into 20 fF outside the cell, once with TE_B held low and once held high. At 10 ns Z "
           "reaches only 1.63 V in each half period, which OpenSTA's full-swing switching power cannot describe, "
           "so the bench fails unless Z reaches within 2% of each rail (here " << fixed(figure("spice_enabled_low_V"), 3)
        << " to " << fixed(figure("spice_enabled_high_V"), 3) << " V). OpenSTA propagates activity through a "
           "cell's function only, never through its three_state, so while the driver is off the bench states Z's "
           "activity as zero. Z is then held by the bus at 0 and at 1, and OpenSTA is held to the larger power, "
           "since the library writes the bus level whose cycle costs more.\n\n"
        << "| TE_B | OpenSTA (uW) | ngspice (uW) | error | bound |\n|---|---:|---:|---:|---:|\n"
        << "| low, enabled | " << fixed(figure("sta_enabled_power_uW"), 3) << " | "
        << fixed(figure("spice_enabled_power_uW"), 3) << " | " << fixed(figure("bus_lane_power_enabled_error_pct"), 2)
        << "% | 5% |\n"
        << "| high, disabled, bus at 1 | " << fixed(figure("sta_disabled_power_uW"), 4) << " | "
        << fixed(figure("spice_disabled_high_power_uW"), 4) << " | | |\n"
        << "| high, disabled, bus at 0 | " << fixed(figure("sta_disabled_power_uW"), 4) << " | "
        << fixed(figure("spice_disabled_low_power_uW"), 4) << " | | |\n"
        << "| high, disabled, the larger | " << fixed(figure("sta_disabled_power_uW"), 4) << " | "
        << fixed(figure("spice_disabled_power_uW"), 4) << " | " << fixed(figure("bus_lane_power_disabled_error_pct"), 2)
        << "% | 5% |\n";

    // idle bus lanes
    const liberty::Pin& pin = pin_named(liberty::cell_named(library, kit.library.prefix + "inv_2"), "A");
    const double pin_load = std::max(pin.rise_capacitance, pin.fall_capacitance);
    constexpr double period = 10e-9;
    out << "\n### Idle bus lanes\n\n"
        << "A lane whose driver is off still spends energy whenever its data input toggles, and a characteriser "
           "that lumps the line into the load leaves that out. Over one 10 ns cycle of A (both edges, hidden power) "
           "that energy is set beside the leakage of the floating states over the same cycle, and beside one "
           "cycle of A moving Z with the driver on (internal energy of both edges and (C_Z + pin) VDD^2), at 0.2 ns "
           "input slew into the input pin of " << kit.library.prefix << "inv_2 (" << fixed(pin_load * 1e15, 2)
        << " fF).\n\n"
        << "| lane | C_Z (fF) | hidden, a cycle (fJ) | leakage, a cycle (fJ) | hidden share of the idle cycle | "
           "active cycle (fJ) |\n|---|---:|---:|---:|---:|---:|\n";
    for (const char* line : {"comb", "serp"})
        for (double length : kit.library.lane_lengths_mm) {
            const std::string name = characterise::lane_name(
                kit, driver, std::string(line) == "comb" ? characterise::Line::comb : characterise::Line::serpentine,
                length);
            const liberty::Cell& lane = liberty::cell_named(bus, name);
            const BusIdle idle = bus_idle(lane, 0.2e-9, pin_load, corner.vdd);
            const double leakage = idle.floating_leakage * period;
            out << "| " << name << " | " << fixed(pin_named(lane, "Z").rise_capacitance * 1e15, 1) << " | "
                << fixed(idle.hidden * 1e15, 2) << " | " << fixed(leakage * 1e15, 5) << " | "
                << fixed(100 * idle.hidden / (idle.hidden + leakage), 2) << "% | " << fixed(idle.active * 1e15, 1)
                << " |\n";
        }

    // leakage
    out << "\n### Leakage per state\n\n| cell | state | leakage (nW) |\n|---|---|---:|\n";
    for (const std::string& name : {driver, lane_name}) {
        const liberty::Cell& cell = liberty::cell_named(bus, name);
        if (cell.leakage.empty()) throw Error(name + ": no leakage states");
        double sum = 0;
        for (const auto& state : cell.leakage) {
            out << "| " << name << " | " << state.when << " | " << fixed(state.power * 1e9, 4) << " |\n";
            sum += state.power;
        }
        out << "| " << name << " | mean (cell_leakage_power) | " << fixed(sum / cell.leakage.size() * 1e9, 4) << " |\n";
    }
}

}  // namespace

void write_power_report(const Kit& kit, const Corner& corner, const PowerRuns& runs, const fs::path& reports_dir) {
    const liberty::Library library = liberty::read_library(liberty::library_file(runs.library / "lib" / corner.name));
    const fs::path energy_file = runs.signoff / "spec" / "energy" / corner.name / "runs" / "energy_check.toml";
    const toml::table energy = parse_toml(energy_file);
    const auto lane_power = bench_figures(runs.signoff / "spec" / "lane_power" / corner.name / "command.log");
    const auto figure = [&](const std::string& name) {
        const auto found = lane_power.find(name);
        if (found == lane_power.end()) throw Error("the lane power bench printed no " + name);
        return found->second;
    };

    std::ostringstream out;
    out << "# " << kit.name << " power at " << corner.name << "\n\n"
        << "This file is generated by `farwire report-power`. The tables come from " << runs.library_run
        << ". The v i proof and the OpenSTA comparison come from " << runs.signoff_run << ", on the CI sample.\n\n"
        << "The internal energy of an arc is the charge that the supplies deliver over the transition, times VDD, "
           "less the leakage over the same window. On every edge where the output moves, rising or falling, the "
           "C VDD^2 / 2 stored in the external load is taken off as well, with C the table's load index. On a "
           "rising output the supply delivers C VDD^2 and half of it stays on the load. On a falling output the "
           "supply delivers next to nothing while the load gives its C VDD^2 / 2 back, so a falling energy is "
           "usually negative, as in the kit's own tables. OpenSTA adds C VDD^2 / 2 for each transition of the load "
           "as switching power. The internal and switching energy of an edge then add up to its supply energy, and "
           "the load is counted once over a cycle. A lane's own line is inside the cell and its energy stays in the "
           "internal energy. Hidden power is the energy of an input transition that leaves the output still, "
           "written under the input pin with its when, and leakage is the DC supply power of each input state.\n\n";

    // v i proof
    out << "## The v i proof\n\n"
        << "Every internal and hidden energy of the CI sample is simulated again in a separate deck. It integrates "
           "v i of the supplies less the leakage and measures the charge Q into the probed load over the same "
           "window. On each edge where the output moves, |Q| VDD / 2 is taken off. "
           "The bound is max(5%, 1 fJ) for each transition. "
        << energy["points"].value_or(0) << " points were compared.\n\n";
    write_energy_classes(out, energy_file, {"internal_rise", "internal_fall", "hidden_rise", "hidden_fall"});

    // hidden power of mux2_4
    const std::string mux_name = kit.library.prefix + "mux2_4";
    const liberty::Cell& mux = liberty::cell_named(library, mux_name);
    const liberty::Pin& a0 = pin_named(mux, "A0");
    const liberty::Pin& x = pin_named(mux, "X");
    const auto hidden = std::find_if(a0.internal_powers.begin(), a0.internal_powers.end(),
                                     [](const liberty::InternalPower& power) { return power.when == "S"; });
    const auto active = std::find_if(x.internal_powers.begin(), x.internal_powers.end(),
                                     [](const liberty::InternalPower& power) { return power.related_pin == "A0"; });
    if (hidden == a0.internal_powers.end() || active == x.internal_powers.end())
        throw Error(mux_name + ": no hidden power of A0 when S or no internal power from A0");
    const double smallest_load = active->rise_power.index_2.front();
    out << "\n## Hidden power of mux2_4\n\n"
        << "A0 toggles while A1 is selected (when S), beside A0 toggling X through the same cell at its smallest "
        << "load index (" << fixed(smallest_load * 1e15, 1) << " fF). Energies in fJ.\n\n"
        << "| A0 slew (ns) | hidden, A0 rising | hidden, A0 falling | internal, X rising | internal, X falling |\n"
        << "|---:|---:|---:|---:|---:|\n";
    for (std::size_t k = 0; k < hidden->rise_power.index_1.size(); k += 2) {
        const double slew = hidden->rise_power.index_1[k];
        out << "| " << fixed(slew * 1e9, 3) << " | " << fixed(hidden->rise_power.values[0][k] * 1e15, 2) << " | "
            << fixed(hidden->fall_power.values[0][k] * 1e15, 2) << " | "
            << fixed(liberty::lookup(active->rise_power, slew, smallest_load) * 1e15, 2) << " | "
            << fixed(liberty::lookup(active->fall_power, slew, smallest_load) * 1e15, 2) << " |\n";
    }

    // leakage
    out << "\n## Leakage per state\n\n| cell | state | leakage (nW) |\n|---|---|---:|\n";
    for (const std::string& name : {kit.library.prefix + "inv_2", mux_name, std::string("fw_invw10"),
                                    std::string("fw_invw10_serp2880")}) {
        const liberty::Cell& cell = liberty::cell_named(library, name);
        double sum = 0;
        for (const auto& state : cell.leakage) {
            out << "| " << name << " | " << state.when << " | " << fixed(state.power * 1e9, 3) << " |\n";
            sum += state.power;
        }
        if (cell.leakage.empty()) throw Error(name + ": no leakage states");
        out << "| " << name << " | mean (cell_leakage_power) | " << fixed(sum / cell.leakage.size() * 1e9, 3) << " |\n";
    }

    // OpenSTA against ngspice
    out << "\n## OpenSTA against ngspice\n\n"
        << "fw_invw10_serp2880 is driven with a 0.2 ns input slew at a 10 ns period into 20 fF on its far end. "
           "OpenSTA reads the written library and reports the lane's power (internal, switching of its output net "
           "and leakage), and ngspice draws the average supply power of the same lane over five cycles.\n\n"
        << "| OpenSTA (uW) | ngspice (uW) | error | bound |\n|---:|---:|---:|---:|\n"
        << "| " << fixed(figure("sta_power_uW"), 3) << " | " << fixed(figure("spice_power_uW"), 3) << " | "
        << fixed(figure("lane_power_error_pct"), 2) << "% | 5% |\n";

    // idle bus
    const double pin_load = std::max(pin_named(liberty::cell_named(library, "fw_invw10"), "A").rise_capacitance,
                                     pin_named(liberty::cell_named(library, "fw_invw10"), "A").fall_capacitance);
    constexpr double period = 10e-9;
    out << "\n## Idle buses\n\n"
        << "A mux lane on a bus spends energy while its output holds whenever the unselected input toggles. Over "
           "one 10 ns cycle of the unselected input (both edges, hidden power) that energy is set beside the lane's "
           "leakage over the same cycle, and beside one cycle of the selected input moving the far end (internal "
           "energy of both edges and the far-end pin's C VDD^2), at 0.2 ns input slew into the input pin of "
           "fw_invw10 ("
        << fixed(pin_load * 1e15, 1) << " fF).\n\n"
        << "| lane | hidden, a cycle (fJ) | leakage, a cycle (fJ) | hidden share of the idle cycle | active cycle (fJ) |\n"
        << "|---|---:|---:|---:|---:|\n";
    for (const char* line : {"comb", "serp"})
        for (double length : kit.library.lane_lengths_mm) {
            const std::string name =
                characterise::lane_name(kit, mux_name, std::string(line) == "comb" ? characterise::Line::comb
                                                                                   : characterise::Line::serpentine,
                                        length);
            const liberty::Cell& lane = liberty::cell_named(library, name);
            const IdleShare share = idle_share(lane, 0.2e-9, pin_load, corner.vdd);
            double leakage = 0;
            for (const auto& state : lane.leakage) leakage += state.power;
            if (lane.leakage.empty()) throw Error(name + ": no leakage states");
            leakage = leakage / static_cast<double>(lane.leakage.size()) * period;
            out << "| " << name << " | " << fixed(share.hidden * 1e15, 2) << " | " << fixed(leakage * 1e15, 5) << " | "
                << fixed(100 * share.hidden / (share.hidden + leakage), 2) << "% | " << fixed(share.active * 1e15, 1)
                << " |\n";
        }
    write_bus_section(out, kit, corner, runs, library);
    std::filesystem::create_directories(reports_dir);
    write_text(reports_dir / ("power_" + kit.name + ".md"), out.str());
}

}  // namespace farwire::report
