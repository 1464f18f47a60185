#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "spice/pool.hpp"
#include "wire/wire.hpp"

namespace farwire::study {

enum class Load { comb, serpentine };

std::string load_name(Load load);


// The own inverter as a subcircuit (a y vdd vss): the kit's NMOS and PMOS unit fingers,
// repeated as separate instances.
std::string inverter_subckt(const Kit& kit, const std::string& name, int width_um);

// A rough stage delay used only to size a transient's stop time. A comb line has no
// resistance, so its estimate leaves the line's R out.
double estimated_stage_delay_s(const Kit& kit, const wire::PerLength& line, Load load, double width_um,
                               double length_mm);

struct RingDeck {
    std::string name;               // job and folder name
    Load load = Load::serpentine;
    double width_um = 0;
    std::vector<double> lengths_mm;
};

// One ring transient per length in one deck, the lengths swept by alterparam and reset.
// corner_text (model lines, .temp and the vdd parameter) is placed inline.
spice::Job ring_job(const Kit& kit, const wire::PerLength& line, const RingDeck& ring,
                    const std::string& corner_text, double vdd, const std::filesystem::path& decks);

// Name of the measurement a ring deck prints for one length.
std::string tau_name(double length_mm);

}  // namespace farwire::study
