#include "liberty/lookup.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "common/error.hpp"

namespace farwire::liberty {

namespace {

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

void check_index(const std::vector<double>& index, const char* name) {
    if (index.size() < 2)
        throw Error(std::string("table lookup: ") + name + " has " + std::to_string(index.size()) +
                    " point(s); bilinear lookup needs at least 2");
    for (std::size_t at = 0; at < index.size(); ++at) {
        if (!std::isfinite(index[at])) throw Error(std::string("table lookup: ") + name + " holds a value that is not finite");
        if (at > 0 && !(index[at] > index[at - 1]))
            throw Error(std::string("table lookup: ") + name + " is not strictly increasing at point " +
                        std::to_string(at + 1));
    }
}

// Interval [at, at + 1] holding x, and x's share along it
std::size_t interval(const std::vector<double>& index, double x, const char* name, const char* what, double& share) {
    if (!std::isfinite(x)) throw Error(std::string("table lookup: the ") + what + " " + number(x) + " is not finite");
    if (x < index.front())
        throw Error(std::string("table lookup: the ") + what + " " + number(x) + " lies " +
                    number(index.front() - x) + " below the first " + name + " value " + number(index.front()));
    if (x > index.back())
        throw Error(std::string("table lookup: the ") + what + " " + number(x) + " lies " + number(x - index.back()) +
                    " above the last " + name + " value " + number(index.back()));
    std::size_t at = static_cast<std::size_t>(std::upper_bound(index.begin(), index.end(), x) - index.begin());
    at = std::min(at == 0 ? 0 : at - 1, index.size() - 2);
    share = (x - index[at]) / (index[at + 1] - index[at]);
    return at;
}

}  // namespace

double lookup(const Table& table, double transition, double load) {
    check_index(table.index_1, "index_1");
    check_index(table.index_2, "index_2");
    if (table.values.size() != table.index_1.size())
        throw Error("table lookup: values has " + std::to_string(table.values.size()) + " rows for " +
                    std::to_string(table.index_1.size()) + " index_1 points");
    for (std::size_t row = 0; row < table.values.size(); ++row)
        if (table.values[row].size() != table.index_2.size())
            throw Error("table lookup: values row " + std::to_string(row + 1) + " has " +
                        std::to_string(table.values[row].size()) + " values for " +
                        std::to_string(table.index_2.size()) + " index_2 points");

    double across = 0, down = 0;
    std::size_t i = interval(table.index_1, transition, "index_1", "transition", down);
    std::size_t j = interval(table.index_2, load, "index_2", "load", across);
    const auto& v = table.values;
    // Shares are exactly 0 or 1 on a grid line, which keeps grid points exact.
    double near = v[i][j] * (1 - across) + v[i][j + 1] * across;
    double far = v[i + 1][j] * (1 - across) + v[i + 1][j + 1] * across;
    return near * (1 - down) + far * down;
}

}  // namespace farwire::liberty
