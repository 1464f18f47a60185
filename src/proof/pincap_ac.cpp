#include "proof/pincap_ac.hpp"

#include <algorithm>
#include <cmath>

#include "char/jobs.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/render.hpp"

namespace farwire::proof {

using characterise::State;
using characterise::side_sources;
using characterise::state_text;
using characterise::supply_sources;

std::vector<double> BiasSweep::points() const {
    std::vector<double> points;
    for (int k = 0; k <= steps; ++k) points.push_back(k * step);
    return points;
}

BiasSweep bias_sweep(double vdd, double longest_step) {
    if (!(vdd > 0) || !std::isfinite(vdd)) throw Error("bias sweep: vdd " + number_text(vdd) + " V is not positive");
    if (!(longest_step > 0) || !(longest_step <= vdd))
        throw Error("bias sweep: a step of " + number_text(longest_step) + " V does not fit in " + number_text(vdd) + " V");

    // The step goes into the deck as text, so the points are built from that same text.
    BiasSweep sweep;
    sweep.steps = static_cast<int>(std::ceil(vdd / longest_step - 1e-9));
    sweep.step = std::stod(number_text(vdd / sweep.steps));
    return sweep;
}

spice::Job ac_pin_job(const Kit& kit, const DeckCell& cell, const std::string& pin, const State& state,
                      const BiasSweep& sweep, const std::string& job_name, const std::string& corner_text,
                      const std::filesystem::path& decks) {
    if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end())
        throw Error(cell.name + ": pin " + pin + " is not a port of its subckt");
    if (state.count(pin)) throw Error(cell.name + ": pin " + pin + " is both measured and held in " + state_text(state));
    for (const auto& [side, level] : state)
        if (std::find(cell.ports.begin(), cell.ports.end(), side) == cell.ports.end())
            throw Error(cell.name + ": side input " + side + " is not a port of its subckt");
    if (sweep.steps < 1 || !(sweep.step > 0)) throw Error(cell.name + ": the bias sweep has no step");

    std::string ports;
    for (const auto& port : cell.ports) ports += (ports.empty() ? "" : " ") + port;

    spice::Job job;
    job.name = job_name;
    job.deck = spice::render_file(decks / "pincap_ac.sp", {{"cell", cell.name},
                                                           {"pin", pin},
                                                           {"state", state_text(state)},
                                                           {"steps", std::to_string(sweep.steps)},
                                                           {"bias_step", number_text(sweep.step)},
                                                           {"frequency", number_text(ac_frequency_hz)},
                                                           {"amplitude", number_text(ac_amplitude_v)},
                                                           {"corner", corner_text},
                                                           {"netlist", cell.netlist},
                                                           {"supplies", supply_sources(kit)},
                                                           {"sides", side_sources(state)},
                                                           {"ports", ports}});
    for (int k = 0; k <= sweep.steps; ++k) job.expected.push_back("c" + std::to_string(k));
    set_up_run(kit, job);
    return job;
}

double charge_over_swing(const std::vector<double>& bias, const std::vector<double>& capacitance) {
    if (bias.size() != capacitance.size())
        throw Error("charge over swing: " + std::to_string(bias.size()) + " bias points against " +
                    std::to_string(capacitance.size()) + " capacitances");
    if (bias.size() < 2) throw Error("charge over swing: fewer than two points");
    double charge = 0;
    for (std::size_t k = 0; k + 1 < bias.size(); ++k) {
        if (!std::isfinite(capacitance[k]) || !std::isfinite(capacitance[k + 1]))
            throw Error("charge over swing: capacitance " + std::to_string(k) + " is not a finite number");
        if (!(bias[k + 1] > bias[k]))
            throw Error("charge over swing: bias " + number_text(bias[k + 1]) + " V does not rise above " +
                        number_text(bias[k]) + " V");
        charge += 0.5 * (capacitance[k] + capacitance[k + 1]) * (bias[k + 1] - bias[k]);
    }
    return charge / (bias.back() - bias.front());
}

double read_ac_capacitance(const spice::Result& result, const BiasSweep& sweep, const std::string& job_name) {
    std::vector<double> capacitance;
    for (int k = 0; k <= sweep.steps; ++k) {
        const auto found = result.values.find("c" + std::to_string(k));
        if (found == result.values.end()) throw Error(job_name + ": no capacitance c" + std::to_string(k));
        capacitance.push_back(found->second);
    }
    double value = 0;
    try {
        value = charge_over_swing(sweep.points(), capacitance);
    } catch (const Error& failure) {
        throw Error(job_name + ": " + failure.what());
    }
    if (!(value > 0)) throw Error(job_name + ": charge over swing " + number_text(value) + " F is not positive");
    return value;
}

}  // namespace farwire::proof
