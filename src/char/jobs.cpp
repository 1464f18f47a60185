#include "char/jobs.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "char/three_state.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/render.hpp"

namespace farwire::characterise {

namespace fs = std::filesystem;

namespace {

// Full-swing time of a slow ramp for pin capacitance
constexpr double pin_ramp_s = 2.5e-9;
// Steps of the ramp at the step limit. The charge's integral over the ramp moved by under
// 0.03% on sky130A's drivers and lanes from the 1250 to 2000 steps that a limit of a
// 2000th of the settling time gave.
constexpr double pin_ramp_steps = 250;

// The v i deck's hold before an enable edge: a 10 ohm switch closes 50 ps into the transient,
// stays closed for 0.5 ns and ten time constants of the load and of a lane's line seen from Z,
// and opens over 20 ps, 50 ps before the window starts.
constexpr double power_hold_ohm = 10;
constexpr double power_hold_from_s = 0.05e-9;
constexpr double power_hold_edge_s = 0.02e-9;
constexpr double power_hold_s = 0.5e-9;
constexpr double power_released_before_s = 0.05e-9;
// The window opens 10 ps before the enable ramp. A supply current sampled at the ramp's first
// point can take the edge's current instead of the leakage (2.8 uA instead of 9 nA on the lane,
// 195 fJ over a 72 ns window).
constexpr double power_window_before_ramp_s = 0.01e-9;

}  // namespace

std::string state_text(const State& state) {
    if (state.empty()) return "no side inputs";
    std::string text;
    for (const auto& [pin, level] : state) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text;
}

std::string supply_sources(const Kit& kit) {
    std::ostringstream out;
    for (const auto& supply : kit.supplies) {
        const bool high = supply == kit.power || supply == kit.library.nwell;
        out << "v" << supply << " " << supply << " 0 " << (high ? "{vdd}" : "0") << "\n";
    }
    return out.str();
}

std::string side_sources(const State& state) {
    std::ostringstream out;
    for (const auto& [pin, level] : state) out << "vside_" << pin << " " << pin << " 0 " << (level ? "{vdd}" : "0") << "\n";
    return out.str();
}

std::string port_list(const CellSpec& spec) {
    std::string text;
    for (const auto& port : spec.ports) text += (text.empty() ? "" : " ") + port;
    return text;
}

double full_ramp(double slew, double lower, double upper, double derate) {
    return slew * derate / (upper - lower);
}

std::vector<std::string> high_supplies(const Kit& kit) {
    std::vector<std::string> high;
    for (const auto& supply : kit.supplies)
        if (supply == kit.power || supply == kit.library.nwell) high.push_back(supply);
    return high;
}

std::string joined(const std::vector<std::string>& names, const std::string& prefix, const std::string& suffix) {
    std::string text;
    for (const auto& name : names) text += (text.empty() ? "" : " + ") + prefix + name + suffix;
    return text;
}

// One transient's stimulus, shared by every kind of point deck
spice::Values stimulus(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                       const std::string& input, bool input_rises, double slew, double load, const std::string& name,
                       const fs::path& decks, double start) {
    const double vdd = corner.vdd;
    const double lower = input_rises ? header.slew_lower_rise : header.slew_lower_fall;
    const double upper = input_rises ? header.slew_upper_rise : header.slew_upper_fall;
    const double ramp = full_ramp(slew, lower, upper, header.slew_derate);
    const double stop = stop_time(spec, start + ramp, load);

    // supply charge and currents
    const auto high = high_supplies(kit);
    std::string supply;
    for (const auto& name_of_supply : high)
        supply += spice::render_file(decks / "supply.sp",
                                     {{"supply", name_of_supply}, {"start", number_text(start)}, {"stop", number_text(stop)}});
    supply += spice::render_file(decks / "supply_total.sp", {{"charges", joined(high, "q_", "")},
                                                            {"befores", joined(high, "b_", "")},
                                                            {"name", name},
                                                            {"window", number_text(stop - start)}});
    // Leakage after the edge comes from a DC solution at the new input level, since the end of a
    // transient still holds currents of a few hundred nA where trap integration rings.
    const std::string after = spice::render_file(decks / "supply_after.sp",
                                                 {{"to", input_rises ? number_text(vdd) : "0"},
                                                  {"stop", number_text(stop)},
                                                  {"load", number_text(load)},
                                                  {"currents", joined(high, "i(v", ")")},
                                                  {"name", name}});
    return {{"name", name},
            {"edge", input_rises ? "rising" : "falling"},
            {"slew", number_text(slew)},
            {"load", number_text(load)},
            {"output", spec.output},
            {"input", input},
            {"from", input_rises ? "0" : number_text(vdd)},
            {"to", input_rises ? number_text(vdd) : "0"},
            {"start", number_text(start)},
            {"end", number_text(start + ramp)},
            {"stop", number_text(stop)},
            {"step", number_text(stop / 2000)},
            {"max_step", number_text(stop / 1000)},
            {"supply", supply},
            {"after", after}};
}

namespace {

constexpr double settle_before_edge_s = 10e-12;

}  // namespace

spice::Values warmed_stimulus(const Kit& kit, const Corner& corner, const liberty::Header& header,
                              const CellSpec& spec, const std::string& input, bool input_rises, double slew,
                              double load, const std::string& name, const fs::path& decks) {
    const double first = 0.1e-9;
    const auto single = stimulus(kit, corner, header, spec, input, input_rises, slew, load, name, decks, first);
    const double ramp = std::stod(single.at("end")) - first;
    const double window = std::stod(single.at("stop")) - first;
    auto values = stimulus(kit, corner, header, spec, input, input_rises, slew, load, name, decks, first + 2 * window);
    values["warm"] = number_text(first);
    values["warm_end"] = number_text(first + ramp);
    values["back"] = number_text(first + window);
    values["back_end"] = number_text(first + window + ramp);
    // The current before the edge comes from a DC solution at the old input level. Read from the
    // transient after the whole cycle, trap integration in the v i deck left microamps ringing
    // there, where the leakage is picoamps.
    const auto high = high_supplies(kit);
    std::string supply;
    for (const auto& name_of_supply : high)
        supply += spice::render_file(decks / "supply_window.sp", {{"supply", name_of_supply},
                                                                  {"start", values.at("start")},
                                                                  {"stop", values.at("stop")}});
    supply += spice::render_file(decks / "supply_window_total.sp",
                                 {{"charges", joined(high, "q_", "")},
                                  {"name", name},
                                  {"window", number_text(std::stod(values.at("stop")) - std::stod(values.at("start")))}});
    values["supply"] = supply;
    values["after"] = spice::render_file(decks / "supply_before.sp", {{"from", values.at("from")},
                                                                     {"stop", values.at("stop")},
                                                                     {"load", values.at("load")},
                                                                     {"currents", joined(high, "i(v", ")")},
                                                                     {"name", name}}) +
                      values.at("after");

    // the measured ramp starts 10 ps into the window
    values["ramp_start"] = number_text(first + 2 * window + settle_before_edge_s);
    values["ramp_end"] = number_text(first + 2 * window + settle_before_edge_s + ramp);
    values["step"] = single.at("step");
    values["max_step"] = single.at("max_step");
    return values;
}

std::string bus_source(const std::string& node, bool high) {
    return "vbus " + node + " 0 " + (high ? "{vdd}" : "0") + "\n";
}

namespace {

std::string supply_power(const Kit& kit) {
    std::string text;
    for (const auto& supply : high_supplies(kit)) text += (text.empty() ? "" : " + ") + ("v(" + supply + ")*i(v" + supply + ")");
    return text;
}

}  // namespace

spice::Job cell_job(const Kit& kit, const CellSpec& spec, const std::string& template_name, spice::Values values,
                    const std::string& job_name, const std::vector<std::string>& expected, const fs::path& decks) {
    values["cell"] = spec.name;
    values["netlist"] = spec.netlist;
    values["supplies"] = supply_sources(kit);
    values["ports"] = port_list(spec);
    values["output"] = spec.output;
    spice::Job job;
    job.name = job_name;
    job.deck = spice::render_file(decks / template_name, values);
    job.expected = expected;
    set_up_run(kit, job);
    return job;
}

void expect_supply(std::vector<std::string>& expected, const std::string& name) {
    for (const char* kind : {"q", "b", "a", "w"}) expected.push_back(kind + name);
}

void add_thresholds(spice::Values& values, const liberty::Header& header, double vdd, bool input_rises,
                    bool output_rises) {
    const double out_lower = vdd * (output_rises ? header.slew_lower_rise : header.slew_lower_fall);
    const double out_upper = vdd * (output_rises ? header.slew_upper_rise : header.slew_upper_fall);
    values["input_level"] = number_text(vdd * (input_rises ? header.input_threshold_rise : header.input_threshold_fall));
    values["input_edge"] = input_rises ? "rise" : "fall";
    values["output_level"] = number_text(vdd * (output_rises ? header.output_threshold_rise : header.output_threshold_fall));
    values["output_edge"] = output_rises ? "rise" : "fall";
    values["first_level"] = number_text(output_rises ? out_lower : out_upper);
    values["second_level"] = number_text(output_rises ? out_upper : out_lower);
    values["derate"] = number_text(header.slew_derate);
}

spice::Job arc_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                   const Arc& arc, const State& state, const std::vector<std::pair<double, double>>& slew_loads,
                   const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    const double vdd = corner.vdd;
    const bool positive = arc.sense == "positive_unate";

    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slew_loads.size(); ++k) {
        const auto [slew, load] = slew_loads[k];
        for (bool input_rises : {true, false}) {
            const bool output_rises = input_rises == positive;
            const std::string name = std::to_string(k) + (input_rises ? "r" : "f");
            auto values = stimulus(kit, corner, header, spec, arc.input, input_rises, slew, load, name, decks);
            add_thresholds(values, header, vdd, input_rises, output_rises);
            points += spice::render_file(decks / "arc_point.sp", values);
            expected.push_back("d" + name);
            expected.push_back("s" + name);
            expect_supply(expected, name);
        }
    }
    return cell_job(kit, spec, "arc.sp",
                    {{"input", arc.input}, {"sense", arc.sense}, {"state", state_text(state)}, {"corner", corner_text},
                     {"sides", side_sources(state)}, {"points", points}},
                    job_name, expected, decks);
}

