#pragma once

#include <filesystem>
#include <map>
#include <string>

#include "kit/kit.hpp"
#include "liberty/library.hpp"

namespace farwire::report {

// The "name = value" figures a bench printed, from its command.log; a line of that form whose
// value is no number is an Error naming the file and line.
std::map<std::string, double> bench_figures(const std::filesystem::path& log);

// Energy a cycle (J) of a mux lane whose unselected input toggles while the output holds, and of
// one whose selected input toggles the output into the load: internal energy of both edges plus
// the load's C VDD^2, at input slew and load.
struct IdleShare {
    double hidden = 0;
    double active = 0;
};
IdleShare idle_share(const liberty::Cell& mux, double slew, double load, double vdd);

// A bus lane over one cycle of A: idle, A toggles while the driver is off (hidden power of both
// edges, J) beside the leakage in the floating states (their mean, W); active, A moves Z into the
// pin load (internal energy of both edges at C_Z plus the load, and (C_Z + load) VDD^2, J).
struct BusIdle {
    double hidden = 0;
    double floating_leakage = 0;
    double active = 0;
};
BusIdle bus_idle(const liberty::Cell& lane, double slew, double load, double vdd);

struct PowerRuns {
    std::filesystem::path library;      // a whole-library char run
    std::string library_run;
    std::filesystem::path signoff;      // build/signoff/NAME with the energy and lane power benches
    std::string signoff_run;
    std::filesystem::path bus;          // the bus library's char run
    std::string bus_run;
    std::filesystem::path bus_signoff;  // build/signoff/NAME of the bus sample
    std::string bus_signoff_run;
};

// doc/reports/power_KIT.md
void write_power_report(const Kit& kit, const Corner& corner, const PowerRuns& runs,
                        const std::filesystem::path& reports_dir);

}  // namespace farwire::report
