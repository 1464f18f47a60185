#pragma once

namespace farwire {

// User and system CPU seconds, as getrusage reports them: this process's own, or its reaped
// children's (every ngspice and Magic run that has finished). A failed getrusage is an Error.
double own_cpu_seconds();
double children_cpu_seconds();

// Seconds on a steady clock since an arbitrary start, for wall times
double wall_seconds();

}  // namespace farwire