spice::Job hidden_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                      const std::string& input, const State& state, const std::vector<double>& slews, double load,
                      const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slews.size(); ++k)
        for (bool input_rises : {true, false}) {
            const std::string name = std::to_string(k) + (input_rises ? "r" : "f");
            points += spice::render_file(decks / "hidden_point.sp",
                                         stimulus(kit, corner, header, spec, input, input_rises, slews[k], load, name, decks));
            expect_supply(expected, name);
        }
    return cell_job(kit, spec, "arc.sp",
                    {{"input", input}, {"sense", "output still"}, {"state", state_text(state)}, {"corner", corner_text},
                     {"sides", side_sources(state)}, {"points", points}},
                    job_name, expected, decks);
}

spice::Job floating_hidden_job(const Kit& kit, const Corner& corner, const liberty::Header& header,
                               const CellSpec& spec, const std::string& input, const State& state,
                               const std::vector<double>& slews, double load, bool bus_high,
                               const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slews.size(); ++k)
        for (bool input_rises : {true, false}) {
            const std::string name = std::to_string(k) + (input_rises ? "r" : "f");
            points += spice::render_file(decks / "hidden_floating_point.sp",
                                         warmed_stimulus(kit, corner, header, spec, input, input_rises, slews[k], load,
                                                         name, decks));
            expect_supply(expected, name);
        }
    return cell_job(kit, spec, "arc.sp",
                    {{"input", input},
                     {"sense", std::string("output floating, the bus at ") + (bus_high ? "1" : "0")},
                     {"state", state_text(state)},
                     {"corner", corner_text},
                     {"sides", side_sources(state) + bus_source(spec.output, bus_high)},
                     {"points", points}},
                    job_name, expected, decks);
}

