#pragma once

#include "liberty/library.hpp"

namespace farwire::liberty {

// Bilinear, in the table's own units (SI for a Library). Nothing is extrapolated: a point
// outside either index is an Error naming the index and the distance by which it misses.
// Each index needs at least two strictly increasing points.
double lookup(const Table& table, double transition, double load);

}  // namespace farwire::liberty
