#include "report/liberty_report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include <Eigen/Dense>
#include <toml++/toml.hpp>

#include "char/cells.hpp"
#include "char/outputs.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"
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

// index_1, index_2 and values of a table group of a kit's file, in s and F
liberty::Table kit_table(const liberty::syntax::Statement& group, const liberty::Header& header, const std::string& file,
                         const std::string& what) {
    using liberty::syntax::one_of;
    liberty::Table table;
    const auto* index_1 = one_of(group, "index_1", file);
    const auto* index_2 = one_of(group, "index_2", file);
    const auto* values = one_of(group, "values", file);
    if (!index_1 || !index_2 || !values || index_1->values.size() != 1 || index_2->values.size() != 1)
        throw Error(at_line(file, group.line) + ": " + what + " is no table of slew and load");
    for (double value : liberty::syntax::numbers(index_1->values.front(), file, what + " index_1"))
        table.index_1.push_back(value * header.time_unit);
    for (double value : liberty::syntax::numbers(index_2->values.front(), file, what + " index_2"))
        table.index_2.push_back(value * header.capacitance_unit);
    for (const auto& row : values->values) {
        std::vector<double> scaled;
        for (double value : liberty::syntax::numbers(row, file, what + " values")) scaled.push_back(value * header.time_unit);
        if (scaled.size() != table.index_2.size())
            throw Error(at_line(file, row.line) + ": " + what + " has a row of " + std::to_string(scaled.size()) +
                        " values for " + std::to_string(table.index_2.size()) + " loads");
        table.values.push_back(scaled);
    }
    if (table.values.size() != table.index_1.size() || table.index_1.size() < 2 || table.index_2.size() < 2)
        throw Error(at_line(file, values->line) + ": " + what + " has " + std::to_string(table.values.size()) +
                    " rows for " + std::to_string(table.index_1.size()) + " slews");
    return table;
}

std::string picoseconds(double seconds) {
    return fixed(seconds * 1e12, 1);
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

FittedMinimum fitted_minimum(const std::vector<std::pair<double, double>>& width_delay) {
    std::set<double> widths;
    for (const auto& [width, value] : width_delay) {
        if (!(width > 0) || !std::isfinite(width) || !std::isfinite(value))
            throw Error("minimum in WG: bad point at WG = " + fixed(width, 3) + " um, delay " + trimmed(value) + " s");
        widths.insert(width);
    }
    if (widths.size() < 3)
        throw Error("minimum in WG: " + std::to_string(widths.size()) + " different widths, at least three needed");
    Eigen::MatrixXd design(static_cast<Eigen::Index>(width_delay.size()), 3);
    Eigen::VectorXd delay(static_cast<Eigen::Index>(width_delay.size()));
    for (std::size_t row = 0; row < width_delay.size(); ++row) {
        const auto [width, value] = width_delay[row];
        const auto index = static_cast<Eigen::Index>(row);
        design(index, 0) = 1;
        design(index, 1) = 1 / width;
        design(index, 2) = width;
        delay(index) = value;
    }
    const Eigen::VectorXd terms = design.colPivHouseholderQr().solve(delay);

    FittedMinimum minimum;
    minimum.low_um = *widths.begin();
    minimum.high_um = *widths.rbegin();
    if (!(terms(1) > 0) || !(terms(2) > 0)) return minimum;
    minimum.width_um = std::sqrt(terms(1) / terms(2));
    minimum.where = minimum.width_um >= minimum.low_um && minimum.width_um <= minimum.high_um
                        ? FittedMinimum::Where::inside
                        : FittedMinimum::Where::outside;
    return minimum;
}

std::string minimum_entry(const FittedMinimum& minimum, const std::string& none_words) {
    switch (minimum.where) {
        case FittedMinimum::Where::inside:
            return fixed(minimum.width_um, 2) + " um";
        case FittedMinimum::Where::outside:
            return "none within " + trimmed(minimum.low_um) + " to " + trimmed(minimum.high_um) + " um";
        case FittedMinimum::Where::none:
            break;
    }
    return none_words;
}

std::vector<ReferenceRow> read_reference(const fs::path& csv) {
    std::istringstream lines(read_text(csv));
    std::string line;
    int number = 0;
    std::vector<ReferenceRow> rows;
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

        ReferenceRow entry;
        entry.line = number;
        entry.cell = fields[0];
        entry.arc = fields[1];
        entry.timing_type = fields[2];
        entry.table = fields[3];
        std::istringstream counts(fields[4]);
        for (std::string count; counts >> count;) {
            if (count.find_first_not_of("0123456789") != std::string::npos || count.size() > 9)
                throw Error(where + ": index '" + fields[4] + "' is not a list of counts");
            entry.index.push_back(std::stoul(count));
        }
        if (entry.index.empty()) throw Error(where + ": no index");
        try {
            std::size_t used_own = 0, used_kit = 0;
            entry.own_ps = std::stod(fields[5], &used_own);
            entry.kit_ps = std::stod(fields[6], &used_kit);
            if (used_own != fields[5].size() || used_kit != fields[6].size()) throw std::invalid_argument("trailing");
        } catch (const std::exception&) {
            throw Error(where + ": own_ps or kit_ps is not a number");
        }
        if (!std::isfinite(entry.own_ps) || !std::isfinite(entry.kit_ps) || entry.kit_ps == 0)
            throw Error(where + ": kit_ps " + fields[6] + " cannot be compared against");
        rows.push_back(entry);
    }
    if (rows.empty()) throw Error(csv.string() + ": no entries");
    return rows;
}