spice::Job power_floating_job(const Kit& kit, const Corner& corner, const liberty::Header& header,
                              const CellSpec& spec, const std::string& input, const State& state,
                              const std::vector<std::pair<double, double>>& slew_loads, bool bus_high,
                              const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slew_loads.size(); ++k)
        for (bool input_rises : {true, false}) {
            const std::string name = std::to_string(k) + (input_rises ? "r" : "f");
            auto values = warmed_stimulus(kit, corner, header, spec, input, input_rises, slew_loads[k].first,
                                          slew_loads[k].second, name, decks);
            values["supply_power"] = supply_power(kit);
            points += spice::render_file(decks / "power_floating_point.sp", values);
            expect_supply(expected, name);
            expected.push_back("e" + name);
            expected.push_back("c" + name);
        }
    return cell_job(kit, spec, "power.sp",
                    {{"input", input},
                     {"what", std::string("toggling, the output floating and the bus at ") + (bus_high ? "1" : "0")},
                     {"state", state_text(state)},
                     {"corner", corner_text},
                     {"sides", side_sources(state) + bus_source("load", bus_high)},
                     {"points", points}},
                    job_name, expected, decks);
}

spice::Job power_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                     const std::string& input, const State& state, const std::vector<std::pair<double, double>>& slew_loads,
                     const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slew_loads.size(); ++k)
        for (bool input_rises : {true, false}) {
            const std::string name = std::to_string(k) + (input_rises ? "r" : "f");
            auto values = stimulus(kit, corner, header, spec, input, input_rises, slew_loads[k].first,
                                   slew_loads[k].second, name, decks);
            values["supply_power"] = supply_power(kit);
            points += spice::render_file(decks / "power_point.sp", values);
            expect_supply(expected, name);
            expected.push_back("e" + name);
            expected.push_back("c" + name);
        }
    return cell_job(kit, spec, "power.sp",
                    {{"input", input}, {"what", "toggling"}, {"state", state_text(state)}, {"corner", corner_text},
                     {"sides", side_sources(state)}, {"points", points}},
                    job_name, expected, decks);
}

