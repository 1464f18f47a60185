#include "study/fit.hpp"

#include "common/error.hpp"

#include <Eigen/Dense>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <limits>
#include <map>
#include <sstream>

namespace farwire::study {

namespace {

using Groups = std::map<double, std::vector<Point>>;

std::string number(double value) {
    std::ostringstream out;
    out << std::setprecision(6) << value;
    return out.str();
}

void check_point(const Point& point, const std::string& source) {
    if (!std::isfinite(point.width_um) || point.width_um <= 0)
        throw Error(source + ": width " + number(point.width_um) + " um is not a positive number");
    if (!std::isfinite(point.length_mm) || point.length_mm < 0)
        throw Error(source + ": length " + number(point.length_mm) + " mm at WG = " +
                    number(point.width_um) + " um is not a non-negative number");
    if (!std::isfinite(point.tau_s))
        throw Error(source + ": tauD at WG = " + number(point.width_um) + " um, L = " +
                    number(point.length_mm) + " mm is not a finite number");
}

bool by_length(const Point& left, const Point& right) {
    if (left.length_mm != right.length_mm)
        return left.length_mm < right.length_mm;
    return left.tau_s < right.tau_s;
}

std::size_t distinct_lengths(const std::vector<Point>& sorted) {
    std::size_t count = 0;
    for (std::size_t i = 0; i < sorted.size(); ++i)
        if (i == 0 || sorted[i].length_mm != sorted[i - 1].length_mm)
            ++count;
    return count;
}

// Points are sorted inside each width so that any input order gives bit-identical fits.
Groups group_by_width(const std::vector<Point>& points, const std::string& load) {
    Groups groups;
    for (const Point& point : points) {
        check_point(point, load + " load");
        groups[point.width_um].push_back(point);
    }

    if (groups.size() < 3)
        throw Error(load + " load: " + std::to_string(groups.size()) +
                    " width(s), the fit needs at least three");

    for (auto& [width, group] : groups) {
        std::sort(group.begin(), group.end(), by_length);
        const std::size_t lengths = distinct_lengths(group);
        if (lengths < 3)
            throw Error(load + " load: WG = " + number(width) + " um has " +
                        std::to_string(lengths) + " length(s), the fit needs at least three");
    }
    return groups;
}

// Least squares of tau against powers of L up to degree, lowest power first
Eigen::VectorXd polynomial(const std::vector<Point>& group, int degree) {
    const auto rows = static_cast<Eigen::Index>(group.size());
    Eigen::MatrixXd design(rows, degree + 1);
    Eigen::VectorXd tau(rows);
    for (Eigen::Index row = 0; row < rows; ++row) {
        const Point& point = group[static_cast<std::size_t>(row)];
        double power = 1;
        for (int column = 0; column <= degree; ++column) {
            design(row, column) = power;
            power *= point.length_mm;
        }
        tau(row) = point.tau_s;
    }
    return design.colPivHouseholderQr().solve(tau);
}

void check_finite(double value, const std::string& name) {
    if (!std::isfinite(value))
        throw Error("study fit: " + name + " came out as " + number(value));
}

double parse_field(const std::string& field, const std::string& name, const std::string& where) {
    const char* begin = field.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    while (end && (*end == ' ' || *end == '\t' || *end == '\r'))
        ++end;
    if (field.empty() || end == begin || *end != '\0' || errno == ERANGE)
        throw Error(where + ": " + name + " '" + field + "' is not a number");
    return value;
}

}  // namespace

Constants fit(const std::vector<Point>& comb, const std::vector<Point>& serpentine) {
    const Groups comb_groups = group_by_width(comb, "comb");
    const Groups serpentine_groups = group_by_width(serpentine, "serpentine");

    Constants constants;
    for (const auto& [width, group] : comb_groups) {
        if (!serpentine_groups.count(width))
            throw Error("study fit: WG = " + number(width) + " um has comb points but no serpentine points");
        constants.widths_um.push_back(width);
    }
    for (const auto& [width, group] : serpentine_groups)
        if (!comb_groups.count(width))
            throw Error("study fit: WG = " + number(width) + " um has serpentine points but no comb points");

    // C2 from the comb slopes against 1/WG
    double slope_sum = 0, inverse_sum = 0;
    for (const auto& [width, group] : comb_groups) {
        const double slope = polynomial(group, 1)(1);
        constants.comb_slopes.push_back(slope);
        slope_sum += slope / width;
        inverse_sum += 1 / (width * width);
    }
    constants.c2_s_um_per_mm = slope_sum / inverse_sum;
    check_finite(constants.c2_s_um_per_mm, "C2");

    // C1, C3 and C0 from the serpentine parabolas
    double alpha_sum = 0, gamma_sum = 0, excess_sum = 0, width_square_sum = 0;
    for (const auto& [width, group] : serpentine_groups) {
        const Eigen::VectorXd coefficients = polynomial(group, 2);
        constants.gamma.push_back(coefficients(0));
        constants.beta.push_back(coefficients(1));
        constants.alpha.push_back(coefficients(2));
        alpha_sum += coefficients(2);
        gamma_sum += coefficients(0);
        excess_sum += (coefficients(1) - constants.c2_s_um_per_mm / width) * width;
        width_square_sum += width * width;
    }
    const double count = static_cast<double>(serpentine_groups.size());
    constants.c1_s_per_mm2 = alpha_sum / count;
    constants.c0_s = gamma_sum / count;
    constants.c3_s_per_mm_um = excess_sum / width_square_sum;
    check_finite(constants.c1_s_per_mm2, "C1");
    check_finite(constants.c0_s, "C0");
    check_finite(constants.c3_s_per_mm_um, "C3");

    // C1', C4 and C5 from alpha against width
    const auto widths = static_cast<Eigen::Index>(constants.widths_um.size());
    Eigen::MatrixXd design(widths, 3);
    Eigen::VectorXd alpha(widths);
    for (Eigen::Index row = 0; row < widths; ++row) {
        const double width = constants.widths_um[static_cast<std::size_t>(row)];
        design(row, 0) = 1;
        design(row, 1) = 1 / width;
        design(row, 2) = width;
        alpha(row) = constants.alpha[static_cast<std::size_t>(row)];
    }
    const Eigen::VectorXd terms = design.colPivHouseholderQr().solve(alpha);
    constants.c1_prime_s_per_mm2 = terms(0);
    constants.c4_s_um_per_mm2 = terms(1);
    constants.c5_s_per_mm2_um = terms(2);
    check_finite(constants.c1_prime_s_per_mm2, "C1'");
    check_finite(constants.c4_s_um_per_mm2, "C4");
    check_finite(constants.c5_s_per_mm2_um, "C5");

    constants.study_wopt_um = study_optimum_width(constants.c2_s_um_per_mm, constants.c3_s_per_mm_um);
    return constants;
}

namespace {

void check_operands(double width_um, double length_mm) {
    if (!std::isfinite(width_um) || width_um <= 0)
        throw Error("study model: width " + number(width_um) + " um is not a positive number");
    if (!std::isfinite(length_mm))
        throw Error("study model: length " + number(length_mm) + " mm is not a finite number");
}

}  // namespace

double model_tau(const Constants& constants, double width_um, double length_mm) {
    check_operands(width_um, length_mm);
    const double alpha = constants.c1_prime_s_per_mm2 + constants.c4_s_um_per_mm2 / width_um +
                         constants.c5_s_per_mm2_um * width_um;
    return constants.c0_s + alpha * length_mm * length_mm +
           constants.c2_s_um_per_mm * length_mm / width_um +
           constants.c3_s_per_mm_um * length_mm * width_um;
}

double optimum_width(const Constants& constants, double length_mm) {
    if (!std::isfinite(length_mm) || length_mm <= 0)
        throw Error("study model: length " + number(length_mm) + " mm is not a positive number");
    const double falling = constants.c2_s_um_per_mm + constants.c4_s_um_per_mm2 * length_mm;
    const double rising = constants.c3_s_per_mm_um + constants.c5_s_per_mm2_um * length_mm;
    if (!std::isfinite(falling) || !std::isfinite(rising) || falling <= 0 || rising <= 0)
        throw Error("study model: at L = " + number(length_mm) + " mm, C2 + C4 L = " + number(falling) +
                    " s um/mm and C3 + C5 L = " + number(rising) +
                    " s/(mm um) must both be positive for a minimum in WG");
    return std::sqrt(falling / rising);
}

double study_model_tau(const Constants& constants, double width_um, double length_mm) {
    check_operands(width_um, length_mm);
    return constants.c0_s + constants.c1_s_per_mm2 * length_mm * length_mm +
           constants.c2_s_um_per_mm * length_mm / width_um +
           constants.c3_s_per_mm_um * length_mm * width_um;
}

double study_optimum_width(double c2, double c3) {
    if (!std::isfinite(c2) || !std::isfinite(c3) || c2 <= 0 || c3 <= 0)
        throw Error("study fit: C2 = " + number(c2) + " s um/mm and C3 = " + number(c3) +
                    " s/(mm um) must both be positive for WG,opt = sqrt(C2/C3)");
    return std::sqrt(c2 / c3);
}

SweepMinimum sweep_minimum(const std::vector<Point>& sweep) {
    if (sweep.empty())
        throw Error("width sweep: no points");
    for (const Point& point : sweep) {
        check_point(point, "width sweep");
        if (point.length_mm != sweep.front().length_mm)
            throw Error("width sweep: lengths " + number(sweep.front().length_mm) + " mm and " +
                        number(point.length_mm) + " mm in one sweep");
    }

    const auto lowest = std::min_element(sweep.begin(), sweep.end(),
        [](const Point& left, const Point& right) { return left.tau_s < right.tau_s; });
    if (lowest->tau_s <= 0)
        throw Error("width sweep: lowest tauD " + number(lowest->tau_s) + " s is not positive");

    // Window around the minimum
    const double limit = 1.1 * lowest->tau_s;
    std::vector<Point> kept;
    for (const Point& point : sweep)
        if (point.tau_s <= limit)
            kept.push_back(point);
    std::sort(kept.begin(), kept.end(), [](const Point& left, const Point& right) {
        if (left.width_um != right.width_um)
            return left.width_um < right.width_um;
        return left.tau_s < right.tau_s;
    });
    std::size_t widths = 0;
    for (std::size_t i = 0; i < kept.size(); ++i)
        if (i == 0 || kept[i].width_um != kept[i - 1].width_um)
            ++widths;
    if (widths < 3)
        throw Error("width sweep: " + std::to_string(widths) +
                    " width(s) within 10% of the lowest delay, the fit needs at least three");

    // a + b/WG + c WG
    const auto rows = static_cast<Eigen::Index>(kept.size());
    Eigen::MatrixXd design(rows, 3);
    Eigen::VectorXd tau(rows);
    for (Eigen::Index row = 0; row < rows; ++row) {
        const Point& point = kept[static_cast<std::size_t>(row)];
        design(row, 0) = 1;
        design(row, 1) = 1 / point.width_um;
        design(row, 2) = point.width_um;
        tau(row) = point.tau_s;
    }
    const Eigen::VectorXd coefficients = design.colPivHouseholderQr().solve(tau);

    SweepMinimum minimum;
    minimum.a = coefficients(0);
    minimum.b = coefficients(1);
    minimum.c = coefficients(2);
    minimum.points = static_cast<int>(kept.size());
    if (!std::isfinite(minimum.a) || !std::isfinite(minimum.b) || !std::isfinite(minimum.c))
        throw Error("width sweep: fit came out as a = " + number(minimum.a) + ", b = " +
                    number(minimum.b) + ", c = " + number(minimum.c));
    if (minimum.b <= 0 || minimum.c <= 0)
        throw Error("width sweep: b = " + number(minimum.b) + " s um and c = " + number(minimum.c) +
                    " s/um must both be positive for an interior minimum");
    minimum.width_um = std::sqrt(minimum.b / minimum.c);
    minimum.tau_s = minimum.a + 2 * std::sqrt(minimum.b * minimum.c);
    return minimum;
}

double bound_s(double simulated_s) {
    if (!std::isfinite(simulated_s))
        throw Error("gate: simulated delay " + number(simulated_s) + " s is not a finite number");
    return std::max(0.05 * std::fabs(simulated_s), 2e-12);
}

double error_of_bound(double model_s, double simulated_s) {
    if (!std::isfinite(model_s))
        throw Error("gate: model delay " + number(model_s) + " s is not a finite number");
    return std::fabs(model_s - simulated_s) / bound_s(simulated_s);
}

double percent_error(double value, double reference) {
    if (!std::isfinite(value) || !std::isfinite(reference))
        throw Error("percent error: " + number(value) + " against " + number(reference) +
                    " is not a pair of finite numbers");
    if (reference == 0)
        throw Error("percent error: reference is zero");
    return 100 * std::fabs(value - reference) / std::fabs(reference);
}

std::vector<Point> read_points(const std::filesystem::path& csv) {
    std::ifstream in(csv);
    if (!in)
        throw Error(csv.string() + ": cannot open point file");

    std::vector<Point> points;
    std::string line;
    int number_of_line = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++number_of_line;
        const std::string where = at_line(csv.string(), number_of_line);
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line.front() == '#')
            continue;

