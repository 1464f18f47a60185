#pragma once

#include <filesystem>
#include <string>

#include "char/energy.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "spice/pool.hpp"
#include "wire/wire.hpp"

namespace farwire::proof {

// The worst of each arc class over every internal and hidden energy of a written library,
// each point simulated again in the independent v i deck.
struct EnergyCheck {
    characterise::ClassWorst internal_rise;
    characterise::ClassWorst internal_fall;
    characterise::ClassWorst hidden_rise;
    characterise::ClassWorst hidden_fall;
    int points = 0;
    int runs = 0;
    int cached = 0;
};

EnergyCheck check_energies(const Kit& kit, const Corner& corner, const wire::PerLength& wire,
                           const liberty::Library& library, const std::string& corner_text,
                           const std::filesystem::path& decks, const spice::PoolOptions& pool);

}  // namespace farwire::proof
