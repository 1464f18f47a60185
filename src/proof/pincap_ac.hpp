#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "char/logic.hpp"
#include "kit/kit.hpp"
#include "spice/pool.hpp"

namespace farwire::proof {

// The pin's DC bias steps from 0 to vdd, and at every step one AC point gives
// C(v) = Im(I) / (2 pi f V_ac). The charge over the swing is the trapezoid integral of C(v).
//
// At 1 MHz the longest line of the kits (2.88 mm of met1, 2571 ohm and 244 fF) has
// 2 pi f R C = 0.004, and an open RC line reads C (1 - 2 (2 pi f R C)^2 / 15), 2e-6 low. Note
// that an off driver's own C_Z still falls by about 1.4% a decade of frequency
// (sky130_fd_sc_hd__ebufn_2 from 100 kHz to 100 MHz), because leakage alone holds the
// nodes between its off devices.
constexpr double ac_frequency_hz = 1e6;
constexpr double ac_amplitude_v = 1;
// 5 mV puts about ten points across the Miller peak of an input near the switching point.
constexpr double ac_bias_step_v = 5e-3;

// Equal steps from 0 to vdd, none longer than the step asked for
struct BiasSweep {
    int steps = 0;
    double step = 0;                    // V, as the deck prints it
    std::vector<double> points() const;
};
BiasSweep bias_sweep(double vdd, double longest_step);

// A cell as a written library's netlist holds it
struct DeckCell {
    std::string name;
    std::vector<std::string> ports;     // subckt order
    std::string netlist;                // every subckt the cell needs
};

// One deck for one pin in one state of the other inputs, printing c0 to cN in F
spice::Job ac_pin_job(const Kit& kit, const DeckCell& cell, const std::string& pin,
                      const characterise::State& state, const BiasSweep& sweep, const std::string& job_name,
                      const std::string& corner_text, const std::filesystem::path& decks);

// Trapezoid integral of C(v) dv over the bias points, over the swing
double charge_over_swing(const std::vector<double>& bias, const std::vector<double>& capacitance);

// The charge over the swing of one deck's result. A point that is missing or a result that is
// not positive is an Error naming the job.
double read_ac_capacitance(const spice::Result& result, const BiasSweep& sweep, const std::string& job_name);

}  // namespace farwire::proof