std::vector<double> reference_errors(const fs::path& csv) {
    std::vector<double> errors;
    for (const ReferenceRow& row : read_reference(csv)) errors.push_back(100 * (row.own_ps - row.kit_ps) / row.kit_ps);
    return errors;
}

std::vector<ShiftedError> shift_errors(const liberty::Cell& cell, const fs::path& csv) {
    const liberty::Pin* output = nullptr;
    for (const auto& pin : cell.pins) {
        if (pin.direction != "output" || pin.three_state.empty()) continue;
        if (output) throw Error(cell.name + ": more than one three-state output");
        output = &pin;
    }
    if (!output) throw Error(cell.name + ": no three-state output");
    if (!(output->rise_capacitance > 0) || !(output->fall_capacitance > 0))
        throw Error(cell.name + ": " + output->name + " has no C_Z on both edges");

    const auto table_of = [&](const liberty::Timing& timing, const std::string& name) -> const liberty::Table* {
        if (name == "cell_rise") return &timing.cell_rise;
        if (name == "cell_fall") return &timing.cell_fall;
        if (name == "rise_transition") return &timing.rise_transition;
        if (name == "fall_transition") return &timing.fall_transition;
        return nullptr;
    };
    const auto key = [](const std::string& arc, const std::string& type, const std::string& table) {
        return arc + " " + type + " " + table;
    };

    std::map<std::string, std::set<std::pair<std::size_t, std::size_t>>> points;
    std::vector<ShiftedError> entries;
    for (const ReferenceRow& row : read_reference(csv)) {
        if (row.cell != cell.name) continue;
        const std::string where = at_line(csv.string(), row.line);
        if (row.timing_type != "combinational" && row.timing_type != "three_state_enable")
            throw Error(where + ": timing_type " + row.timing_type + " is neither a data nor an enable arc");
        const std::size_t dash = row.arc.find('-');
        if (dash == std::string::npos || row.arc.substr(dash + 1) != output->name)
            throw Error(where + ": arc " + row.arc + " does not end at " + output->name);
        const std::string related = row.arc.substr(0, dash);

        const liberty::Timing* timing = nullptr;
        for (const auto& candidate : output->timings) {
            if (candidate.related_pin != related || candidate.type != row.timing_type) continue;
            if (timing) throw Error(where + ": " + cell.name + " has more than one " + row.timing_type + " arc from " + related);
            timing = &candidate;
        }
        if (!timing) throw Error(where + ": " + cell.name + " has no " + row.timing_type + " arc from " + related);
        const liberty::Table* table = table_of(*timing, row.table);
        if (!table) throw Error(where + ": unknown table " + row.table);
        if (table->values.empty() || table->index_2.empty())
            throw Error(where + ": " + cell.name + " has no " + row.table + " table of " + row.arc + " (" + row.timing_type + ")");
        if (table->values.size() != table->index_1.size())
            throw Error(where + ": " + cell.name + " " + row.table + " of " + row.arc + " is ragged");

        if (row.index.size() != 2) throw Error(where + ": a table of slew and load needs two index counts");
        const std::size_t slew = row.index[0], load = row.index[1];
        if (slew >= table->index_1.size() || load >= table->index_2.size())
            throw Error(where + ": index " + std::to_string(slew) + " " + std::to_string(load) + " lies outside the written " +
                        std::to_string(table->index_1.size()) + " x " + std::to_string(table->index_2.size()) + " table");
        if (!points[key(row.arc, row.timing_type, row.table)].insert({slew, load}).second)
            throw Error(where + ": a second entry at index " + std::to_string(slew) + " " + std::to_string(load));

        // own_ps is printed to six digits
        if (table->values[slew].size() != table->index_2.size())
            throw Error(where + ": " + cell.name + " " + row.table + " of " + row.arc + " is ragged");
        const double written = table->values[slew][load] * 1e12;
        if (std::fabs(row.own_ps - written) > 1e-5 * std::fabs(written) + 1e-6)
            throw Error(where + ": own_ps " + number_text(row.own_ps) + " is not the written " + number_text(written) + " ps of " +
                        cell.name + ", so the csv compares another library");

        const double z = row.table.find("rise") != std::string::npos ? output->rise_capacitance : output->fall_capacitance;
        double outside = 0;
        try {
            outside = liberty::lookup(*table, table->index_1[slew], table->index_2[load] + z) * 1e12;
        } catch (const Error& failure) {
            throw Error(where + ": with C_Z outside: " + failure.what());
        }
        entries.push_back({row.timing_type, 100 * (row.own_ps - row.kit_ps) / row.kit_ps,
                           100 * (outside - row.kit_ps) / row.kit_ps});
    }
    if (entries.empty()) throw Error(csv.string() + ": no entry of " + cell.name);

    // every table of the data and enable arcs, each a whole rectangle of our grid
    for (const auto& timing : output->timings) {
        if (timing.type == "three_state_disable") continue;
        const std::string arc = timing.related_pin + "-" + output->name;
        for (const std::string name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
            const auto found = points.find(key(arc, timing.type, name));
            if (found == points.end())
                throw Error(csv.string() + ": no entry of " + cell.name + " " + name + " of " + arc + " (" + timing.type + ")");
            std::set<std::size_t> slews, loads;
            for (const auto& [slew, load] : found->second) {
                slews.insert(slew);
                loads.insert(load);
            }
            if (found->second.size() != slews.size() * loads.size() || *slews.rbegin() - *slews.begin() + 1 != slews.size() ||
                *loads.rbegin() - *loads.begin() + 1 != loads.size())
                throw Error(csv.string() + ": the entries of " + cell.name + " " + name + " of " + arc + " (" + timing.type +
                            ") leave gaps in the grid");
        }
    }
    return entries;
}

