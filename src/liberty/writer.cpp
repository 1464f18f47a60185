#include "liberty/writer.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>
#include <utility>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"

namespace farwire::liberty {

double in_time_unit(double seconds, const Header& header) { return seconds / header.time_unit; }

double in_capacitance_unit(double farads, const Header& header) { return farads / header.capacitance_unit; }

double in_voltage_unit(double volts, const Header& header) { return volts / header.voltage_unit; }

double in_energy_unit(double joules, const Header& header) {
    return joules / (header.capacitance_unit * header.voltage_unit * header.voltage_unit);
}

double in_leakage_unit(double watts, const Header& header) { return watts / header.leakage_unit; }

namespace {

// Ten significant digits: a written and re-read number agrees to 5e-10 relative.
std::string number(double value) {
    if (value == 0) return "0";
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

// The enable group of an output from one input, if it has one
const Timing* enable_of(const Pin& pin, const std::string& related_pin) {
    for (const Timing& timing : pin.timings)
        if (timing.type == "three_state_enable" && timing.related_pin == related_pin) return &timing;
    return nullptr;
}

std::string quoted(const std::string& text) {
    std::string out = "\"";
    for (char c : text) {
        if (c == '"' || c == '\\') out += '\\';
        out += c;
    }
    return out + "\"";
}

bool identifier(const std::string& text) {
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_')) return false;
    return std::all_of(text.begin(), text.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// Bare if an identifier, quoted otherwise
std::string name_text(const std::string& name) { return identifier(name) ? name : quoted(name); }

std::string unquoted(const std::string& text) {
    std::size_t start = 0, end = text.size();
    while (start < end && std::isspace(static_cast<unsigned char>(text[start]))) ++start;
    while (end > start && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    std::string out = text.substr(start, end - start);
    if (out.size() >= 2 && out.front() == '"' && out.back() == '"') out = out.substr(1, out.size() - 2);
    return out;
}

double plain_number(const std::string& text) {
    std::string item = unquoted(text);
    char* stop = nullptr;
    errno = 0;
    double value = std::strtod(item.c_str(), &stop);
    if (item.empty() || stop != item.c_str() + item.size() || errno == ERANGE) return std::nan("");
    return value;
}

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(std::fabs(a), std::fabs(b)) + 1e-300; }

bool one_of(const std::string& text, const std::vector<std::string>& allowed) {
    return std::find(allowed.begin(), allowed.end(), text) != allowed.end();
}

const std::vector<std::string> directions = {"input", "output", "inout", "internal"};
const std::vector<std::string> pg_types = {"primary_power", "primary_ground", "backup_power", "backup_ground",
                                           "internal_power", "internal_ground", "nwell", "pwell",
                                           "deepnwell", "deeppwell"};
const std::vector<std::string> senses = {"positive_unate", "negative_unate", "non_unate"};

class Writer {
public:
    explicit Writer(const Library& library) : library_(library), header_(library.header) {}

    std::string text() {
        check_library();
        write_header();
        for (const Cell& cell : library_.cells) write_cell(cell);
        out_ << "}\n";
        return out_.str();
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw Error("Liberty library " + library_.name + ": " + what);
    }

    // Checks

    void check_library() {
        if (!identifier(library_.name)) fail("its name must be an identifier");
        check_header();
        for (const auto& [name, volts] : library_.voltage_map) {
            if (!identifier(name) || !std::isfinite(volts))
                fail("voltage_map '" + name + "' is not an identifier and a finite voltage");
            if (std::count_if(library_.voltage_map.begin(), library_.voltage_map.end(),
                              [&](const auto& entry) { return entry.first == name; }) > 1)
                fail("voltage_map names " + name + " twice");
        }
        std::set<std::string> names;
        for (const Cell& cell : library_.cells) {
            if (!names.insert(cell.name).second) fail("cell " + cell.name + " is given twice");
            check_cell(cell);
        }
    }

    const std::string* stored(const std::string& name) const {
        for (const auto& [key, text] : header_.attributes)
            if (key == name) return &text;
        return nullptr;
    }

    // Stored attributes against the header's numbers
    void check_header() {
        std::string from = header_.source.empty() ? "" : " (header of " + header_.source.string() + ")";
        auto need = [&](const std::string& name) -> const std::string& {
            const std::string* text = stored(name);
            if (!text) fail("the header" + from + " stores no " + name);
            return *text;
        };
        auto agree = [&](const std::string& name, double stated, double field, const std::string& unit) {
            if (std::isnan(stated) || !same(stated, field))
                fail("the header" + from + " states " + name + " " + need(name) + " but holds " + number(field) +
                     unit + " for it");
        };

        // Units
        agree("time_unit", unit_value(need("time_unit"), "s"), header_.time_unit, " s");
        agree("voltage_unit", unit_value(need("voltage_unit"), "V"), header_.voltage_unit, " V");
        agree("capacitive_load_unit", capacitance_unit_value(need("capacitive_load_unit")), header_.capacitance_unit,
              " F");
        agree("leakage_power_unit", unit_value(need("leakage_power_unit"), "W"), header_.leakage_unit, " W");
        for (auto [name, base] : {std::pair<const char*, const char*>{"current_unit", "A"},
                                  {"pulling_resistance_unit", "ohm"}})
            if (std::isnan(unit_value(need(name), base)))
                fail("the header" + from + " states " + name + " " + need(name) + ", which is no unit");

        // Thresholds, derate and nominal corner
        const std::vector<std::pair<const char*, double>> shares = {
            {"input_threshold_pct_rise", header_.input_threshold_rise},
            {"input_threshold_pct_fall", header_.input_threshold_fall},
            {"output_threshold_pct_rise", header_.output_threshold_rise},
            {"output_threshold_pct_fall", header_.output_threshold_fall},
            {"slew_lower_threshold_pct_rise", header_.slew_lower_rise},
            {"slew_lower_threshold_pct_fall", header_.slew_lower_fall},
            {"slew_upper_threshold_pct_rise", header_.slew_upper_rise},
            {"slew_upper_threshold_pct_fall", header_.slew_upper_fall},
        };
        for (const auto& [name, share] : shares) agree(name, plain_number(need(name)) / 100, share, " of the swing");
        agree("slew_derate_from_library", plain_number(need("slew_derate_from_library")), header_.slew_derate, "");
        agree("nom_process", plain_number(need("nom_process")), header_.nom_process, "");
        agree("nom_temperature", plain_number(need("nom_temperature")), header_.nom_temperature, " C");
        agree("nom_voltage", plain_number(need("nom_voltage")) * header_.voltage_unit, header_.nom_voltage, " V");

        // Delay model and operating conditions
        if (const std::string* model = stored("delay_model"); model && unquoted(*model) != "table_lookup")
            fail("the header" + from + " states delay_model " + *model + ", not table_lookup");
        if (header_.operating_conditions.empty()) fail("the header" + from + " names no operating conditions");
        if (const std::string* named = stored("default_operating_conditions");
            named && unquoted(*named) != header_.operating_conditions)
            fail("the header" + from + " states default_operating_conditions " + *named + " but holds " +
                 header_.operating_conditions);
        for (double value : {header_.process, header_.temperature, header_.voltage})
            if (!std::isfinite(value)) fail("the header" + from + " holds operating conditions that are not finite");
    }

    // flat: a table of the input transition alone, with no index_2 and one row of values
    void check_table(const Table& table, const std::string& what, bool flat = false) const {
        auto bad = [&](const std::string& why) { fail(what + ": " + why); };
        if (table.index_1.empty() || (!flat && table.index_2.empty())) bad("an index is empty");
        if (flat && !table.index_2.empty()) bad("index_2 must be empty in a table of the input transition alone");
        for (const auto* index : {&table.index_1, &table.index_2}) {
            const char* name = index == &table.index_1 ? "index_1" : "index_2";
            for (std::size_t at = 0; at < index->size(); ++at) {
                if (!std::isfinite((*index)[at])) bad(std::string(name) + " holds a value that is not finite");
                if (at > 0 && !((*index)[at] > (*index)[at - 1]))
                    bad(std::string(name) + " is not strictly increasing at point " + std::to_string(at + 1));
            }
        }
        if (table.index_1.front() < 0) bad("index_1 (input transition) starts below zero");
        if (!flat && table.index_2.front() <= 0) bad("index_2 (load) must be positive");
        if (flat && table.values.size() != 1)
            bad("values has " + std::to_string(table.values.size()) +
                " rows where a table of the input transition alone has one");
        if (!flat && table.values.size() != table.index_1.size())
            bad("values has " + std::to_string(table.values.size()) + " rows for " +
                std::to_string(table.index_1.size()) + " index_1 points");
        const std::vector<double>& across = flat ? table.index_1 : table.index_2;
        const std::string across_name = flat ? "index_1" : "index_2";
        for (std::size_t row = 0; row < table.values.size(); ++row) {
            if (table.values[row].size() != across.size())
                bad("values row " + std::to_string(row + 1) + " has " + std::to_string(table.values[row].size()) +
                    " values for " + std::to_string(across.size()) + " " + across_name + " points");
            for (double value : table.values[row])
                if (!std::isfinite(value)) bad("values row " + std::to_string(row + 1) + " holds a value that is not finite");
        }
    }

    void check_cell(const Cell& cell) const {
        std::string what = "cell " + cell.name;
        if (!identifier(cell.name)) fail(what + ": the name must be an identifier");
        if (!std::isfinite(cell.area) || cell.area < 0) fail(what + ": area must be finite and not negative");
        auto pg_pin = [&](const std::string& name) {
            return std::any_of(cell.pg_pins.begin(), cell.pg_pins.end(), [&](const PgPin& pg) { return pg.name == name; });
        };

        // Supply pins
        std::set<std::string> names;
        for (const PgPin& pg : cell.pg_pins) {
            std::string where = what + " pg_pin " + pg.name;
            if (!identifier(pg.name)) fail(where + ": the name must be an identifier");
            if (!names.insert(pg.name).second) fail(where + ": the name is given twice");
            if (!one_of(pg.type, pg_types)) fail(where + ": pg_type '" + pg.type + "' is not a Liberty pg_type");
            if (std::none_of(library_.voltage_map.begin(), library_.voltage_map.end(),
                             [&](const auto& entry) { return entry.first == pg.name; }))
                fail(where + ": its voltage_name " + pg.name + " is not in the library's voltage_map");
            if (!pg.related_bias.empty() && !pg_pin(pg.related_bias))
                fail(where + ": related_bias_pin " + pg.related_bias + " is no pg_pin of the cell");
        }

        // Signal pins and their arcs
        auto input = [&](const std::string& name) {
            return std::any_of(cell.pins.begin(), cell.pins.end(), [&](const Pin& pin) {
                return pin.name == name && (pin.direction == "input" || pin.direction == "inout");
            });
        };
        for (const Pin& pin : cell.pins) {
            std::string where = what + " pin " + pin.name;
            if (!identifier(pin.name)) fail(where + ": the name must be an identifier");
            if (!names.insert(pin.name).second) fail(where + ": the name is given twice");
            if (!one_of(pin.direction, directions)) fail(where + ": direction '" + pin.direction + "' is not a Liberty direction");
            for (const std::string* related : {&pin.related_power, &pin.related_ground})
                if (!related->empty() && !pg_pin(*related))
                    fail(where + ": related pg pin " + *related + " is no pg_pin of the cell");
            const bool carries_capacitance = pin.direction != "output" || !pin.three_state.empty();
            if (carries_capacitance)
                for (double capacitance : {pin.rise_capacitance, pin.fall_capacitance})
                    if (!std::isfinite(capacitance) || capacitance < 0)
                        fail(where + ": capacitance must be finite and not negative");
            if (!std::isfinite(pin.max_capacitance) || pin.max_capacitance < 0)
                fail(where + ": max_capacitance must be finite and not negative");
            if (pin.max_capacitance > 0 && pin.direction != "output")
                fail(where + ": max_capacitance is set on a pin that is no output");
            if (!pin.three_state.empty()) {
                if (pin.direction != "output") fail(where + ": three_state is set on a pin that is no output");
                check_when(cell, pin.three_state, where, "three_state");
                if (!(pin.rise_capacitance > 0) || !(pin.fall_capacitance > 0))
                    fail(where + ": a three-state output needs its capacitance with the driver off");
            }
            for (const Timing& timing : pin.timings) {
                std::string arc = where + " timing from " + timing.related_pin + (timing.when.empty() ? "" : " when " + timing.when);
                if (!input(timing.related_pin)) fail(arc + ": related_pin is no input pin of the cell");
                if (!one_of(timing.sense, senses)) fail(arc + ": timing_sense '" + timing.sense + "' is not a Liberty timing_sense");
                if (!identifier(timing.type)) fail(arc + ": timing_type '" + timing.type + "' is not a Liberty timing_type");
                const bool three_state_type = timing.type == "three_state_enable" || timing.type == "three_state_disable";
                if (three_state_type && pin.three_state.empty())
                    fail(arc + ": timing_type " + timing.type + " on an output with no three_state");
                check_table(timing.cell_rise, arc + " cell_rise");
                check_table(timing.cell_fall, arc + " cell_fall");
                if (timing.type == "three_state_disable") {
                    if (!timing.rise_transition.index_1.empty() || !timing.fall_transition.index_1.empty())
                        fail(arc + ": a disable arc leaves the output floating and has no transition table");
                    if (!enable_of(pin, timing.related_pin))
                        fail(arc + ": a disable arc needs the enable arc of the same pin, whose transitions it is written with");
                } else {
                    check_table(timing.rise_transition, arc + " rise_transition");
                    check_table(timing.fall_transition, arc + " fall_transition");
                }
            }

            // Internal and hidden power
            bool output = pin.direction == "output";
            for (const InternalPower& power : pin.internal_powers) {
                std::string group = where + " internal_power" +
                                    (output && !power.related_pin.empty() ? " from " + power.related_pin : "") +
                                    (power.when.empty() ? "" : " when " + power.when);
                if (output && !input(power.related_pin)) fail(group + ": related_pin is no input pin of the cell");
                if (!output && !power.related_pin.empty())
                    fail(group + ": related_pin " + power.related_pin + " is set on a pin that is no output");
                check_when(cell, power.when, group);
                check_table(power.rise_power, group + " rise_power", !output);
                check_table(power.fall_power, group + " fall_power", !output);
            }
        }

        // Leakage by state
        for (const Leakage& leakage : cell.leakage) {
            std::string state = what + " leakage_power" + (leakage.when.empty() ? "" : " when " + leakage.when);
            check_when(cell, leakage.when, state);
            if (!std::isfinite(leakage.power)) fail(state + ": the value is not finite");
            if (leakage.power < 0) fail(state + ": the value " + number(leakage.power) + " W is negative");
        }
    }

    // Identifiers must be signal pins of the cell, and the rest Liberty's boolean operators in an
    // order that parses. Two operands side by side are an AND in Liberty, so "A B" passes.
    void check_when(const Cell& cell, const std::string& when, const std::string& what,
                    const std::string& attribute = "when") const {
        const std::string stated = what + ": " + attribute + " \"" + when + "\"";
        bool operand = false;
        int depth = 0;
        for (std::size_t at = 0; at < when.size();) {
            const char c = when[at];
            if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
                std::size_t end = at;
                while (end < when.size() && (std::isalnum(static_cast<unsigned char>(when[end])) || when[end] == '_'))
                    ++end;
                const std::string name = when.substr(at, end - at);
                if (std::none_of(cell.pins.begin(), cell.pins.end(), [&](const Pin& pin) { return pin.name == name; }))
                    fail(stated + " names " + name + ", which is no pin of the cell");
                operand = true;
                at = end;
                continue;
            }
            if (c == '0' || c == '1') {
                operand = true;
            } else if (c == '!' || c == '(') {
                operand = false;
                if (c == '(') ++depth;
            } else if (std::string("&*|+^)'").find(c) != std::string::npos) {
                if (!operand) fail(stated + " has '" + c + "' where an operand belongs");
                if (c == ')' && --depth < 0) fail(stated + " closes a parenthesis that was not opened");
                if (c != ')' && c != '\'') operand = false;
            } else if (c != ' ' && c != '\t') {
                fail(stated + " holds '" + c + "', which is no Liberty operator");
            }
            ++at;
        }
        if (!when.empty() && !operand) fail(stated + " ends where an operand belongs");
        if (depth > 0) fail(stated + " leaves a parenthesis open");
    }

    // Text

    static std::string template_name(const Table& table) {
        return "farwire_" + std::to_string(table.index_1.size()) + "x" + std::to_string(table.index_2.size());
    }

    static std::string power_template_name(const Table& table) {
        std::string name = "farwire_power_" + std::to_string(table.index_1.size());
        return table.index_2.empty() ? name : name + "x" + std::to_string(table.index_2.size());
    }

    void write_header() {
        if (!library_.comment.empty()) {
            if (library_.comment.find("*/") != std::string::npos || library_.comment.find('\n') != std::string::npos)
                throw Error("library " + library_.name + ": the comment must be one line without */");
            out_ << "/* " << library_.comment << " */\n";
        }
        out_ << "library (" << library_.name << ") {\n";
        if (!stored("delay_model")) out_ << "  delay_model : table_lookup;\n";
        for (const auto& [name, text] : header_.attributes) {
            if (name == "capacitive_load_unit")
                out_ << "  capacitive_load_unit (" << text << ");\n";
            else
                out_ << "  " << name << " : " << text << ";\n";
        }
        // Add default_operating_conditions last where the header has none, so a library read back
        // writes the same text. Naming the group before it stands is fine for OpenSTA, which
        // resolves the name at the end of the library; sky130's files do the same.
        if (!stored("default_operating_conditions"))
            out_ << "  default_operating_conditions : " << name_text(header_.operating_conditions) << ";\n";
        out_ << "\n  operating_conditions (" << name_text(header_.operating_conditions) << ") {\n"
             << "    process : " << number(header_.process) << ";\n"
             << "    temperature : " << number(header_.temperature) << ";\n"
             << "    voltage : " << number(in_voltage_unit(header_.voltage, header_)) << ";\n"
             << "  }\n";
        if (!library_.voltage_map.empty()) out_ << "\n";
        for (const auto& [name, volts] : library_.voltage_map)
            out_ << "  voltage_map (" << name << ", " << number(in_voltage_unit(volts, header_)) << ");\n";

        // One template per table size
        std::set<std::pair<std::size_t, std::size_t>> sizes;
        for (const Cell& cell : library_.cells)
            for (const Pin& pin : cell.pins)
                for (const Timing& timing : pin.timings)
                    for (const Table* table : {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition,
                                               &timing.fall_transition})
                        if (!table->index_1.empty()) sizes.emplace(table->index_1.size(), table->index_2.size());
        for (const auto& [rows, columns] : sizes)
            out_ << "\n  lu_table_template (farwire_" << rows << "x" << columns << ") {\n"
                 << "    variable_1 : input_net_transition;\n"
                 << "    variable_2 : total_output_net_capacitance;\n"
                 << "  }\n";

        // Power templates, two-dimensional before flat
        std::set<std::pair<std::size_t, std::size_t>> power_sizes;
        std::set<std::size_t> flat_sizes;
        for (const Cell& cell : library_.cells)
            for (const Pin& pin : cell.pins)
                for (const InternalPower& power : pin.internal_powers)
                    for (const Table* table : {&power.rise_power, &power.fall_power}) {
                        if (table->index_2.empty())
                            flat_sizes.insert(table->index_1.size());
                        else
                            power_sizes.emplace(table->index_1.size(), table->index_2.size());
                    }
        for (const auto& [rows, columns] : power_sizes)
            out_ << "\n  power_lut_template (farwire_power_" << rows << "x" << columns << ") {\n"
                 << "    variable_1 : input_transition_time;\n"
                 << "    variable_2 : total_output_net_capacitance;\n"
                 << "  }\n";
        for (std::size_t points : flat_sizes)
            out_ << "\n  power_lut_template (farwire_power_" << points << ") {\n"
                 << "    variable_1 : input_transition_time;\n"
                 << "  }\n";
    }

    void write_list(const std::vector<double>& values, double (*scale)(double, const Header&)) {
        out_ << "\"";
        for (std::size_t at = 0; at < values.size(); ++at) out_ << (at ? ", " : "") << number(scale(values[at], header_));
        out_ << "\"";
    }

    void write_table(const std::string& name, const std::string& template_name, const Table& table,
                     double (*value_scale)(double, const Header&)) {
        const std::string indent = "        ";
        out_ << indent << name << " (" << template_name << ") {\n";
        out_ << indent << "  index_1 (";
        write_list(table.index_1, in_time_unit);
        if (!table.index_2.empty()) {
            out_ << ");\n" << indent << "  index_2 (";
            write_list(table.index_2, in_capacitance_unit);
        }
        out_ << ");\n" << indent << "  values (";
        for (std::size_t row = 0; row < table.values.size(); ++row) {
            if (row) out_ << ", \\\n" << indent << "          ";
            write_list(table.values[row], value_scale);
        }
        out_ << ");\n" << indent << "}\n";
    }

    void write_timing_table(const std::string& name, const Table& table) {
        write_table(name, template_name(table), table, in_time_unit);
    }

    void write_power_table(const std::string& name, const Table& table) {
        write_table(name, power_template_name(table), table, in_energy_unit);
    }

    void write_cell(const Cell& cell) {
        out_ << "\n  cell (" << cell.name << ") {\n";
        out_ << "    area : " << number(cell.area) << ";\n";
        if (cell.dont_use) out_ << "    dont_use : true;\n";
        if (!cell.leakage.empty()) {
            double sum = 0;
            for (const Leakage& leakage : cell.leakage) sum += leakage.power;
            out_ << "    cell_leakage_power : " << number(in_leakage_unit(sum / cell.leakage.size(), header_)) << ";\n";
        }
        for (const Leakage& leakage : cell.leakage) {
            out_ << "    leakage_power () {\n";
            if (!leakage.when.empty()) out_ << "      when : " << quoted(leakage.when) << ";\n";
            out_ << "      value : " << number(in_leakage_unit(leakage.power, header_)) << ";\n"
                 << "    }\n";
        }
        for (const PgPin& pg : cell.pg_pins) {
            out_ << "    pg_pin (" << pg.name << ") {\n"
                 << "      pg_type : " << pg.type << ";\n"
                 << "      voltage_name : " << quoted(pg.name) << ";\n";
            if (!pg.related_bias.empty()) out_ << "      related_bias_pin : " << quoted(pg.related_bias) << ";\n";
            out_ << "    }\n";
        }
        for (const Pin& pin : cell.pins) {
            out_ << "    pin (" << pin.name << ") {\n"
                 << "      direction : " << pin.direction << ";\n";
            if (pin.direction != "output" || !pin.three_state.empty()) {
                double larger = std::max(pin.rise_capacitance, pin.fall_capacitance);
                out_ << "      capacitance : " << number(in_capacitance_unit(larger, header_)) << ";\n"
                     << "      rise_capacitance : " << number(in_capacitance_unit(pin.rise_capacitance, header_)) << ";\n"
                     << "      fall_capacitance : " << number(in_capacitance_unit(pin.fall_capacitance, header_)) << ";\n";
            }
            if (!pin.function.empty()) out_ << "      function : " << quoted(pin.function) << ";\n";
            if (!pin.three_state.empty()) out_ << "      three_state : " << quoted(pin.three_state) << ";\n";
            if (pin.max_capacitance > 0)
                out_ << "      max_capacitance : " << number(in_capacitance_unit(pin.max_capacitance, header_)) << ";\n";
            if (!pin.related_power.empty()) out_ << "      related_power_pin : " << quoted(pin.related_power) << ";\n";
            if (!pin.related_ground.empty()) out_ << "      related_ground_pin : " << quoted(pin.related_ground) << ";\n";
            for (const Timing& timing : pin.timings) {
                out_ << "      timing () {\n"
                     << "        related_pin : " << quoted(timing.related_pin) << ";\n"
                     << "        timing_sense : " << timing.sense << ";\n"
                     << "        timing_type : " << timing.type << ";\n";
                if (!timing.when.empty()) out_ << "        when : " << quoted(timing.when) << ";\n";
                write_timing_table("cell_rise", timing.cell_rise);
                write_timing_table("cell_fall", timing.cell_fall);
                if (timing.type == "three_state_disable") {
                    // OpenSTA warns about a delay arc without transitions and takes the least
                    // slew of every arc into a pin for its min paths, so the zeros that the kit
                    // writes would make every min path behind Z too fast. A disable arc gets the
                    // transitions of its enable arc instead.
                    const Timing* enable = enable_of(pin, timing.related_pin);
                    write_timing_table("rise_transition", enable->rise_transition);
                    write_timing_table("fall_transition", enable->fall_transition);
                } else {
                    write_timing_table("rise_transition", timing.rise_transition);
                    write_timing_table("fall_transition", timing.fall_transition);
                }
                out_ << "      }\n";
            }
            for (const InternalPower& power : pin.internal_powers) {
                out_ << "      internal_power () {\n";
                if (!power.related_pin.empty()) out_ << "        related_pin : " << quoted(power.related_pin) << ";\n";
                if (!power.when.empty()) out_ << "        when : " << quoted(power.when) << ";\n";
                write_power_table("rise_power", power.rise_power);
                write_power_table("fall_power", power.fall_power);
                out_ << "      }\n";
            }
            out_ << "    }\n";
        }
        out_ << "  }\n";
    }

    const Library& library_;
    const Header& header_;
    std::ostringstream out_;
};

}  // namespace

std::string liberty_text(const Library& library) { return Writer(library).text(); }

void write_library(const std::filesystem::path& file, const Library& library) {
    write_text(file, liberty_text(library));
}

}  // namespace farwire::liberty