spice::Job power_enable_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                            const Arc& enable, const Arc& disable, const State& state,
                            const std::vector<std::pair<double, double>>& slew_loads, const std::string& job_name,
                            const std::string& corner_text, const fs::path& decks) {
    if (enable.type != "three_state_enable" || disable.type != "three_state_disable" || enable.input != disable.input)
        throw Error(spec.name + ": the v i enable deck needs an enable and a disable arc of one input");
    const bool enable_input_rises = enable.sense == "positive_unate";
    const bool disable_input_rises = disable.sense == "positive_unate";
    const bool output_rises = enable_rises(spec, enable, state);

    std::string points;
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < slew_loads.size(); ++k) {
        const auto [slew, load] = slew_loads[k];

        // enable edge from the held rail
        const double pulled = power_hold_ohm * (load + spec.line_farad + output_estimate_farad);
        const double line = spec.line_ohm * (0.5 * spec.line_farad + output_estimate_farad);
        const double hold_until = power_hold_from_s + power_hold_edge_s + power_hold_s + 10 * (pulled + line);
        const double released = hold_until + power_hold_edge_s;
        const double window = released + power_released_before_s;
        const std::string enable_name = std::to_string(k) + "e";
        auto values =
            stimulus(kit, corner, header, spec, enable.input, enable_input_rises, slew, load, enable_name, decks, window);
        const double ramp = enable_input_rises
                                ? full_ramp(slew, header.slew_lower_rise, header.slew_upper_rise, header.slew_derate)
                                : full_ramp(slew, header.slew_lower_fall, header.slew_upper_fall, header.slew_derate);
        values["ramp_start"] = number_text(window + power_window_before_ramp_s);
        values["ramp_end"] = number_text(window + power_window_before_ramp_s + ramp);
        values["supply_power"] = supply_power(kit);
        values["held"] = output_rises ? "0" : number_text(corner.vdd);
        values["hold_from"] = number_text(power_hold_from_s);
        values["hold_on"] = number_text(power_hold_from_s + power_hold_edge_s);
        values["hold_until"] = number_text(hold_until);
        values["released"] = number_text(released);
        points += spice::render_file(decks / "power_enable_point.sp", values);
        expect_supply(expected, enable_name);
        for (const char* kind : {"e", "c", "h"}) expected.push_back(kind + enable_name);

        // disable edge from the driven output
        const std::string disable_name = std::to_string(k) + "d";
        values =
            stimulus(kit, corner, header, spec, disable.input, disable_input_rises, slew, load, disable_name, decks);
        values["supply_power"] = supply_power(kit);
        points += spice::render_file(decks / "power_point.sp", values);
        expect_supply(expected, disable_name);
        for (const char* kind : {"e", "c"}) expected.push_back(kind + disable_name);
    }
    return cell_job(kit, spec, "power_enable.sp",
                    {{"input", enable.input}, {"state", state_text(state)}, {"corner", corner_text},
                     {"sides", side_sources(state)}, {"points", points}, {"ron", number_text(power_hold_ohm)}},
                    job_name, expected, decks);
}

spice::Job leakage_job(const Kit& kit, const Corner& corner, const CellSpec& spec, const std::vector<State>& states,
                       const std::string& job_name, const std::string& corner_text, const fs::path& decks) {
    std::string inputs, rendered;
    for (const auto& input : spec.inputs) inputs += "vin_" + input + " " + input + " 0 0\n";
    std::string currents;
    for (const auto& supply : high_supplies(kit)) currents += (currents.empty() ? "" : " + ") + ("i(v" + supply + ")");
    std::vector<std::string> expected;
    for (std::size_t k = 0; k < states.size(); ++k) {
        std::string levels;
        for (const auto& [pin, level] : states[k])
            levels += "alter @vin_" + pin + "[dc] = " + (level ? number_text(corner.vdd) : std::string("0")) + "\n";
        const std::string name = "l" + std::to_string(k);
        rendered += spice::render_file(decks / "leakage_state.sp", {{"name", name},
                                                                    {"state", state_text(states[k])},
                                                                    {"levels", levels},
                                                                    {"currents", currents}});
        expected.push_back(name);
    }
    return cell_job(kit, spec, "leakage.sp", {{"corner", corner_text}, {"inputs", inputs}, {"states", rendered}},
                    job_name, expected, decks);
}

