#include "study/run.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "report/plot.hpp"
#include "report/table.hpp"
#include "study/ring.hpp"

namespace farwire::study {

namespace {

bool contains(const std::vector<double>& values, double wanted) {
    return std::any_of(values.begin(), values.end(), [&](double value) { return std::fabs(value - wanted) < 1e-9; });
}

std::string width_tag(double width_um) {
    return std::to_string(static_cast<int>(std::lround(width_um)));
}

std::vector<double> merged(std::vector<double> first, const std::vector<double>& second) {
    for (double value : second) {
        if (!contains(first, value)) first.push_back(value);
    }
    std::sort(first.begin(), first.end());
    return first;
}

Check make_check(const std::string& kind, const Constants& constants, const Point& point) {
    Check check;
    check.kind = kind;
    check.width_um = point.width_um;
    check.length_mm = point.length_mm;
    check.simulated_s = point.tau_s;
    check.model_s = model_tau(constants, point.width_um, point.length_mm);
    check.error_pct = 100 * (check.model_s - check.simulated_s) / check.simulated_s;
    check.error_of_bound = error_of_bound(check.model_s, check.simulated_s);
    check.study_model_s = study_model_tau(constants, point.width_um, point.length_mm);
    check.study_error_pct = 100 * (check.study_model_s - check.simulated_s) / check.simulated_s;
    return check;
}

}  // namespace

std::vector<spice::Job> study_jobs(const Kit& kit, const wire::PerLength& line, const Corner& corner,
                                   const std::string& corner_text, const std::filesystem::path& decks) {
    const auto& plan = kit.study;
    std::vector<double> study_widths = merged(plan.fit_widths_um, plan.unseen_widths_um);
    std::vector<double> all_lengths = merged(plan.fit_lengths_mm, plan.heldout_lengths_mm);
    std::vector<spice::Job> jobs;

    // comb rings at the fit widths and lengths
    for (double width : plan.fit_widths_um) {
        RingDeck ring{"comb_w" + width_tag(width), Load::comb, width, plan.fit_lengths_mm};
        jobs.push_back(ring_job(kit, line, ring, corner_text, corner.vdd, decks));
    }

    // serpentine rings at every study width and length
    for (double width : study_widths) {
        RingDeck ring{"serp_w" + width_tag(width), Load::serpentine, width, all_lengths};
        jobs.push_back(ring_job(kit, line, ring, corner_text, corner.vdd, decks));
    }

    // dense sweep, reusing the study rings at widths they already hold
    bool lengths_held = std::all_of(plan.sweep_lengths_mm.begin(), plan.sweep_lengths_mm.end(),
                                    [&](double length) { return contains(all_lengths, length); });
    for (double width : plan.sweep_widths_um) {
        if (lengths_held && contains(study_widths, width)) continue;
        RingDeck ring{"sweep_w" + width_tag(width), Load::serpentine, width, plan.sweep_lengths_mm};
        jobs.push_back(ring_job(kit, line, ring, corner_text, corner.vdd, decks));
    }
    return jobs;
}

StudyResult evaluate(const Kit& kit, const Corner& corner, const std::vector<spice::Job>& jobs,
                     const std::vector<spice::Result>& results) {
    if (jobs.size() != results.size()) throw Error("study: " + std::to_string(results.size()) + " results for "
                                                   + std::to_string(jobs.size()) + " decks");
    const auto& plan = kit.study;
    StudyResult result;
    result.corner = corner;

    // measured rings by load and width
    std::vector<Point> serpentine_all;
    for (std::size_t index = 0; index < jobs.size(); ++index) {
        const std::string& name = jobs[index].name;
        auto split = name.find("_w");
        if (split == std::string::npos) throw Error("study: unexpected deck name " + name);
        std::string kind = name.substr(0, split);
        double width = std::stod(name.substr(split + 2));
        for (const auto& [measure, value] : results[index].values) {
            if (measure.rfind("tau_", 0) != 0) continue;
            Point point{width, std::stod(measure.substr(4)) / 1000, value};
            if (kind == "comb") result.comb.push_back(point);
            else if (kind == "serp") serpentine_all.push_back(point);
            else if (kind == "sweep") result.sweep.push_back(point);
            else throw Error("study: unexpected deck name " + name);
        }
        result.runs += 1;
        if (results[index].cached) result.cached += 1;
    }
    result.serpentine = serpentine_all;

    // fit on the fit widths and lengths only
    std::vector<Point> fit_serpentine;
    for (const auto& point : serpentine_all) {
        if (contains(plan.fit_widths_um, point.width_um) && contains(plan.fit_lengths_mm, point.length_mm)) {
            fit_serpentine.push_back(point);
        }
    }
    result.constants = fit(result.comb, fit_serpentine);

    // fitted tauD at points the fit never saw
    for (const auto& point : serpentine_all) {
        bool fit_width = contains(plan.fit_widths_um, point.width_um);
        bool fit_length = contains(plan.fit_lengths_mm, point.length_mm);
        if (fit_width && fit_length) continue;
        result.checks.push_back(make_check(fit_width ? "heldout_length" : "unseen_width", result.constants, point));
    }

    // dense sweep: serpentine rings already run at sweep widths count too
    for (const auto& point : serpentine_all) {
        if (contains(plan.sweep_widths_um, point.width_um) && contains(plan.sweep_lengths_mm, point.length_mm)) {
            result.sweep.push_back(point);
        }
    }
    std::sort(result.sweep.begin(), result.sweep.end(), [](const Point& left, const Point& right) {
        return std::tie(left.length_mm, left.width_um) < std::tie(right.length_mm, right.width_um);
    });
    for (double length : plan.sweep_lengths_mm) {
        std::vector<Point> at_length;
        for (const auto& point : result.sweep) {
            if (std::fabs(point.length_mm - length) < 1e-9) at_length.push_back(point);
        }
        if (at_length.size() != plan.sweep_widths_um.size()) {
            throw Error("study: sweep at " + std::to_string(length) + " mm has " + std::to_string(at_length.size())
                        + " of " + std::to_string(plan.sweep_widths_um.size()) + " widths");
        }
        SweepCheck sweep;
        sweep.length_mm = length;
        sweep.minimum = sweep_minimum(at_length);
        sweep.wopt_um = optimum_width(result.constants, length);
        sweep.wopt_error_pct = 100 * (sweep.wopt_um - sweep.minimum.width_um) / sweep.minimum.width_um;
        sweep.study_wopt_error_pct =
            100 * (result.constants.study_wopt_um - sweep.minimum.width_um) / sweep.minimum.width_um;
        result.sweeps.push_back(sweep);

        Check delay = make_check("delay_at_wopt", result.constants, {sweep.wopt_um, length, sweep.minimum.tau_s});
        delay.study_model_s = study_model_tau(result.constants, result.constants.study_wopt_um, length);
        delay.study_error_pct = 100 * (delay.study_model_s - delay.simulated_s) / delay.simulated_s;
        result.checks.push_back(delay);
    }

    // worst figures
    if (result.checks.empty() || result.sweeps.empty()) throw Error("study: nothing to check");
    for (const auto& check : result.checks) {
        result.fit_error_of_bound = std::max(result.fit_error_of_bound, check.error_of_bound);
        result.study_fit_error_of_bound = std::max(result.study_fit_error_of_bound,
                                                   error_of_bound(check.study_model_s, check.simulated_s));
    }
    for (const auto& sweep : result.sweeps) {
        result.wopt_error_pct = std::max(result.wopt_error_pct, std::fabs(sweep.wopt_error_pct));
        result.study_wopt_error_pct = std::max(result.study_wopt_error_pct, std::fabs(sweep.study_wopt_error_pct));
    }
    return result;
}

double hand_c1(const wire::PerLength& line) {
    double r_per_mm = line.resistance_ohm_per_um * 1000;
    double c_per_mm = line.capacitance_fF_per_um * 1e-15 * 1000;
    if (!(r_per_mm > 0) || !(c_per_mm > 0)) throw Error("study: the line has no resistance or capacitance");
    return 0.4 * r_per_mm * c_per_mm;
}

StudyResult run_study(const Kit& kit, const wire::PerLength& line, const Corner& corner, const StudyOptions& options) {
    std::string corner_text = options.corner_text.empty() ? kit_corner_text(kit, corner) : options.corner_text;
    auto jobs = study_jobs(kit, line, corner, corner_text, options.root / "decks");
    auto results = spice::run_jobs(jobs, options.pool);
    auto result = evaluate(kit, corner, jobs, results);
    result.c1_hand_s_per_mm2 = hand_c1(line);
    result.c1_hand_error_pct = 100 * (result.constants.c1_s_per_mm2 - result.c1_hand_s_per_mm2) / result.c1_hand_s_per_mm2;
    return result;
}

void write_study(const StudyResult& result, const Kit& kit, const std::filesystem::path& out_dir) {
    std::filesystem::create_directories(out_dir);
    const auto& constants = result.constants;

    // measured points
    write_points(out_dir / "comb.csv", result.comb);
    write_points(out_dir / "serpentine.csv", result.serpentine);
    write_points(out_dir / "sweep.csv", result.sweep);

    // every gate point
    {
        std::ofstream out(out_dir / "checks.csv");
        out << "kind,width_um,length_mm,simulated_ps,model_ps,error_pct,error_of_bound,study_model_ps,study_error_pct\n";
        out << std::setprecision(6);
        for (const auto& check : result.checks) {
            out << check.kind << "," << check.width_um << "," << check.length_mm << "," << check.simulated_s * 1e12 << ","
                << check.model_s * 1e12 << "," << check.error_pct << "," << check.error_of_bound << ","
                << check.study_model_s * 1e12 << "," << check.study_error_pct << "\n";
        }
        if (!out) throw Error("cannot write " + (out_dir / "checks.csv").string());
    }

    // constants
    {
        std::ofstream out(out_dir / "constants.toml");
        out << std::setprecision(8);
        out << "kit = \"" << kit.name << "\"\ncorner = \"" << result.corner.name << "\"\nvdd = " << result.corner.vdd
            << "\ntemp = " << result.corner.temp << "\n";
        out << "c0_s = " << constants.c0_s << "\nc1_prime_s_per_mm2 = " << constants.c1_prime_s_per_mm2
            << "\nc2_s_um_per_mm = " << constants.c2_s_um_per_mm << "\nc3_s_per_mm_um = " << constants.c3_s_per_mm_um
            << "\nc4_s_um_per_mm2 = " << constants.c4_s_um_per_mm2 << "\nc5_s_per_mm2_um = " << constants.c5_s_per_mm2_um
            << "\n";
        out << "fit_error_of_bound = " << result.fit_error_of_bound << "\nwopt_error_pct = " << result.wopt_error_pct << "\n";
        out << "c1_hand_s_per_mm2 = " << result.c1_hand_s_per_mm2 << "\nc1_hand_error_pct = " << result.c1_hand_error_pct
            << "\n";
        out << "\n# the study's own form, reported only\n[study_form]\nc1_s_per_mm2 = " << constants.c1_s_per_mm2
            << "\nwopt_um = " << constants.study_wopt_um << "\nfit_error_of_bound = " << result.study_fit_error_of_bound
            << "\nwopt_error_pct = " << result.study_wopt_error_pct << "\n";
        out << "\n[alpha]\n";
        for (std::size_t i = 0; i < constants.widths_um.size(); ++i)
            out << "\"" << constants.widths_um[i] << "\" = " << constants.alpha[i] << "\n";
        for (const auto& sweep : result.sweeps) {
            out << "\n[[sweep]]\nlength_mm = " << sweep.length_mm << "\nwopt_um = " << sweep.wopt_um
                << "\nminimum_um = " << sweep.minimum.width_um << "\nminimum_tau_s = " << sweep.minimum.tau_s
                << "\npoints = " << sweep.minimum.points << "\nwopt_error_pct = " << sweep.wopt_error_pct
                << "\nstudy_wopt_error_pct = " << sweep.study_wopt_error_pct << "\n";
        }
        if (!out) throw Error("cannot write " + (out_dir / "constants.toml").string());
    }

    // table and plots
    std::vector<double> lengths;
    for (const auto& sweep : result.sweeps) lengths.push_back(sweep.length_mm);
    report::write_study_table(out_dir / "table.md", {{result.corner.vdd, constants}}, lengths);
    std::string title = kit.name + " " + result.corner.name;
    report::plot_tau_vs_width(result.serpentine, constants, out_dir / "tau_vs_width.png", title);
    report::plot_tau_vs_length(result.serpentine, constants, out_dir / "tau_vs_length.png", title);
}

namespace {

double toml_number(const toml::table& table, const std::string& key, const std::string& where) {
    const auto value = table[key].value<double>();
    if (!value || !std::isfinite(*value)) throw Error(where + ": no number '" + key + "'");
    return *value;
}

std::vector<std::string> split_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::stringstream row(line);
    std::string field;
    while (std::getline(row, field, ',')) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

double csv_number(const std::string& field, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(field, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != field.size() || !std::isfinite(value))
        throw Error(where + ": '" + field + "' is not a number");
    return value;
}

}  // namespace

StudyResult read_study(const std::filesystem::path& dir) {
    StudyResult result;
    auto& constants = result.constants;

    // constants.toml
    const std::filesystem::path constants_file = dir / "constants.toml";
    const std::string where = constants_file.string();
    toml::table document;
    try {
        document = toml::parse(read_text(constants_file), where);
    } catch (const toml::parse_error& error) {
        throw Error(at_line(where, static_cast<int>(error.source().begin.line)) + ": " +
                    std::string(error.description()));
    }
    const auto corner = document["corner"].value<std::string>();
    if (!corner) throw Error(where + ": no corner");
    result.corner.name = *corner;
    result.corner.vdd = toml_number(document, "vdd", where);
    result.corner.temp = toml_number(document, "temp", where);
    constants.c0_s = toml_number(document, "c0_s", where);
    constants.c1_prime_s_per_mm2 = toml_number(document, "c1_prime_s_per_mm2", where);
    constants.c2_s_um_per_mm = toml_number(document, "c2_s_um_per_mm", where);
    constants.c3_s_per_mm_um = toml_number(document, "c3_s_per_mm_um", where);
    constants.c4_s_um_per_mm2 = toml_number(document, "c4_s_um_per_mm2", where);
    constants.c5_s_per_mm2_um = toml_number(document, "c5_s_per_mm2_um", where);
    result.fit_error_of_bound = toml_number(document, "fit_error_of_bound", where);
    result.wopt_error_pct = toml_number(document, "wopt_error_pct", where);
    result.c1_hand_s_per_mm2 = toml_number(document, "c1_hand_s_per_mm2", where);
    result.c1_hand_error_pct = toml_number(document, "c1_hand_error_pct", where);

    const toml::table* study_form = document["study_form"].as_table();
    if (!study_form) throw Error(where + ": no [study_form]");
    constants.c1_s_per_mm2 = toml_number(*study_form, "c1_s_per_mm2", where + " [study_form]");
    constants.study_wopt_um = toml_number(*study_form, "wopt_um", where + " [study_form]");
    result.study_fit_error_of_bound = toml_number(*study_form, "fit_error_of_bound", where + " [study_form]");
    result.study_wopt_error_pct = toml_number(*study_form, "wopt_error_pct", where + " [study_form]");

    const toml::table* alpha = document["alpha"].as_table();
    if (!alpha || alpha->empty()) throw Error(where + ": no [alpha]");
    std::vector<std::pair<double, double>> by_width;
    for (const auto& [width, value] : *alpha) {
        const auto number = value.value<double>();
        if (!number) throw Error(at_line(where, static_cast<int>(value.source().begin.line)) + ": alpha is not a number");
        by_width.emplace_back(csv_number(std::string(width.str()), where + " [alpha]"), *number);
    }
    std::sort(by_width.begin(), by_width.end());
    for (const auto& [width, value] : by_width) {
        constants.widths_um.push_back(width);
        constants.alpha.push_back(value);
    }

    const toml::array* sweeps = document["sweep"].as_array();
    if (!sweeps || sweeps->empty()) throw Error(where + ": no [[sweep]]");
    for (const auto& node : *sweeps) {
        const toml::table* entry = node.as_table();
        const std::string at = at_line(where, static_cast<int>(node.source().begin.line));
        if (!entry) throw Error(at + ": a sweep must be a table");
        SweepCheck sweep;
        sweep.length_mm = toml_number(*entry, "length_mm", at);
        sweep.wopt_um = toml_number(*entry, "wopt_um", at);
        sweep.minimum.width_um = toml_number(*entry, "minimum_um", at);
        sweep.minimum.tau_s = toml_number(*entry, "minimum_tau_s", at);
        sweep.minimum.points = static_cast<int>(toml_number(*entry, "points", at));
        sweep.wopt_error_pct = toml_number(*entry, "wopt_error_pct", at);
        sweep.study_wopt_error_pct = toml_number(*entry, "study_wopt_error_pct", at);
        result.sweeps.push_back(sweep);
    }

    // checks.csv
    const std::filesystem::path checks_file = dir / "checks.csv";
    std::istringstream lines(read_text(checks_file));
    std::string line;
    int number = 0;
    const std::string header = "kind,width_um,length_mm,simulated_ps,model_ps,error_pct,error_of_bound,study_model_ps,study_error_pct";
    while (std::getline(lines, line)) {
        ++number;
        const std::string at = at_line(checks_file.string(), number);
        if (number == 1) {
            if (line != header) throw Error(at + ": expected the header " + header);
            continue;
        }
        const auto fields = split_fields(line);
        if (fields.size() != 9) throw Error(at + ": expected nine fields, found '" + line + "'");
        Check check;
        check.kind = fields[0];
        if (check.kind != "heldout_length" && check.kind != "unseen_width" && check.kind != "delay_at_wopt")
            throw Error(at + ": unknown kind '" + check.kind + "'");
        check.width_um = csv_number(fields[1], at);
        check.length_mm = csv_number(fields[2], at);
        check.simulated_s = csv_number(fields[3], at) * 1e-12;
        check.model_s = csv_number(fields[4], at) * 1e-12;
        check.error_pct = csv_number(fields[5], at);
        check.error_of_bound = csv_number(fields[6], at);
        check.study_model_s = csv_number(fields[7], at) * 1e-12;
        check.study_error_pct = csv_number(fields[8], at);
        result.checks.push_back(check);
    }
    if (number == 0) throw Error(checks_file.string() + ": empty");
    if (result.checks.empty()) throw Error(checks_file.string() + ": no checks");
    return result;
}

}  // namespace farwire::study
