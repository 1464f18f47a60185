#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/cells.hpp"
#include "char/energy.hpp"
#include "char/jobs.hpp"
#include "char/logic.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "spice/pool.hpp"
#include "wire/wire.hpp"

namespace farwire::characterise {

struct Options {
    std::filesystem::path decks;        // the project's decks/
    std::filesystem::path out_dir;      // build/KIT/NAME
    std::string library_name;           // NAME of the run list entry: ci, release
    std::string corner_text;            // empty: from the kit
    spice::PoolOptions pool;
    int grid_points = 0;                // 0: the kit's
    bool refine = true;
    int max_rounds = 6;
    int max_index_points = 32;
};

// Index ranges that every cell of the kit's library shares at one corner.
struct Ranges {
    double slew_min = 0;                // the kit's fastest slew
    double slew_max = 0;                // above the slowest far-end slew of the kit's lanes
    double slowest_lane_slew = 0;
    std::string slowest_lane;
    double lane_load_min = 1e-15;
    double lane_load_max = 0;           // above the largest input capacitance of the drivers
    double driver_load_min = 1e-15;
    double driver_load_max = 0;         // the largest total load of a driver's lanes
    double bus_lane_load_max = 0;       // three-state lanes: the other lanes of a bus net and the pins
    double bus_driver_load_max = 0;     // three-state kit drivers: a whole bus net on one line
};

// Outside-load limits of the three-state cells, for a bus net of bus_lanes lanes and the pins
// of lane_load_max. A lane's far end sees the C_Z of bus_lanes - 1 other lanes, each taken as
// the largest C_Z of the kit's longest bus lanes. A kit driver sees bus_lanes lines of the
// longest length, each with its driver's C_Z. Both are rounded up to two digits.
struct BusLoads {
    double lane_load_max = 0;
    double driver_load_max = 0;
};
BusLoads bus_load_limits(int bus_lanes, double lane_load_max, double longest_line, const std::vector<double>& lane_z,
                         const std::vector<double>& driver_z);

struct CellReport {
    std::string name;
    std::size_t slews = 0;
    std::size_t loads = 0;
    int rounds = 0;
    int transients = 0;
    std::optional<double> worst_centre_pct;     // worst centre miss left, % of its bound (none without refinement)
    std::string left_out;               // why the cell is not in the library; empty when it is
    std::size_t disable_slews = 0;      // three-state: the disable tables' own slew index
    int disable_rounds = 0;
    std::optional<double> worst_disable_centre_pct;
};

// One pass of simulations: pin capacitance, index, a round of grids, hidden power, leakage
struct Pass {
    std::string name;
    int processes = 0;                  // ngspice runs, not from the cache
    int cached = 0;
    int transients = 0;
    double cpu_seconds = 0;             // user and system time of its ngspice processes
    double wall_seconds = 0;            // from the first deck's start to the last one's end
};

struct Result {
    liberty::Library library;
    Ranges ranges;
    std::vector<CellReport> cells;
    std::vector<Pass> passes;
    int runs = 0;                       // sums over the passes
    int cached = 0;
    int transients = 0;
    double seconds = 0;                 // wall time
    double cpu_seconds = 0;             // farwire and its child processes
};

// Each field's largest value over the side states
Measured slowest(const std::vector<Measured>& states);

// 1.25 times the largest input capacitance, rounded up to two digits
double lane_load_limit(const std::vector<double>& input_caps);

// Slew index from the kit's fastest slew to 1.1 times the slowest lane slew, lane loads up to
// 1.25 times the largest input capacitance, plain-cell loads up to the longest line plus that,
// each rounded up to two digits.
Ranges index_ranges(double fastest_slew, const std::vector<double>& input_caps, const std::vector<double>& line_farads,
                    const std::vector<std::pair<std::string, double>>& lane_slews);
// The header of the kit's shipped Liberty at the corner, and the supplies' voltage maps.
liberty::Header kit_header(const Kit& kit, const Corner& corner);

// The lanes whose far-end slew can set the slew index: the longest serpentine lane of each
// driver, in the order the drivers first appear. For one driver the far-end slew grows with
// the line's length, and the ladder's far end is slower than a lumped C of the same length. A
// driver with no serpentine lane is an Error rather than a fall back to its comb lanes, because
// the rule says nothing about which comb lane is slowest.
std::vector<CellSpec> reach_lanes(const std::vector<CellSpec>& lanes);

// The (slew, load) points a grid needs: every grid point, then with centres the middle of
// every interval.
std::vector<std::pair<double, double>> grid_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                                   bool with_centres);

// The points of one arc and state's decks: whole slew rows (slew to its loads) in slew order,
// gathered into one deck until it holds at least per_deck points, so that an ngspice process's
// start and the kit's model files (about 0.2 s CPU on sky130A) are paid once for many points.
// Zero per_deck is an Error.
std::vector<std::vector<std::pair<double, double>>> deck_points(const std::map<double, std::vector<double>>& rows,
                                                                std::size_t per_deck);

// Runs the jobs as part of a pass and adds their processes, cached runs and CPU time to it; the
// caller adds the transients. The CPU time is the change in the reaped children's usage, so a
// terminated child that is still unreaped afterwards is an Error.
std::vector<spice::Result> run_pass(const std::vector<spice::Job>& jobs, const spice::PoolOptions& pool, Pass& pass);

// Characterises the named cells at one corner and returns the library; nothing is written.
Result characterise(const Kit& kit, const Corner& corner, const wire::PerLength& wire,
                    const std::vector<std::string>& names, const Options& options);

}  // namespace farwire::characterise
