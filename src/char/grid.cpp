#include "char/grid.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "common/error.hpp"

namespace farwire::characterise {

std::vector<double> geometric(double low, double high, int points) {
    if (!(low > 0) || !(high > low) || !std::isfinite(high) || points < 2)
        throw Error("index from " + std::to_string(low) + " to " + std::to_string(high) + " in " +
                    std::to_string(points) + " points is not a rising positive range");
    std::vector<double> index;
    const double ratio = std::pow(high / low, 1.0 / (points - 1));
    for (int k = 0; k < points; ++k) index.push_back(k + 1 == points ? high : low * std::pow(ratio, k));
    return index;
}

std::vector<double> centres(const std::vector<double>& index) {
    std::vector<double> middle;
    for (std::size_t k = 0; k + 1 < index.size(); ++k) middle.push_back(0.5 * (index[k] + index[k + 1]));
    return middle;
}

double centre_bound(double simulated_s) {
    if (!std::isfinite(simulated_s)) throw Error("centre check: simulated value is not a finite number");
    return std::max(0.04 * std::fabs(simulated_s), 1.6e-12);
}

std::vector<Miss> centre_misses(const std::vector<std::vector<double>>& grid,
                                const std::vector<std::vector<double>>& centre) {
    if (grid.size() < 2 || centre.size() + 1 != grid.size())
        throw Error("centre check: " + std::to_string(centre.size()) + " centre rows for " +
                    std::to_string(grid.size()) + " grid rows");
    std::vector<Miss> misses;
    for (std::size_t i = 0; i < centre.size(); ++i) {
        if (grid[i].size() < 2 || grid[i + 1].size() != grid[i].size() || centre[i].size() + 1 != grid[i].size())
            throw Error("centre check: row " + std::to_string(i) + " is not rectangular");
        for (std::size_t j = 0; j < centre[i].size(); ++j) {
            const double bilinear = 0.25 * (grid[i][j] + grid[i][j + 1] + grid[i + 1][j] + grid[i + 1][j + 1]);
            const double simulated = centre[i][j];
            const double bound = centre_bound(simulated);
            if (!std::isfinite(bilinear)) throw Error("centre check: grid value is not a finite number");
            if (std::fabs(bilinear - simulated) > bound) misses.push_back({i, j, bilinear, simulated, bound});
        }
    }
    return misses;
}

double worst_centre_ratio(const std::vector<std::vector<double>>& grid,
                          const std::vector<std::vector<double>>& centre) {
    centre_misses(grid, centre);
    double worst = 0;
    for (std::size_t i = 0; i < centre.size(); ++i)
        for (std::size_t j = 0; j < centre[i].size(); ++j) {
            const double bilinear = 0.25 * (grid[i][j] + grid[i][j + 1] + grid[i + 1][j] + grid[i + 1][j + 1]);
            worst = std::max(worst, std::fabs(bilinear - centre[i][j]) / centre_bound(centre[i][j]));
        }
    return worst;
}

namespace {

// f'' h^2 / 8 for the interval [k, k+1] of an index, from three neighbouring points
double curvature_cost(const std::vector<double>& x, const std::vector<double>& f, std::size_t k) {
    if (x.size() < 3) return INFINITY;
    const std::size_t first = k == 0 ? 0 : std::min(k - 1, x.size() - 3);
    const double x0 = x[first], x1 = x[first + 1], x2 = x[first + 2];
    const double second = 2 * ((f[first + 2] - f[first + 1]) / (x2 - x1) - (f[first + 1] - f[first]) / (x1 - x0)) / (x2 - x0);
    const double h = x[k + 1] - x[k];
    return std::fabs(second) * h * h / 8;
}

}  // namespace

Axes split_axes(const std::vector<std::vector<double>>& grid, const std::vector<double>& slews,
                const std::vector<double>& loads, const Miss& miss) {
    const std::size_t i = miss.slew_interval, j = miss.load_interval;
    if (grid.size() != slews.size() || i + 1 >= slews.size() || j + 1 >= loads.size())
        throw Error("split: interval (" + std::to_string(i) + ", " + std::to_string(j) + ") is not in the grid");
    double slew_cost = 0, load_cost = 0;
    for (std::size_t column : {j, j + 1}) {
        std::vector<double> along;
        for (const auto& row : grid) along.push_back(row.at(column));
        slew_cost = std::max(slew_cost, curvature_cost(slews, along, i));
    }
    for (std::size_t row : {i, i + 1}) load_cost = std::max(load_cost, curvature_cost(loads, grid[row], j));

    const double quarter = 0.25 * std::fabs(miss.bilinear - miss.simulated);
    Axes axes{slew_cost >= quarter, load_cost >= quarter};
    if (!axes.slew && !axes.load) {
        axes.slew = slew_cost >= load_cost;
        axes.load = !axes.slew;
    }
    return axes;
}

Step refine_step(const std::vector<double>& slews, const std::vector<double>& loads,
                 const std::vector<Sample>& tables) {
    Step step{slews, loads, true, 0};
    std::set<std::size_t> slew_splits, load_splits;
    for (const Sample& table : tables) {
        step.worst = std::max(step.worst, worst_centre_ratio(table.grid, table.centre));
        for (const Miss& miss : centre_misses(table.grid, table.centre)) {
            const Axes axes = split_axes(table.grid, slews, loads, miss);
            if (axes.slew) slew_splits.insert(miss.slew_interval);
            if (axes.load) load_splits.insert(miss.load_interval);
        }
    }
    if (slew_splits.empty() && load_splits.empty()) return step;
    step.settled = false;
    step.slews = split(slews, slew_splits);
    step.loads = split(loads, load_splits);
    return step;
}

SlewStep refine_slews(const std::vector<double>& slews, const std::vector<SlewTable>& tables) {
    if (tables.empty()) throw Error("slew refinement: no table");
    SlewStep step{slews, true, 0};
    std::set<std::size_t> splits;
    for (const SlewTable& table : tables) {
        if (table.at_slews.size() != slews.size())
            throw Error("slew refinement: " + std::to_string(table.at_slews.size()) + " values for " +
                        std::to_string(slews.size()) + " slews");
        if (table.at_centres.size() + 1 != slews.size())
            throw Error("slew refinement: " + std::to_string(table.at_centres.size()) + " centres for " +
                        std::to_string(slews.size()) + " slews");
        for (std::size_t k = 0; k + 1 < slews.size(); ++k) {
            const double low = table.at_slews[k], high = table.at_slews[k + 1], centre = table.at_centres[k];
            if (!std::isfinite(low) || !std::isfinite(high) || !std::isfinite(centre))
                throw Error("slew refinement: a value near slew " + std::to_string(slews[k]) + " s is not a finite number");
            const double smallest = std::min({std::fabs(low), std::fabs(high), std::fabs(centre)});
            const double ratio = std::fabs(0.5 * (low + high) - centre) / centre_bound(smallest);
            step.worst = std::max(step.worst, ratio);
            if (ratio > 1) splits.insert(k);
        }
    }
    if (splits.empty()) return step;
    step.settled = false;
    step.slews = split(slews, splits);
    return step;
}

double round_up(double value) {
    if (!(value > 0) || !std::isfinite(value)) throw Error("round_up: " + std::to_string(value) + " is not positive");
    const double step = std::pow(10.0, std::floor(std::log10(value)) - 1);
    return std::ceil(value / step * (1 - 1e-12)) * step;
}

std::vector<double> split(const std::vector<double>& index, const std::set<std::size_t>& intervals) {
    std::vector<double> out = index;
    for (std::size_t interval : intervals) {
        if (interval + 1 >= index.size()) throw Error("split: no interval " + std::to_string(interval));
        out.push_back(0.5 * (index[interval] + index[interval + 1]));
    }
    std::sort(out.begin(), out.end());
    return out;
}

}  // namespace farwire::characterise