DisableTables kit_disable_tables(const fs::path& lib, const std::string& cell_name) {
    using liberty::syntax::Statement;
    std::ifstream in(lib);
    if (!in) throw Error(lib.string() + ": cannot be read");
    const std::string file = lib.string();
    const Statement library = liberty::syntax::parse(in, file, false);
    const liberty::Header header = liberty::header_of(library, file);

    const Statement* cell = nullptr;
    for (const auto* candidate : liberty::syntax::all_of(library, "cell"))
        if (!candidate->values.empty() && candidate->values.front().text == cell_name) cell = candidate;
    if (!cell) throw Error(file + ": no cell " + cell_name);
    std::vector<const Statement*> disables;
    for (const auto* pin : liberty::syntax::all_of(*cell, "pin"))
        for (const auto* timing : liberty::syntax::all_of(*pin, "timing")) {
            const auto* type = liberty::syntax::one_of(*timing, "timing_type", file);
            if (type && !type->values.empty() && type->values.front().text == "three_state_disable") disables.push_back(timing);
        }
    if (disables.empty()) throw Error(at_line(file, cell->line) + ": cell " + cell_name + " has no three_state_disable group");
    if (disables.size() > 1)
        throw Error(at_line(file, disables[1]->line) + ": cell " + cell_name + " has more than one three_state_disable group");
    const Statement& timing = *disables.front();

    DisableTables tables;
    const auto* related = liberty::syntax::one_of(timing, "related_pin", file);
    if (!related || related->values.empty())
        throw Error(at_line(file, timing.line) + ": cell " + cell_name + ": the disable group has no related_pin");
    tables.related_pin = related->values.front().text;
    for (const auto& [name, table] : {std::pair{"cell_rise", &tables.zero_to_z}, {"cell_fall", &tables.one_to_z}}) {
        const auto* group = liberty::syntax::one_of(timing, name, file);
        if (!group) throw Error(at_line(file, timing.line) + ": cell " + cell_name + ": the disable group has no " + name);
        *table = kit_table(*group, header, file, "cell " + cell_name + " disable " + name);
    }
    return tables;
}

