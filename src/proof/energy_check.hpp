#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "char/energy.hpp"
#include "char/three_state.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "spice/pool.hpp"
#include "wire/wire.hpp"

namespace farwire::proof {

using characterise::PointEnergy;
using characterise::costlier_cycle;

// The worst of each arc class over every internal and hidden energy of a written library,
// each point simulated again in the independent v i deck. The disable classes hold the edges
// of a three-state output's enable groups where the driver turns off (0 to Z and 1 to Z).
struct EnergyCheck {
    characterise::ClassWorst internal_rise;
    characterise::ClassWorst internal_fall;
    characterise::ClassWorst hidden_rise;
    characterise::ClassWorst hidden_fall;
    characterise::ClassWorst disable_rise;
    characterise::ClassWorst disable_fall;
    int points = 0;
    int runs = 0;
    int cached = 0;
};

EnergyCheck check_energies(const Kit& kit, const Corner& corner, const wire::PerLength& wire,
                           const liberty::Library& library, const std::string& corner_text,
                           const std::filesystem::path& decks, const spice::PoolOptions& pool);

// C_Z of a three-state output as the library writes it. A capacitance that is missing (read as
// 0), not above zero or not a number is an Error naming the file, the cell and the pin.
characterise::ZCapacitance written_z_of(const liberty::Pin& output, const std::string& cell,
                                        const std::filesystem::path& file);

// Where an enable edge's window starts, the output must sit within this share of the swing of the
// rail it was held at (0 before a rise), or the hold did not do its work.
constexpr double held_tolerance = 0.01;
void check_held_level(double level, bool rises, double vdd);



// The largest of each edge over the side states, as the written table takes it; none is an Error
PointEnergy largest_over_states(const std::vector<PointEnergy>& states);

}  // namespace farwire::proof
