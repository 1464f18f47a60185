#pragma once

#include <filesystem>
#include <string>

#include "kit/kit.hpp"
#include "spice/measure.hpp"
#include "spice/pool.hpp"
#include "wire/wire.hpp"

namespace farwire::wire {

struct LadderTotals {
    double resistance_ohm = 0;
    double capacitance_fF = 0;
    int resistors = 0;
    int capacitors = 0;
};

// Sums the R and C elements of a written ladder. An unparsed line is an Error naming
// source and line.
LadderTotals ladder_totals(const std::string& netlist, const std::string& source);

// A SPICE number with an optional scale suffix (10k, 2.5f, 1meg). Returns false on
// anything else.
bool spice_number(const std::string& text, double& value);

// Ladder check
constexpr double totals_bound_pct = 0.1;
constexpr double delay_bound_pct = 3;

struct LadderSetup {
    double length_um = 2880;
    int segments = 10;
    double source_ohm = 500;
    double load_fF = 2;
    double hot_c = 100;
    std::string models;           // the kit's .lib line or signoff's header .include, or nothing
};

struct LadderCheck {
    spice::Job job;
    std::string ladder;           // the subcircuit as written into the deck
    double resistance_ohm = 0;    // R' L
    double capacitance_fF = 0;    // C' L
    double hot_c = 0;
    double hot_hand_ohm = 0;      // resistance_at(R' L, hot_c)
};

// Renders decks/ladder_check.sp for the extracted line: the ladder and ngspice's
// uniform RC line with the same totals, each driven through source_ohm into load_fF.
LadderCheck ladder_check(const std::filesystem::path& deck, const PerLength& line, const Wire& wire,
                         const LadderSetup& setup);

struct LadderFigures {
    LadderTotals totals;
    double resistance_error_pct = 0;
    double capacitance_error_pct = 0;
    double totals_error_pct = 0;  // the larger of the two in magnitude
    double ladder_delay_s = 0;
    double urc_delay_s = 0;
    double delay_error_pct = 0;   // ladder against the uniform line
    double hot_ohm = 0;
    double hot_error_pct = 0;     // against resistance_at
};

LadderFigures ladder_figures(const LadderCheck& check, const spice::Measures& values);

}  // namespace farwire::wire
