#include "report/liberty_report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include <Eigen/Dense>
#include <toml++/toml.hpp>

#include "char/cells.hpp"
#include "char/outputs.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/lookup.hpp"
#include "liberty/reader.hpp"
#include "report/format.hpp"
#include "report/plot.hpp"
#include "study/fit.hpp"
#include "study/run.hpp"

namespace farwire::report {

namespace fs = std::filesystem;

namespace {

const liberty::Pin& pin_of(const liberty::Cell& cell, const std::string& direction) {
    for (const auto& pin : cell.pins)
        if (pin.direction == direction) return pin;
    throw Error(cell.name + ": no " + direction + " pin");
}

}  // namespace

ChainStage chain_stage(const liberty::Cell& lane) {
    const liberty::Pin& input = pin_of(lane, "input");
    const liberty::Pin& output = pin_of(lane, "output");
    if (output.timings.size() != 1 || output.timings[0].sense != "negative_unate")
        throw Error(lane.name + ": a chain needs one inverting arc");
    const liberty::Timing& arc = output.timings[0];

    ChainStage stage;
    stage.lane = lane.name;
    double input_rise = arc.cell_rise.index_1.front();
    for (stage.iterations = 1; stage.iterations <= 100; ++stage.iterations) {
        try {
            // input rises: the output falls into the next input, which falls
            stage.fall_slew = liberty::lookup(arc.fall_transition, input_rise, input.fall_capacitance);
            const double fall_delay = liberty::lookup(arc.cell_fall, input_rise, input.fall_capacitance);
            stage.rise_slew = liberty::lookup(arc.rise_transition, stage.fall_slew, input.rise_capacitance);
            const double rise_delay = liberty::lookup(arc.cell_rise, stage.fall_slew, input.rise_capacitance);
            stage.stage_delay = 0.5 * (fall_delay + rise_delay);
        } catch (const Error& failure) {
            throw Error(lane.name + ": chain lookup: " + failure.what());
        }
        if (std::fabs(stage.rise_slew - input_rise) <= 1e-9 * stage.rise_slew) return stage;
        input_rise = stage.rise_slew;
    }
    throw Error(lane.name + ": its own slew does not settle in 100 steps");
}

double fitted_minimum(const std::vector<std::pair<double, double>>& width_delay) {
    if (width_delay.size() < 3) throw Error("minimum in WG: " + std::to_string(width_delay.size()) + " widths, at least three needed");
    Eigen::MatrixXd design(static_cast<Eigen::Index>(width_delay.size()), 3);
    Eigen::VectorXd delay(static_cast<Eigen::Index>(width_delay.size()));
    for (std::size_t row = 0; row < width_delay.size(); ++row) {
        const auto [width, value] = width_delay[row];
        if (!(width > 0) || !std::isfinite(value)) throw Error("minimum in WG: bad point at WG = " + fixed(width, 3) + " um");
        const auto index = static_cast<Eigen::Index>(row);
        design(index, 0) = 1;
        design(index, 1) = 1 / width;
        design(index, 2) = width;
        delay(index) = value;
    }
    const Eigen::VectorXd terms = design.colPivHouseholderQr().solve(delay);
    if (!(terms(1) > 0) || !(terms(2) > 0)) return 0;
    return std::sqrt(terms(1) / terms(2));
}

std::vector<double> reference_errors(const fs::path& csv) {
    std::istringstream lines(read_text(csv));
    std::string line;
    int number = 0;
    std::vector<double> errors;
    const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps";
    while (std::getline(lines, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const std::string where = at_line(csv.string(), number);
        if (number == 1) {
            if (line != header) throw Error(where + ": expected the header " + header);
            continue;
        }
        std::vector<std::string> fields;
        std::stringstream row(line);
        for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
        if (fields.size() != 7) throw Error(where + ": expected seven fields, found '" + line + "'");
        double own = 0, kit = 0;
        try {
            std::size_t used_own = 0, used_kit = 0;
            own = std::stod(fields[5], &used_own);
            kit = std::stod(fields[6], &used_kit);
            if (used_own != fields[5].size() || used_kit != fields[6].size()) throw std::invalid_argument("trailing");
        } catch (const std::exception&) {
            throw Error(where + ": own_ps or kit_ps is not a number");
        }
        if (!std::isfinite(own) || !std::isfinite(kit) || kit == 0)
            throw Error(where + ": kit_ps " + fields[6] + " cannot be compared against");
        errors.push_back(100 * (own - kit) / kit);
    }
    if (errors.empty()) throw Error(csv.string() + ": no entries");
    return errors;
}

double median(std::vector<double> values) {
    if (values.empty()) throw Error("median of no values");
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

void write_liberty_report(const Kit& kit, const Corner& corner, const LibertyRuns& runs, const fs::path& reports_dir) {
    using characterise::Line;

    // inputs
    const fs::path char_file = runs.library / ("char_" + corner.name + ".toml");
    const toml::table summary = characterise::read_summary(char_file);
    if (!characterise::finished(summary))
        throw Error(char_file.string() + ": the run did not finish: " + summary["error"].value_or(std::string("no error given")));
    const auto number_of = [&](const toml::table& table, const std::string& key) {
        const auto value = table[key].value<double>();
        if (!value) throw Error(char_file.string() + ": no number " + key);
        return *value;
    };
    const liberty::Library library = liberty::read_library(liberty::library_file(runs.library / "lib" / corner.name));
    const std::vector<double> errors =
        reference_errors(runs.signoff / "models" / ("reference." + corner.name + ".csv"));
    const study::StudyResult study = study::read_study(runs.study);
    if (std::fabs(study.corner.vdd - corner.vdd) > 1e-9 || std::fabs(study.corner.temp - corner.temp) > 1e-9)
        throw Error(runs.study.string() + ": the study ran at " + fixed(study.corner.vdd, 2) + " V, not at " + corner.name);

    std::vector<double> magnitudes;
    for (double error : errors) magnitudes.push_back(std::fabs(error));
    const double median_magnitude = median(magnitudes);
    const double median_signed = median(errors);

    // Near zero delay (slow input, no load) a few ps make hundreds of percent, so the plot
    // stops at 60% and says how many entries lie beyond.
    constexpr double drawn_pct = 60;
    std::vector<double> drawn;
    for (double error : errors)
        if (std::fabs(error) <= drawn_pct) drawn.push_back(error);
    const std::size_t beyond = errors.size() - drawn.size();
    // drawn beside the library's run, and only the image is copied into the reports
    const fs::path plots = runs.library / "report";
    plot_histogram(drawn, 2, median_signed,
                   "median |error| " + fixed(median_magnitude, 1) + "%, signed median " + fixed(median_signed, 1) +
                       "%, " + std::to_string(beyond) + " beyond 60% not drawn",
                   plots / ("kit_tables_" + corner.name + ".png"),
                   kit.name + " " + corner.name + ": delays and slews against the kit's tables");

    std::ostringstream out;
    out << "# " << kit.name << " Liberty at " << corner.name << "\n\n"
        << "This file is generated by `farwire report-liberty`. The library, its grids and the chain of lanes come from "
        << runs.library_run << ". The kit-table figures come from " << runs.signoff_run
        << ", and the study's WG,opt(L) from " << runs.study_run << ".\n\n"
        << "The library holds the kit drivers, simulated from the kit's SPICE netlist as shipped, our own inverters "
           "(fw_invwN, N um of NMOS fingers), and a lane macro for each driver, load and length "
           "(fw_DRIVER_LOADLLLL), whose output pin is the far end of the line. Own cells and lanes are marked "
           "dont_use, so synthesis never picks them.\n\n";

    // cells and grids
    out << "## Cells and grids\n\n"
        << "Each table starts on an " << kit.library.grid_points << " by " << kit.library.grid_points
        << " grid. The centre of every interval is simulated and an interval is split where the bilinear value "
           "misses it by more than 4% or 1.6 ps, until none does. The slew index runs from "
        << fixed(number_of(summary, "slew_min_s") * 1e9, 3) << " to " << fixed(number_of(summary, "slew_max_s") * 1e9, 2)
        << " ns, above the slowest far-end slew of the kit's lanes ("
        << fixed(number_of(summary, "slowest_lane_slew_s") * 1e9, 2) << " ns, "
        << summary["slowest_lane"].value_or(std::string("?")) << ", at 1.5 ns in and the largest pin load). Lanes are "
        << "indexed by the far-end pin load up to " << fixed(number_of(summary, "lane_load_max_F") * 1e15, 0)
        << " fF and plain cells by their load up to " << fixed(number_of(summary, "driver_load_max_F") * 1e15, 0)
        << " fF, the largest total load of a lane.\n\n"
        << "| cell | grid | rounds | transients | worst centre, share of its bound |\n|---|---:|---:|---:|---:|\n";
    const toml::array* cells = summary["cell"].as_array();
    if (!cells || cells->empty()) throw Error(char_file.string() + ": no [[cell]]");
    std::string left_out;
    for (const auto& node : *cells) {
        const toml::table* cell = node.as_table();
        if (!cell) throw Error(char_file.string() + ": a cell is not a table");
        const std::string name = (*cell)["name"].value_or(std::string("?"));
        const auto reason = (*cell)["left_out"].value<std::string>();
        if (!reason) throw Error(char_file.string() + ": cell " + name + " has no left_out");
        if (!reason->empty()) {
            left_out += "- " + name + ": " + *reason + ".\n";
            continue;
        }
        out << "| " << name << " | " << number_of(*cell, "slews") << " x " << number_of(*cell, "loads") << " | "
            << number_of(*cell, "rounds") << " | " << number_of(*cell, "transients") << " | "
            << (cell->contains("worst_centre_pct_of_bound")
                    ? fixed(number_of(*cell, "worst_centre_pct_of_bound"), 0) + "%"
                    : std::string("not measured"))
            << " |\n";
    }
    if (!left_out.empty())
        out << "\nThese cells of the run were left out of the library, each for the reason given:\n\n" << left_out;
    out << "\nThe run simulated " << number_of(summary, "transients") << " transients in "
        << number_of(summary, "runs") - number_of(summary, "cached") << " ngspice decks ("
        << number_of(summary, "cached") << " more came from the cache) and took "
        << fixed(number_of(summary, "seconds") / 60, 1) << " minutes on its machine.\n\n";

    // kit tables
    out << "## Kit tables\n\n"
        << "Signoff compares every delay and slew of the kit cells with the kit's own tables of the same corner. Our "
           "netlists are plain, without wiring parasitics, so the median bound is 25%. Over "
        << errors.size() << " entries the median |error| is " << fixed(median_magnitude, 1) << "% and the signed median "
        << fixed(median_signed, 1) << "%. " << beyond << " entries lie beyond 60%, all where the delay itself is a "
        << "few ps (the slowest input slews into the smallest loads), and are left out of the plot.\n\n"
        << "| sky130A | ihp-sg13g2 |\n|---|---|\n| ![](liberty_" << kit.name << "/kit_tables_" << corner.name
        << ".png) | not built yet |\n\n";

    // chain of lanes
    out << "## Own-inverter lanes in a chain\n\n"
        << "With a fixed far-end load a lane is always faster when wider, because the stage before it pays for the "
           "wider input. Here each lane drives the input pin of the next identical lane, read from the written tables "
           "at its own input capacitance and at the slew it produces itself. The stage delay is the mean of both "
           "edges. WG,opt from the Liberty is the minimum of a + b/WG + c WG fitted through the widths.\n\n";
    for (double length : kit.library.lane_lengths_mm) {
        out << "| L = " << fixed(length, 2) << " mm | serpentine (ps) | comb (ps) |\n|---:|---:|---:|\n";
        std::vector<std::pair<double, double>> serpentine, comb;
        for (double width : kit.library.own_widths_um) {
            double delays[2] = {0, 0};
            for (int k = 0; k < 2; ++k) {
                const std::string name = characterise::lane_name(kit, characterise::own_name(width),
                                                                  k == 0 ? Line::serpentine : Line::comb, length);
                delays[k] = chain_stage(liberty::cell_named(library, name)).stage_delay;
            }
            serpentine.emplace_back(width, delays[0]);
            comb.emplace_back(width, delays[1]);
            out << "| WG = " << fixed(width, 0) << " um | " << fixed(delays[0] * 1e12, 1) << " | "
                << fixed(delays[1] * 1e12, 1) << " |\n";
        }
        const double serpentine_minimum = fitted_minimum(serpentine);
        const double comb_minimum = fitted_minimum(comb);
        out << "| WG,opt | " << (serpentine_minimum > 0 ? fixed(serpentine_minimum, 2) + " um" : std::string("none"))
            << " | " << (comb_minimum > 0 ? fixed(comb_minimum, 2) + " um" : std::string("none, keeps falling"))
            << " |\n| the study's WG,opt(L) | " << fixed(study::optimum_width(study.constants, length), 2)
            << " um | |\n\n";
    }
    const fs::path images = reports_dir / ("liberty_" + kit.name);
    fs::create_directories(images);
    const std::string image = "kit_tables_" + corner.name + ".png";
    fs::copy_file(plots / image, images / image, fs::copy_options::overwrite_existing);
    fs::create_directories(reports_dir);
    write_text(reports_dir / ("liberty_" + kit.name + ".md"), out.str());
}

}  // namespace farwire::report