DisableTables written_disable_tables(const liberty::Cell& cell) {
    const liberty::Timing* found = nullptr;
    for (const auto& pin : cell.pins) {
        if (pin.direction != "output" || pin.three_state.empty()) continue;
        for (const auto& timing : pin.timings) {
            if (timing.type != "three_state_disable") continue;
            if (found) throw Error(cell.name + ": more than one three_state_disable group");
            found = &timing;
        }
    }
    if (!found) throw Error(cell.name + ": no three_state_disable group on a three-state output");
    return {found->related_pin, found->cell_rise, found->cell_fall};
}

std::vector<DisableRow> disable_rows(const liberty::Table& ours, const liberty::Table& kit) {
    if (ours.index_2.empty() || kit.index_2.empty() || kit.values.size() != kit.index_1.size())
        throw Error("disable tables: a table without loads or with ragged rows");
    std::vector<DisableRow> rows;
    for (std::size_t k = 0; k < kit.index_1.size(); ++k) {
        DisableRow row;
        row.slew = kit.index_1[k];
        try {
            row.ours = liberty::lookup(ours, row.slew, ours.index_2.front());
        } catch (const Error& failure) {
            throw Error("our disable table at the kit's slew " + number_text(row.slew) + " s: " + failure.what());
        }
        row.kit_least = kit.values[k].front();
        row.kit_largest = kit.values[k].back();
        rows.push_back(row);
    }
    return rows;
}

std::string disable_section(const std::string& cell, const DisableTables& ours, const DisableTables& kit,
                            const std::string& kit_source) {
    // no percentage where the kit's entry lies this close to zero
    constexpr double least_for_pct_s = 5e-12;
    std::ostringstream out;
    out << "### Disable arcs of " << cell << "\n\n"
        << "signoff compares no disable arc, so our disable tables of " << cell
        << " stand here beside the kit's shipped ones, read from " << kit_source
        << " with our Liberty reader for this comparison only. The two tables time different things. Ours hold Z at "
           "mid-swing and run from " << ours.related_pin
        << "'s threshold until the current into the held Z pin has fallen to a tenth of its value before the edge, so "
           "every load column of a row is the same. The kit's time a move of Z on a load after "
        << kit.related_pin << "'s threshold, so they change with the load. Our entry is read at each slew of the kit's "
           "index, the kit's at its least and its largest load, and every difference is ours less the kit's at its "
           "least load, signed. A percentage is of the kit's entry's magnitude, so it carries the sign of the "
           "difference, and is left out where that entry lies within "
        << fixed(least_for_pct_s * 1e12, 0) << " ps of zero.\n\n";
    for (const bool zero_to_z : {true, false}) {
        const liberty::Table& kit_table = zero_to_z ? kit.zero_to_z : kit.one_to_z;
        const auto rows = disable_rows(zero_to_z ? ours.zero_to_z : ours.one_to_z, kit_table);
        const std::string least = fixed(kit_table.index_2.front() * 1e15, 1);
        const std::string largest = fixed(kit_table.index_2.back() * 1e15, 1);
        out << "| " << (zero_to_z ? "0 to Z (cell_rise)" : "1 to Z (cell_fall)") << ", " << ours.related_pin
            << " slew (ns) | ours (ps) | kit at " << least << " fF (ps) | kit at " << largest
            << " fF (ps) | ours - kit (ps) | ours - kit |\n|---:|---:|---:|---:|---:|---:|\n";
        for (const auto& row : rows) {
            const double difference = row.ours - row.kit_least;
            out << "| " << trimmed(row.slew * 1e9) << " | " << picoseconds(row.ours) << " | " << picoseconds(row.kit_least)
                << " | " << picoseconds(row.kit_largest) << " | " << (difference < 0 ? "" : "+") << picoseconds(difference)
                << " | "
                << (std::fabs(row.kit_least) < least_for_pct_s ? std::string("-")
                                                                : signed_pct(100 * difference / std::fabs(row.kit_least)))
                << " |\n";
        }
        const DisableRow& top = rows.back();
        out << "\nAt the top of the kit's index, " << trimmed(top.slew * 1e9) << " ns, our " << (zero_to_z ? "0" : "1")
            << " to Z reads " << picoseconds(top.ours) << " ps against the kit's " << picoseconds(top.kit_least) << " to "
            << picoseconds(top.kit_largest) << " ps.\n\n";
    }
    return out.str();
}

