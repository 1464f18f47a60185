#include "liberty/header.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>

#include "common/error.hpp"

namespace farwire::liberty {

namespace {

using syntax::Statement;

const double not_a_unit = std::numeric_limits<double>::quiet_NaN();

std::string trimmed(const std::string& text) {
    std::size_t start = 0, end = text.size();
    while (start < end && std::isspace(static_cast<unsigned char>(text[start]))) ++start;
    while (end > start && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    std::string out = text.substr(start, end - start);
    if (out.size() >= 2 && out.front() == '"' && out.back() == '"') out = trimmed(out.substr(1, out.size() - 2));
    return out;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Positive finite number at the start of text
bool leading_number(const std::string& text, double& value, std::string& rest) {
    if (text.empty() || !(std::isdigit(static_cast<unsigned char>(text[0])) || text[0] == '.')) return false;
    char* stop = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &stop);
    if (stop == text.c_str() || errno == ERANGE || !std::isfinite(value) || value <= 0) return false;
    rest = trimmed(std::string(stop));
    return true;
}

double prefix_value(const std::string& prefix) {
    static const std::map<std::string, double> prefixes = {
        {"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3}, {"k", 1e3},   {"K", 1e3},   {"M", 1e6},
    };
    auto found = prefixes.find(prefix);
    return found == prefixes.end() ? not_a_unit : found->second;
}

// Header attributes
const std::vector<std::string> attribute_names = {
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
};

class HeaderReader {
public:
    HeaderReader(const Statement& library, const std::string& file) : library_(library), file_(file) {}

    Header read() {
        // Attributes in file order
        std::vector<const Statement*> conditions, maps;
        for (const Statement& statement : library_.body) {
            if (statement.name == "operating_conditions") {
                conditions.push_back(&statement);
                continue;
            }
            if (statement.name == "voltage_map") {
                maps.push_back(&statement);
                continue;
            }
            if (std::find(attribute_names.begin(), attribute_names.end(), statement.name) == attribute_names.end())
                continue;
            bool complex = statement.name == "capacitive_load_unit";
            if (complex && statement.kind != Statement::Kind::complex)
                fail(statement.line, "capacitive_load_unit must be written as capacitive_load_unit (VALUE, pf)");
            if (!complex && statement.kind != Statement::Kind::simple)
                fail(statement.line, statement.name + " must be written as '" + statement.name + " : VALUE ;'");
            auto earlier = found_.find(statement.name);
            if (earlier != found_.end())
                fail(statement.line, statement.name + " is given twice (first at line " +
                                         std::to_string(earlier->second->line) + ")");
            found_[statement.name] = &statement;
            header_.attributes.emplace_back(statement.name, statement.raw);
        }
        for (const std::string& name : attribute_names)
            if (name != "delay_model" && name != "default_operating_conditions") required(name);
        if (const Statement* model = optional("delay_model"); model && model->values.front().text != "table_lookup")
            fail(model->line, "delay_model '" + model->raw + "' is not table_lookup");

        // Units
        header_.time_unit = unit("time_unit", "s", "\"1ns\"");
        header_.voltage_unit = unit("voltage_unit", "V", "\"1V\"");
        unit("current_unit", "A", "\"1mA\"");
        header_.leakage_unit = unit("leakage_power_unit", "W", "\"1nW\"");
        unit("pulling_resistance_unit", "ohm", "\"1kohm\"");
        const Statement& load = required("capacitive_load_unit");
        header_.capacitance_unit = capacitance_unit_value(load.raw);
        if (std::isnan(header_.capacitance_unit))
            fail(load.line, "capacitive_load_unit (" + load.raw + ") is not a capacitance unit such as (1,pf) or (1,ff)");

        // Thresholds
        header_.input_threshold_rise = share("input_threshold_pct_rise");
        header_.input_threshold_fall = share("input_threshold_pct_fall");
        header_.output_threshold_rise = share("output_threshold_pct_rise");
        header_.output_threshold_fall = share("output_threshold_pct_fall");
        header_.slew_lower_rise = share("slew_lower_threshold_pct_rise");
        header_.slew_lower_fall = share("slew_lower_threshold_pct_fall");
        header_.slew_upper_rise = share("slew_upper_threshold_pct_rise");
        header_.slew_upper_fall = share("slew_upper_threshold_pct_fall");
        if (header_.slew_lower_rise >= header_.slew_upper_rise)
            fail(required("slew_upper_threshold_pct_rise").line,
                 "slew_upper_threshold_pct_rise is not above slew_lower_threshold_pct_rise");
        if (header_.slew_lower_fall >= header_.slew_upper_fall)
            fail(required("slew_upper_threshold_pct_fall").line,
                 "slew_upper_threshold_pct_fall is not above slew_lower_threshold_pct_fall");

        // Derate and nominal corner
        header_.slew_derate = value("slew_derate_from_library");
        if (header_.slew_derate <= 0)
            fail(required("slew_derate_from_library").line, "slew_derate_from_library must be positive");
        header_.nom_process = value("nom_process");
        header_.nom_temperature = value("nom_temperature");
        header_.nom_voltage = value("nom_voltage") * header_.voltage_unit;

        // Operating conditions and supplies
        operating_conditions(conditions);
        for (const Statement* map : maps) {
            if (map->kind != Statement::Kind::complex || map->values.size() != 2)
                fail(map->line, "voltage_map must be written as voltage_map (NAME, VALUE)");
            header_.voltage_map.emplace_back(map->values[0].text,
                                             syntax::number(map->values[1], file_, "voltage_map " + map->values[0].text) *
                                                 header_.voltage_unit);
        }
        return header_;
    }

private:
    [[noreturn]] void fail(int line, const std::string& what) const { throw Error(at_line(file_, line) + ": " + what); }

    const Statement* optional(const std::string& name) const {
        auto found = found_.find(name);
        return found == found_.end() ? nullptr : found->second;
    }

    const Statement& required(const std::string& name) const {
        const Statement* found = optional(name);
        if (!found) throw Error(file_ + ": the library header has no " + name);
        return *found;
    }

    double unit(const std::string& name, const std::string& base, const std::string& example) const {
        const Statement& statement = required(name);
        double out = unit_value(statement.raw, base);
        if (std::isnan(out)) fail(statement.line, name + " " + statement.raw + " is not a unit such as " + example);
        return out;
    }

    double value(const std::string& name) const {
        const Statement& statement = required(name);
        return syntax::number(statement.values.front(), file_, name);
    }

    double share(const std::string& name) const {
        double percent = value(name);
        if (percent < 0 || percent > 100)
            fail(required(name).line, name + " " + statement_text(name) + " is not a percentage from 0 to 100");
        return percent / 100;
    }

    std::string statement_text(const std::string& name) const { return required(name).raw; }

    void operating_conditions(const std::vector<const Statement*>& groups) {
        for (const Statement* group : groups)
            if (group->kind != Statement::Kind::group || group->values.size() != 1)
                fail(group->line, "operating_conditions must be a group with one name");

        // Named by default_operating_conditions, else the only group
        const Statement* chosen = nullptr;
        if (const Statement* named = optional("default_operating_conditions")) {
            const std::string& name = named->values.front().text;
            for (const Statement* group : groups)
                if (group->values.front().text == name) chosen = group;
            if (!chosen)
                fail(named->line, "default_operating_conditions names '" + name +
                                      "', but no operating_conditions group above the first cell has that name");
        } else if (groups.size() == 1) {
            chosen = groups.front();
        } else if (groups.empty()) {
            throw Error(file_ + ": the library header has no operating_conditions group");
        } else {
            throw Error(file_ + ": the library header has " + std::to_string(groups.size()) +
                        " operating_conditions groups and no default_operating_conditions");
        }

        header_.operating_conditions = chosen->values.front().text;
        auto field = [&](const std::string& name) {
            const Statement* found = syntax::one_of(*chosen, name, file_);
            if (!found)
                throw Error(at_line(file_, chosen->line) + ": operating_conditions (" + header_.operating_conditions +
                            ") has no " + name);
            if (found->kind != Statement::Kind::simple)
                fail(found->line, name + " must be written as '" + name + " : VALUE ;'");
            return syntax::number(found->values.front(), file_, "operating_conditions " + name);
        };
        header_.process = field("process");
        header_.temperature = field("temperature");
        header_.voltage = field("voltage") * header_.voltage_unit;
    }

    const Statement& library_;
    std::string file_;
    std::map<std::string, const Statement*> found_;
    Header header_;
};

}  // namespace

const std::vector<std::string>& header_attribute_names() { return attribute_names; }

double unit_value(const std::string& text, const std::string& base) {
    double number = 0;
    std::string rest;
    if (!leading_number(trimmed(text), number, rest)) return not_a_unit;
    if (rest.size() < base.size() || lower(rest.substr(rest.size() - base.size())) != lower(base)) return not_a_unit;
    return number * prefix_value(rest.substr(0, rest.size() - base.size()));
}

double capacitance_unit_value(const std::string& text) {
    std::size_t comma = text.find(',');
    if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos) return not_a_unit;
    double number = 0;
    std::string rest;
    if (!leading_number(trimmed(text.substr(0, comma)), number, rest) || !rest.empty()) return not_a_unit;
    std::string unit = lower(trimmed(text.substr(comma + 1)));
    if (unit == "ff") return number * 1e-15;
    if (unit == "pf") return number * 1e-12;
    return not_a_unit;
}

Header header_of(const syntax::Statement& library, const std::string& file) {
    return HeaderReader(library, file).read();
}

Header read_header(const std::filesystem::path& lib) {
    std::ifstream in(lib, std::ios::binary);
    if (!in) throw Error(lib.string() + ": cannot read");
    Header header = header_of(syntax::parse(in, lib.string(), true), lib.string());
    header.source = lib;
    return header;
}

}  // namespace farwire::liberty
