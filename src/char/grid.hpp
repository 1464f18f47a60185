#pragma once

#include <set>
#include <vector>

namespace farwire::characterise {

// points values from low to high in equal ratios, both ends included
std::vector<double> geometric(double low, double high, int points);

// The middle of each interval of an index
std::vector<double> centres(const std::vector<double>& index);

// A grid interval whose centre misses the bilinear value of its four corners.
struct Miss {
    std::size_t slew_interval = 0;
    std::size_t load_interval = 0;
    double bilinear = 0;
    double simulated = 0;
    double bound = 0;
};

// max(4% of the simulated value, 1.6 ps)
double centre_bound(double simulated_s);

// grid[i][j] at (slew i, load j); centre[i][j] simulated at the middle of interval (i, j).
// Every interval whose bilinear value at its centre (the mean of its corners) misses the
// simulated one by more than centre_bound, in index order.
std::vector<Miss> centre_misses(const std::vector<std::vector<double>>& grid,
                                const std::vector<std::vector<double>>& centre);

// The worst |bilinear - simulated| over its bound among every interval's centre; at most 1 holds.
double worst_centre_ratio(const std::vector<std::vector<double>>& grid,
                          const std::vector<std::vector<double>>& centre);

// Which index a missed interval is split in. The second difference of the neighbouring grid
// points along each axis estimates what that axis's curvature costs at the centre
// (f'' h^2 / 8). Every axis that explains a quarter of the miss or more is split, and the one
// that explains more where neither does.
struct Axes {
    bool slew = true;
    bool load = true;
};
Axes split_axes(const std::vector<std::vector<double>>& grid, const std::vector<double>& slews,
                const std::vector<double>& loads, const Miss& miss);

// One table's values on the grid and at the centre of every interval
struct Sample {
    std::vector<std::vector<double>> grid;
    std::vector<std::vector<double>> centre;
};

// The next grid of a cell from all its tables. settled: no centre misses, and the indexes are
// returned as they came.
struct Step {
    std::vector<double> slews;
    std::vector<double> loads;
    bool settled = false;
    double worst = 0;               // worst centre miss over its bound
};
Step refine_step(const std::vector<double>& slews, const std::vector<double>& loads,
                 const std::vector<Sample>& tables);

// The next slew index of tables that depend on the slew alone (a disable arc's delay, which
// does not depend on the load). Each table is its values at the slews of the index and at the
// middle of each interval. Every interval whose centre misses the mean of its ends by more than
// centre_bound of the smallest magnitude among its ends and centre is split, since the slew is
// the only axis. A disable delay can pass through zero inside an interval, where a bound taken
// at the centre alone would let the points near zero miss.
struct SlewTable {
    std::vector<double> at_slews;
    std::vector<double> at_centres;
};
struct SlewStep {
    std::vector<double> slews;
    bool settled = false;
    double worst = 0;               // worst centre miss over its bound
};
SlewStep refine_slews(const std::vector<double>& slews, const std::vector<SlewTable>& tables);

// Rounds up to two significant digits
double round_up(double value);

// Adds the middle of each named interval to the index.
std::vector<double> split(const std::vector<double>& index, const std::set<std::size_t>& intervals);

}  // namespace farwire::characterise