double median(std::vector<double> values) {
    if (values.empty()) throw Error("median of no values");
    std::sort(values.begin(), values.end());
    const std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

namespace {

double number_in(const toml::table& table, const std::string& key, const fs::path& file) {
    const auto value = table[key].value<double>();
    if (!value) throw Error(file.string() + ": no number " + key);
    return *value;
}

toml::table finished_summary(const fs::path& file) {
    toml::table summary = characterise::read_summary(file);
    if (!characterise::finished(summary))
        throw Error(file.string() + ": the run did not finish: " + summary["error"].value_or(std::string("no error given")));
    return summary;
}

// Table rows of the summary's written cells, each with the columns that extra gives, and the
// left-out cells as a list with their reasons
std::pair<std::string, std::string> cell_rows(const toml::table& summary, const fs::path& file,
                                              const std::function<std::string(const std::string&, const toml::table&)>& extra) {
    const toml::array* cells = summary["cell"].as_array();
    if (!cells || cells->empty()) throw Error(file.string() + ": no [[cell]]");
    std::string rows, left_out;
    for (const auto& node : *cells) {
        const toml::table* cell = node.as_table();
        if (!cell) throw Error(file.string() + ": a cell is not a table");
        const std::string name = (*cell)["name"].value_or(std::string("?"));
        const auto reason = (*cell)["left_out"].value<std::string>();
        if (!reason) throw Error(file.string() + ": cell " + name + " has no left_out");
        if (!reason->empty()) {
            left_out += "- " + name + ": " + *reason + ".\n";
            continue;
        }
        std::ostringstream row;
        row << "| " << name << " | " << number_in(*cell, "slews", file) << " x " << number_in(*cell, "loads", file) << " | "
            << number_in(*cell, "rounds", file) << " | " << number_in(*cell, "transients", file) << " | "
            << (cell->contains("worst_centre_pct_of_bound")
                    ? fixed(number_in(*cell, "worst_centre_pct_of_bound", file), 0) + "%"
                    : std::string("not measured"))
            << " |" << extra(name, *cell) << "\n";
        rows += row.str();
    }
    return {rows, left_out};
}

std::string run_totals(const toml::table& summary, const fs::path& file) {
    std::ostringstream out;
    out << "The run simulated " << number_in(summary, "transients", file) << " transients in "
        << number_in(summary, "runs", file) - number_in(summary, "cached", file) << " ngspice decks ("
        << number_in(summary, "cached", file) << " more came from the cache) and took "
        << fixed(number_in(summary, "seconds", file) / 60, 1) << " minutes on its machine.";
    return out.str();
}

const liberty::Pin& three_state_output(const liberty::Cell& cell) {
    for (const auto& pin : cell.pins)
        if (pin.direction == "output" && !pin.three_state.empty()) return pin;
    throw Error(cell.name + ": no three-state output");
}

}  // namespace

void write_liberty_report(const Kit& kit, const Corner& corner, const LibertyRuns& runs, const fs::path& reports_dir) {
    using characterise::Line;

    // inputs
    const fs::path char_file = runs.library / ("char_" + corner.name + ".toml");
    const toml::table summary = finished_summary(char_file);
    const auto number_of = [&](const toml::table& table, const std::string& key) { return number_in(table, key, char_file); };
    const liberty::Library library = liberty::read_library(liberty::library_file(runs.library / "lib" / corner.name));
    const std::vector<double> errors =
        reference_errors(runs.signoff / "models" / ("reference." + corner.name + ".csv"));
    const study::StudyResult study = study::read_study(runs.study);
    if (std::fabs(study.corner.vdd - corner.vdd) > 1e-9 || std::fabs(study.corner.temp - corner.temp) > 1e-9)
        throw Error(runs.study.string() + ": the study ran at " + fixed(study.corner.vdd, 2) + " V, not at " + corner.name);

    const fs::path bus_file = runs.bus / ("char_" + corner.name + ".toml");
    const toml::table bus_summary = finished_summary(bus_file);
    const liberty::Library bus_library = liberty::read_library(liberty::library_file(runs.bus / "lib" / corner.name));
    const fs::path bus_csv = runs.bus_signoff / "models" / ("reference." + corner.name + ".csv");
    std::vector<const liberty::Cell*> bus_kit_cells;
    for (const auto& cell : bus_library.cells)
        for (const auto& driver : kit.library.drivers)
            if (driver.name == cell.name) bus_kit_cells.push_back(&cell);
    if (bus_kit_cells.size() != 1)
        throw Error(runs.bus.string() + ": the bus library holds " + std::to_string(bus_kit_cells.size()) +
                    " kit cells, and its report compares exactly one with the kit's tables");
    const liberty::Cell& bus_kit_cell = *bus_kit_cells.front();
    const std::vector<ShiftedError> shifted = shift_errors(bus_kit_cell, bus_csv);
    // the kit's shipped Liberty of the corner, read for its disable tables only
    std::string kit_lib_text = kit.library.liberty;
    const auto corner_at = kit_lib_text.find("{corner}");
    if (corner_at == std::string::npos) throw Error(kit.file.string() + ": the kit's liberty has no {corner}");
    kit_lib_text.replace(corner_at, 8, corner.name);
    const fs::path kit_lib = kit_lib_text;

    // Both runs take the slew index from every lane of the kit, so they must agree on it.
    for (const std::string key : {"slew_min_s", "slew_max_s", "slowest_lane_slew_s", "lane_load_max_F"})
        if (std::fabs(number_of(summary, key) - number_in(bus_summary, key, bus_file)) > 1e-6 * std::fabs(number_of(summary, key)))
            throw Error(bus_file.string() + ": " + key + " " + number_text(number_in(bus_summary, key, bus_file)) +
                        " differs from the " + number_text(number_of(summary, key)) + " of " + char_file.string());
    const std::string slowest_lane = summary["slowest_lane"].value_or(std::string("?"));
    bool slowest_is_bus = false;
    for (const auto& cell : bus_library.cells) slowest_is_bus = slowest_is_bus || cell.name == slowest_lane;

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
        << ", and the study's WG,opt(L) from " << runs.study_run << ". The three-state cells and their grids come from "
        << runs.bus_run << ", and their kit-table figures from " << runs.bus_signoff_run << ".\n\n"
        << "The library holds the kit drivers, simulated from the kit's SPICE netlist as shipped, our own inverters "
           "(fw_invwN, N um of NMOS fingers), and a lane macro for each driver, load and length "
           "(fw_DRIVER_LOADLLLL), whose output pin is the far end of the line. Own cells and lanes are marked "
           "dont_use, so synthesis never picks them. The three-state cells have a library of their own.\n\n";

    // cells and grids
    out << "## Cells and grids\n\n"
        << "Each table starts on an " << kit.library.grid_points << " by " << kit.library.grid_points
        << " grid. The centre of every interval is simulated and an interval is split where the bilinear value "
           "misses it by more than 4% or 1.6 ps, until none does. The slew index runs from "
        << fixed(number_of(summary, "slew_min_s") * 1e9, 3) << " to " << fixed(number_of(summary, "slew_max_s") * 1e9, 2)
        << " ns, above the slowest far-end slew of the kit's lanes at 1.5 ns in and each lane's largest load, "
           "which is "
        << fixed(number_of(summary, "slowest_lane_slew_s") * 1e9, 2) << " ns of "
        << (slowest_is_bus ? "the bus lane " + slowest_lane +
                                 ". The three-state lanes thus set the top of the index for the plain cells too"
                           : slowest_lane)
        << ". Lanes are indexed by the far-end pin load up to " << fixed(number_of(summary, "lane_load_max_F") * 1e15, 0)
        << " fF and plain cells by their load up to " << fixed(number_of(summary, "driver_load_max_F") * 1e15, 0)
        << " fF, the largest total load of a lane.\n\n"
        << "| cell | grid | rounds | transients | worst centre, share of its bound |\n|---|---:|---:|---:|---:|\n";
    const auto [rows, left_out] =
        cell_rows(summary, char_file, [](const std::string&, const toml::table&) { return std::string(); });
    out << rows;
    if (!left_out.empty())
        out << "\nThese cells of the run were left out of the library, each for the reason given:\n\n" << left_out;
    out << "\n" << run_totals(summary, char_file) << "\n\n";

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
           "edges. WG,opt from the Liberty is the minimum of a + b/WG + c WG fitted through the widths. A minimum of "
           "the fit that lies outside the widths swept is no WG,opt, since the fit says nothing there, and the table "
           "says so with the range of widths.\n\n";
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
        out << "| WG,opt | " << minimum_entry(fitted_minimum(serpentine), "none") << " | "
            << minimum_entry(fitted_minimum(comb), "none, keeps falling") << " |\n| the study's WG,opt(L) | "
            << fixed(study::optimum_width(study.constants, length), 2) << " um | |\n\n";
    }

    // three-state cells
    const std::string kit_cell = bus_kit_cell.name;
    out << "## Three-state cells\n\n"
        << "The bus library " << bus_library.name << " holds " << kit_cell
        << " and its lanes. Every table of these cells is indexed by the net total that OpenSTA looks up, the "
           "output's own capacitance with the driver off (C_Z) plus the load outside the cell, and each point was "
           "simulated with the index less C_Z outside the cell. C_Z is written as the rise and fall capacitance of "
           "the output, and each edge's tables are offset by the value of that edge. The grids are refined as for the "
           "other cells, on the same slew index. A disable delay does not depend on the load, so the disable tables "
           "have a slew index of their own. It starts from the cell's and is refined in rounds of its own, where an "
           "interval is split when the mean of its ends misses its centre by more than 4% of the smallest magnitude "
           "among the three, or 1.6 ps. A bus net is built for "
        << fixed(number_in(bus_summary, "bus_lanes", bus_file), 0)
        << " lanes and the pins, so the index of the lanes ends at C_Z plus "
        << fixed(number_in(bus_summary, "bus_lane_load_max_F", bus_file) * 1e15, 0)
        << " fF (the other lanes' C_Z and " << fixed(number_in(bus_summary, "lane_load_max_F", bus_file) * 1e15, 0)
        << " fF of pins), and that of " << bus_kit_cell.name << " at C_Z plus "
        << fixed(number_in(bus_summary, "bus_driver_load_max_F", bus_file) * 1e15, 0)
        << " fF (the lines and the C_Z of every lane, and the pins).\n\n"
        << "| cell | grid | rounds | transients | worst centre, share of its bound | disable slews | disable rounds | "
           "worst disable centre, share of its bound | C_Z rise (fF) | C_Z fall (fF) |\n"
        << "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n";
    const auto [bus_rows, bus_left_out] =
        cell_rows(bus_summary, bus_file, [&](const std::string& name, const toml::table& cell) {
            const liberty::Pin& z = three_state_output(liberty::cell_named(bus_library, name));
            return " " + fixed(number_in(cell, "disable_slews", bus_file), 0) + " | " +
                   fixed(number_in(cell, "disable_rounds", bus_file), 0) + " | " +
                   (cell.contains("worst_disable_centre_pct_of_bound")
                        ? fixed(number_in(cell, "worst_disable_centre_pct_of_bound", bus_file), 0) + "%"
                        : std::string("not measured")) +
                   " | " + fixed(z.rise_capacitance * 1e15, 3) + " | " + fixed(z.fall_capacitance * 1e15, 3) + " |";
        });
    out << bus_rows;
    if (!bus_left_out.empty())
        out << "\nThese cells of the run were left out of the library, each for the reason given:\n\n" << bus_left_out;
    out << "\n" << run_totals(bus_summary, bus_file) << "\n\n";

    // kit tables of the three-state kit cell, with and without the C_Z shift
    struct Group {
        std::string label;
        std::vector<double> with_shift, without_shift;
    };
    const liberty::Pin& kit_z = three_state_output(bus_kit_cell);
    std::string data_from, enable_from;
    for (const auto& timing : kit_z.timings) {
        if (timing.type == "combinational") data_from = timing.related_pin;
        if (timing.type == "three_state_enable") enable_from = timing.related_pin;
    }
    Group groups[3] = {{"data (" + data_from + " to " + kit_z.name + ")", {}, {}},
                       {"enable (" + enable_from + " to " + kit_z.name + ")", {}, {}},
                       {"all", {}, {}}};
    for (const ShiftedError& entry : shifted) {
        Group& group = groups[entry.timing_type == "combinational" ? 0 : 1];
        for (Group* into : {&group, &groups[2]}) {
            into->with_shift.push_back(entry.with_shift_pct);
            into->without_shift.push_back(entry.without_shift_pct);
        }
    }
    const auto magnitude = [](const std::vector<double>& values) {
        std::vector<double> result;
        for (double value : values) result.push_back(std::fabs(value));
        return median(result);
    };
    out << "### Kit tables of " << kit_cell << "\n\n"
        << "Signoff compares the data and enable tables of " << kit_cell
        << " with the kit's at every point of our grid that lies inside the kit's index. The lanes have no shipped "
           "table. The kit's tables are indexed by total_output_net_capacitance too, so the comparison as written is "
           "like for like. To show how much of the difference the C_Z shift accounts for, each entry is also read as the "
           "table would have been written with the whole index outside the cell, that is at the same point with C_Z "
           "of its edge (rise for cell_rise and rise_transition, fall for the others) added to the load, against the "
           "same kit value.\n\n"
        << "| arcs | entries | median abs error as written | signed | median abs error, whole index outside | signed |\n"
        << "|---|---:|---:|---:|---:|---:|\n";
    for (const Group& group : groups) {
        if (group.with_shift.empty()) throw Error(bus_csv.string() + ": no entry of " + kit_cell + " " + group.label);
        out << "| " << group.label << " | " << group.with_shift.size() << " | " << fixed(magnitude(group.with_shift), 1)
            << "% | " << fixed(median(group.with_shift), 1) << "% | " << fixed(magnitude(group.without_shift), 1)
            << "% | " << fixed(median(group.without_shift), 1) << "% |\n";
    }
    const double written_signed = median(groups[2].with_shift);
    const double outside_signed = median(groups[2].without_shift);
    out << "\n"
        << (written_signed < 0 ? "The plain netlist lacks the layout's diffusion and wiring capacitance, so as written our "
                               : "As written our ")
        << kit_cell << " reads " << fixed(std::fabs(written_signed), 1) << "% " << (written_signed < 0 ? "faster" : "slower")
        << " than the kit's at the median. With the whole index outside, every point would carry C_Z a second time ("
        << fixed(kit_z.rise_capacitance * 1e15, 1) << " fF rising, " << fixed(kit_z.fall_capacitance * 1e15, 1)
        << " fF falling), and the signed median would read " << fixed(outside_signed, 1)
        << "%. Such tables would still be wrong, because OpenSTA adds C_Z to every net the cell drives and so would "
           "count it twice."
        << (written_signed < 0 && outside_signed > written_signed
                ? " The extra load only stands in for some of the capacitance that the netlist lacks."
                : "")
        << "\n\n"
        << disable_section(kit_cell, written_disable_tables(bus_kit_cell), kit_disable_tables(kit_lib, kit_cell),
                           "`" + kit_lib.filename().string() + "`")
        << "Bus lanes are not chained as the own-inverter lanes are. Every bus lane has the one driver " << kit_cell
        << ", so there is no width to optimise, and bus lanes drive a shared net rather than each other.\n";

    const fs::path images = reports_dir / ("liberty_" + kit.name);
    fs::create_directories(images);
    const std::string image = "kit_tables_" + corner.name + ".png";
    fs::copy_file(plots / image, images / image, fs::copy_options::overwrite_existing);
    fs::create_directories(reports_dir);
    write_text(reports_dir / ("liberty_" + kit.name + ".md"), out.str());
}

}  // namespace farwire::report