ChargeRecord read_charge(const spice::Result& result, const std::string& name) {
    const auto value = [&](const std::string& kind) { return result.values.at(kind + name); };
    return {value("q"), value("b"), value("a"), value("w")};
}

std::string input_sources(const CellSpec& spec) {
    std::string text;
    for (const auto& input : spec.inputs) text += "vin_" + input + " " + input + " 0 pwl(0 0 1 0)\n";
    return text;
}

std::string held_inputs(const CellSpec& spec, const State& state, const std::string& except, double vdd, double until) {
    std::string levels;
    for (const auto& input : spec.inputs) {
        if (input == except) continue;
        const auto level = state.find(input);
        if (level == state.end())
            throw Error(spec.name + ": the state " + state_text(state) + " leaves input " + input + " unset");
        const std::string value = level->second ? number_text(vdd) : "0";
        levels += "alter @vin_" + input + "[pwl] = [ 0 " + value + " " + number_text(until) + " " + value + " ]\n";
    }
    return levels;
}

spice::Job pin_job(const Kit& kit, const Corner& corner, const CellSpec& spec,
                   const std::vector<std::pair<std::string, State>>& pins, const std::string& job_name,
                   const std::string& corner_text, const fs::path& decks) {
    if (pins.empty()) throw Error(spec.name + ": no input pins for the pin capacitance deck");
    const double start = 0.1e-9;
    const double end = start + pin_ramp_s;
    // The transient stops just past the ramp, where the charge's integral ends; the held
    // levels run on to the cell's settling time.
    const double settled = stop_time(spec, end, 0) + 1e-9;
    const double stop = end + 0.01 * pin_ramp_s;
    const double max_step = pin_ramp_s / pin_ramp_steps;
    std::string rendered;
    std::vector<std::string> expected;
    for (const auto& [input, state] : pins) {
        if (std::find(spec.inputs.begin(), spec.inputs.end(), input) == spec.inputs.end())
            throw Error(spec.name + ": " + input + " is no input of the cell");
        const std::string levels = held_inputs(spec, state, input, corner.vdd, settled);
        rendered += spice::render_file(decks / "pincap_pin.sp", {{"input", input},
                                                                {"state", state_text(state)},
                                                                {"levels", levels},
                                                                {"start", number_text(start)},
                                                                {"end", number_text(end)},
                                                                {"hold", number_text(settled)},
                                                                {"stop", number_text(stop)},
                                                                {"step", number_text(max_step)},
                                                                {"max_step", number_text(max_step)},
                                                                {"vdd", number_text(corner.vdd)}});
        expected.push_back("rise_" + input);
        expected.push_back("fall_" + input);
    }
    return cell_job(kit, spec, "pincap.sp",
                    {{"ramp", number_text(pin_ramp_s)}, {"corner", corner_text}, {"inputs", input_sources(spec)}, {"pins", rendered}},
                    job_name, expected, decks);
}
Measured read_point(const spice::Result& result, std::size_t k, bool positive, double vdd, double rise_load,
                    double fall_load) {
    const auto value = [&](const std::string& name) { return result.values.at(name); };
    const std::string rise_name = std::to_string(k) + "r";
    const std::string fall_name = std::to_string(k) + "f";
    // output moves on both edges
    Edge input_rise{value("d" + rise_name), value("s" + rise_name),
                    internal_energy(read_charge(result, rise_name), vdd, positive ? rise_load : fall_load, true)};
    Edge input_fall{value("d" + fall_name), value("s" + fall_name),
                    internal_energy(read_charge(result, fall_name), vdd, positive ? fall_load : rise_load, true)};
    Measured measured;
    measured.rise = positive ? input_rise : input_fall;
    measured.fall = positive ? input_fall : input_rise;
    for (const Edge& edge : {measured.rise, measured.fall})
        if (!std::isfinite(edge.delay) || !(edge.slew > 0))
            throw Error("measured delay " + number_text(edge.delay) + " s or slew " + number_text(edge.slew) +
                        " s is not usable");
    return measured;
}
double stop_time(const CellSpec& spec, double ramp_end, double load) {
    const double tau = spec.drive_ohm * (spec.line_farad + load + output_estimate_farad) +
                       spec.line_ohm * (0.5 * spec.line_farad + load);
    return ramp_end + 10 * tau + 0.5e-9;
}
}  // namespace farwire::characterise