        if (!header) {
            if (line != "width_um,length_mm,tau_s")
                throw Error(where + ": expected the header width_um,length_mm,tau_s, found '" + line + "'");
            header = true;
            continue;
        }

        std::vector<std::string> fields;
        std::stringstream row(line);
        std::string field;
        while (std::getline(row, field, ','))
            fields.push_back(field);
        if (fields.size() != 3 || line.back() == ',')
            throw Error(where + ": expected three fields, found '" + line + "'");

        Point point;
        point.width_um = parse_field(fields[0], "width", where);
        point.length_mm = parse_field(fields[1], "length", where);
        point.tau_s = parse_field(fields[2], "tau", where);
        check_point(point, where);
        points.push_back(point);
    }

    if (in.bad())
        throw Error(csv.string() + ": read failed");
    if (!header)
        throw Error(csv.string() + ": no header line");
    if (points.empty())
        throw Error(csv.string() + ": no points");
    return points;
}

void write_points(const std::filesystem::path& csv, const std::vector<Point>& points) {
    std::ofstream out(csv);
    if (!out)
        throw Error(csv.string() + ": cannot write point file");
    out << "width_um,length_mm,tau_s\n" << std::setprecision(std::numeric_limits<double>::max_digits10);
    for (const Point& point : points) {
        check_point(point, csv.string());
        out << point.width_um << ',' << point.length_mm << ',' << point.tau_s << '\n';
    }
    out.close();
    if (!out)
        throw Error(csv.string() + ": write failed");
}

}  // namespace farwire::study
