#pragma once

#include "liberty/library.hpp"

namespace farwire::liberty {

// Bilinear interpolation of a table at (transition, load), both in the table's units (SI for
// a Library's tables). Exact at grid points. A point below the first or above the last value
// of either index is an Error that names the index and says by how much it misses; nothing
// is extrapolated. Each index needs at least two strictly increasing finite points and the
// values must be rectangular (one row per index_1 point, one value per index_2 point), or
// that too is an Error.
double lookup(const Table& table, double transition, double load);

}  // namespace farwire::liberty
