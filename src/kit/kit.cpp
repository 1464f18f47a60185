#include "kit/kit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <sstream>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"

namespace farwire {

namespace {

std::string where(const std::filesystem::path& file, const toml::source_region& region) {
    return at_line(file.string(), static_cast<int>(region.begin.line));
}

const toml::node& need(const toml::table& table, const std::string& key,
                       const std::filesystem::path& file) {
    const toml::node* node = table.get(key);
    if (!node) {
        throw Error(where(file, table.source()) + ": missing key '" + key + "'");
    }
    return *node;
}

std::string shown(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

// Every digit the file gave, where shown() keeps six: 0.96040001 is not shown as 0.9604
std::string exact(double value) {
    std::ostringstream out;
    out.precision(15);
    out << value;
    return out.str();
}

// What a number of the kit must satisfy beyond being finite
struct Rule {
    bool (*holds)(double);
    const char* words;
};

const Rule any_value{[](double) { return true; }, ""};
const Rule above_zero{[](double value) { return value > 0; }, "must be greater than zero"};
const Rule whole_above_zero{[](double value) { return value >= 1 && value == std::floor(value); },
                            "must be a whole number of at least 1"};
const Rule permittivity{[](double value) { return value >= 1; }, "must be at least 1"};
const Rule temperature{[](double value) { return value > -273.15 && value <= 200; },
                       "must be above -273.15 C and at most 200 C"};

void check(double value, const Rule& rule, const std::string& name, const toml::node& node,
           const std::filesystem::path& file) {
    const std::string at = where(file, node.source());
    if (!std::isfinite(value)) throw Error(at + ": " + name + " must be finite, not " + shown(value));
    if (!rule.holds(value)) throw Error(at + ": " + name + " " + rule.words + ", not " + shown(value));
}

double number(const toml::table& table, const std::string& key, const std::filesystem::path& file,
              const Rule& rule = any_value) {
    const toml::node& node = need(table, key, file);
    auto value = node.value<double>();
    if (!value) throw Error(where(file, node.source()) + ": '" + key + "' must be a number");
    check(*value, rule, "'" + key + "'", node, file);
    return *value;
}

std::vector<double> numbers(const toml::table& table, const std::string& key, const std::filesystem::path& file,
                            const Rule& rule, std::size_t least = 1) {
    const toml::node& node = need(table, key, file);
    const toml::array* array = node.as_array();
    if (!array) throw Error(where(file, node.source()) + ": '" + key + "' must be a list");
    if (array->size() < least) {
        throw Error(where(file, node.source()) + ": '" + key + "' must hold at least " + std::to_string(least) +
                    (least == 1 ? " value" : " values") + ", not " + std::to_string(array->size()));
    }
    std::vector<double> out;
    for (const auto& item : *array) {
        auto value = item.value<double>();
        if (!value) throw Error(where(file, item.source()) + ": an entry of '" + key + "' must be a number");
        check(*value, rule, "an entry of '" + key + "'", item, file);
        out.push_back(*value);
    }
    return out;
}

int count(const toml::table& table, const std::string& key, const std::filesystem::path& file, int low, int high) {
    const toml::node& node = need(table, key, file);
    auto value = node.value_exact<std::int64_t>();
    if (!value) throw Error(where(file, node.source()) + ": '" + key + "' must be an integer");
    if (*value < low || *value > high) {
        throw Error(where(file, node.source()) + ": '" + key + "' must be from " + std::to_string(low) + " to " +
                    std::to_string(high) + ", not " + std::to_string(*value));
    }
    return static_cast<int>(*value);
}

std::string text(const toml::table& table, const std::string& key, const std::filesystem::path& file) {
    const toml::node& node = need(table, key, file);
    if (auto value = node.value<std::string>()) return *value;
    throw Error(where(file, node.source()) + ": '" + key + "' must be a string");
}

const toml::table& subtable(const toml::table& table, const std::string& key,
                            const std::filesystem::path& file) {
    const toml::node& node = need(table, key, file);
    if (auto sub = node.as_table()) return *sub;
    throw Error(where(file, node.source()) + ": '" + key + "' must be a table");
}

template <typename T>
std::vector<T> list(const toml::table& table, const std::string& key, const std::filesystem::path& file) {
    const toml::node& node = need(table, key, file);
    const toml::array* array = node.as_array();
    if (!array) throw Error(where(file, node.source()) + ": '" + key + "' must be a list");
    std::vector<T> out;
    for (const auto& item : *array) {
        auto value = item.value<T>();
        if (!value) throw Error(where(file, item.source()) + ": bad entry in '" + key + "'");
        out.push_back(*value);
    }
    return out;
}

void need_supply(const Kit& kit, const toml::table& table, const std::string& key, const std::filesystem::path& file) {
    const std::string net = *table[key].value<std::string>();
    if (std::find(kit.supplies.begin(), kit.supplies.end(), net) != kit.supplies.end()) return;
    throw Error(where(file, table[key].node()->source()) + ": '" + key + "' net " + net +
                " is not one of the supply names");
}

std::vector<Corner> corners_of(const Kit& kit, const toml::table& table, const std::filesystem::path& file,
                               const std::string& what) {
    const toml::array* corners = table.get_as<toml::array>("corner");
    if (!corners || corners->empty()) throw Error(where(file, table.source()) + ": no " + what);
    std::vector<Corner> out;
    for (const auto& node : *corners) {
        const toml::table* entry = node.as_table();
        if (!entry) throw Error(where(file, node.source()) + ": a corner must be a table");
        Corner corner;
        corner.name = text(*entry, "name", file);
        corner.process = text(*entry, "process", file);
        corner.vdd = number(*entry, "vdd", file, above_zero);
        corner.temp = number(*entry, "temp", file, temperature);
        kit.models(corner.process);
        out.push_back(corner);
    }
    return out;
}

}  // namespace

const Corner& Kit::study_corner(const std::string& wanted) const {
    for (const auto& corner : study_corners) {
        if (corner.name == wanted) return corner;
    }
    std::string known;
    for (const auto& corner : study_corners) known += " " + corner.name;
    throw Error(file.string() + ": kit " + name + " has no study corner '" + wanted + "' (known:" + known + ")");
}

const Corner& Kit::library_corner(const std::string& wanted) const {
    for (const auto& corner : library.corners) {
        if (corner.name == wanted) return corner;
    }
    std::string known;
    for (const auto& corner : library.corners) known += " " + corner.name;
    throw Error(file.string() + ": kit " + name + " has no Liberty corner '" + wanted + "' (known:" +
                (known.empty() ? std::string(" none") : known) + ")");
}

const std::vector<std::string>& Kit::models(const std::string& process) const {
    auto found = model_lines.find(process);
    if (found == model_lines.end()) {
        throw Error(file.string() + ": kit " + name + " has no model lines for process '" + process + "'");
    }
    return found->second;
}

Kit load_kit(const std::string& name, const std::filesystem::path& root) {
    std::filesystem::path file = root / "kits" / (name + ".toml");
    if (!std::filesystem::exists(file)) {
        std::string known;
        for (const auto& entry : std::filesystem::directory_iterator(root / "kits")) {
            if (entry.path().extension() == ".toml") known += " " + entry.path().stem().string();
        }
        throw Error("unknown kit '" + name + "': no file " + file.string() + " (kits here:" + known + ")");
    }
    return load_kit_file(file);
}

Kit load_kit_file(const std::filesystem::path& file) {
    toml::table document;
    try {
        document = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(where(file, error.source()) + ": " + std::string(error.description()));
    }

    Kit kit;
    kit.file = file;
    kit.name = text(document, "name", file);
    kit.signoff_kit = text(document, "signoff_kit", file);

    // models and run folder set-up
    const auto& spice = subtable(document, "spice", file);
    const auto& models = subtable(spice, "models", file);
    for (const auto& [process, node] : models) {
        std::string key(process.str());
        for (const auto& line : list<std::string>(models, key, file)) {
            kit.model_lines[key].push_back(expand_variables(line, where(file, node.source())));
        }
    }
    if (spice.contains("spiceinit")) kit.spiceinit = list<std::string>(spice, "spiceinit", file);
    if (spice.contains("spiceinit_copy")) {
        kit.spiceinit_copy = expand_variables(text(spice, "spiceinit_copy", file), file.string());
    }
    if (const auto* env = spice.get_as<toml::table>("env")) {
        for (const auto& [key, node] : *env) {
            auto value = node.value<std::string>();
            if (!value) throw Error(where(file, node.source()) + ": env values must be strings");
            kit.env[std::string(key.str())] = *value;
        }
    }

    // supplies
    const auto& supplies = subtable(document, "supplies", file);
    kit.supplies = list<std::string>(supplies, "names", file);
    if (kit.supplies.empty()) {
        throw Error(where(file, supplies["names"].node()->source()) + ": 'names' must hold at least one net");
    }
    kit.power = text(supplies, "power", file);
    kit.ground = text(supplies, "ground", file);
    need_supply(kit, supplies, "power", file);
    need_supply(kit, supplies, "ground", file);
    if (kit.power == kit.ground) {
        throw Error(where(file, supplies["ground"].node()->source()) + ": 'ground' must differ from 'power' (" +
                    kit.power + ")");
    }

    // own inverter
    const auto& inverter = subtable(document, "inverter", file);
    kit.inverter.nmos = text(inverter, "nmos", file);
    kit.inverter.pmos = text(inverter, "pmos", file);
    kit.inverter.length_um = number(inverter, "length_um", file, above_zero);
    kit.inverter.nmos_finger_um = number(inverter, "nmos_finger_um", file, above_zero);
    kit.inverter.pmos_finger_um = number(inverter, "pmos_finger_um", file, above_zero);
    if (inverter.contains("prefix")) kit.inverter.prefix = text(inverter, "prefix", file);
    if (inverter.contains("unit")) kit.inverter.unit = text(inverter, "unit", file);

    // routing layer
    const auto& wire = subtable(document, "wire", file);
    kit.wire.layer = text(wire, "layer", file);
    kit.wire.magic_layer = text(wire, "magic_layer", file);
    kit.wire.width_um = number(wire, "width_um", file, above_zero);
    kit.wire.sheet_ohm = number(wire, "sheet_ohm", file, above_zero);
    kit.wire.tc1 = number(wire, "tc1", file);
    kit.wire.tc2 = number(wire, "tc2", file);
    kit.wire.tref_c = number(wire, "tref_c", file, temperature);
    kit.wire.thickness_um = number(wire, "thickness_um", file, above_zero);
    kit.wire.height_um = number(wire, "height_um", file, above_zero);
    kit.wire.eps_r = number(wire, "eps_r", file, permittivity);
    kit.wire.magicrc = expand_variables(text(wire, "magicrc", file), file.string());
    kit.wire.magic_tech = expand_variables(text(wire, "magic_tech", file), file.string());

    // study plan and corners
    const auto& study = subtable(document, "study", file);
    // Study widths are whole numbers because each ring inverter is built from that many fingers,
    // and the fit needs three widths and three lengths.
    kit.study.fit_widths_um = numbers(study, "fit_widths_um", file, whole_above_zero, 3);
    kit.study.unseen_widths_um = numbers(study, "unseen_widths_um", file, whole_above_zero);
    kit.study.fit_lengths_mm = numbers(study, "fit_lengths_mm", file, above_zero, 3);
    kit.study.heldout_lengths_mm = numbers(study, "heldout_lengths_mm", file, above_zero);
    kit.study.sweep_lengths_mm = numbers(study, "sweep_lengths_mm", file, above_zero);
    for (double length : kit.study.sweep_lengths_mm) {
        bool held_out = false;
        for (double heldout : kit.study.heldout_lengths_mm) held_out = held_out || std::fabs(length - heldout) < 1e-9;
        if (!held_out) {
            std::ostringstream message;
            message << where(file, study["sweep_lengths_mm"].node()->source())
                    << ": sweep length " << length << " mm is not a held-out length, and WG,opt is judged only there";
            throw Error(message.str());
        }
    }
    double from = number(study, "sweep_from_um", file, whole_above_zero);
    double to = number(study, "sweep_to_um", file, whole_above_zero);
    double step = number(study, "sweep_step_um", file, whole_above_zero);
    if (to <= from) {
        throw Error(where(file, study["sweep_to_um"].node()->source()) + ": 'sweep_to_um' must be greater than " +
                    "'sweep_from_um' (" + shown(from) + "), not " + shown(to));
    }
    // The sweep minimum fits three terms, so it needs three widths. The upper limit catches a slip
    // in sweep_to_um before it turns into a run of thousands of rings.
    const double sweep_count = std::floor((to - from) / step) + 1;
    if (sweep_count < 3 || sweep_count > 1000) {
        throw Error(where(file, study["sweep_step_um"].node()->source()) + ": 'sweep_from_um', 'sweep_to_um' and " +
                    "'sweep_step_um' give " + shown(sweep_count) + " widths (" + shown(from) + " to " + shown(to) +
                    " um in steps of " + shown(step) + " um), and the sweep must hold from 3 to 1000");
    }
    for (int k = 0; k < static_cast<int>(sweep_count); ++k) kit.study.sweep_widths_um.push_back(from + k * step);
    kit.study.stages = count(study, "stages", file, 3, 99);
    if (kit.study.stages % 2 == 0) {
        throw Error(where(file, study["stages"].node()->source()) +
                    ": 'stages' must be odd for the ring to oscillate, not " + std::to_string(kit.study.stages));
    }
    const auto& estimate = subtable(study, "estimate", file);
    kit.estimate.driver_ohm_um = number(estimate, "driver_ohm_um", file, above_zero);
    kit.estimate.gate_farad_per_um = number(estimate, "gate_farad_per_um", file, above_zero);
    kit.estimate.intrinsic_s = number(estimate, "intrinsic_s", file, above_zero);

    kit.study_corners = corners_of(kit, study, file, "[[study.corner]]");

    // standard-cell library and drivers
    if (const toml::table* library = document.get_as<toml::table>("library")) {
        auto& cells = kit.library;
        cells.spice = expand_variables(text(*library, "spice", file), file.string());
        cells.lef = expand_variables(text(*library, "lef", file), file.string());
        cells.liberty = expand_variables(text(*library, "liberty", file), file.string());
        cells.prefix = text(*library, "prefix", file);
        cells.own_widths_um = numbers(*library, "own_widths_um", file, above_zero);
        const toml::array& own_entries = *library->get_as<toml::array>("own_widths_um");
        for (std::size_t index = 0; index < own_entries.size(); ++index) {
            const double width = cells.own_widths_um[index];
            const double fingers = std::round(width / kit.inverter.nmos_finger_um);
            if (fingers < 1 || std::fabs(fingers * kit.inverter.nmos_finger_um - width) > 1e-9) {
                throw Error(where(file, own_entries[index].source()) + ": an entry of 'own_widths_um' must be " +
                            "a whole number of " + shown(kit.inverter.nmos_finger_um) + " um fingers, not " +
                            shown(width));
            }
        }
        cells.lane_lengths_mm = numbers(*library, "lane_lengths_mm", file, above_zero);

        // no two lengths with one lane name
        const toml::array& lane_entries = *library->get_as<toml::array>("lane_lengths_mm");
        for (std::size_t index = 1; index < lane_entries.size(); ++index) {
            const double length = cells.lane_lengths_mm[index];
            for (std::size_t before = 0; before < index; ++before) {
                const double earlier = cells.lane_lengths_mm[before];
                if (lane_length_um(earlier) != lane_length_um(length)) continue;
                char digits[24];
                std::snprintf(digits, sizeof digits, "%04ld", lane_length_um(length));
                throw Error(where(file, lane_entries[index].source()) + ": entries " + exact(earlier) + " and " +
                            exact(length) + " of 'lane_lengths_mm' both round to " +
                            std::to_string(lane_length_um(length)) +
                            " um, so the lanes of both would be named fw_DRIVER_LOAD" + digits +
                            " (lane names hold the length in whole micrometres)");
            }
        }

        cells.fastest_slew_s = number(*library, "fastest_slew_ns", file, above_zero) * 1e-9;
        // Refinement adds points where a table needs them, so a first grid above 24 points can only be a slip.
        cells.grid_points = count(*library, "grid_points", file, 2, 24);
        if (library->contains("nwell")) {
            cells.nwell = text(*library, "nwell", file);
            need_supply(kit, *library, "nwell", file);
        }
        if (library->contains("pwell")) {
            cells.pwell = text(*library, "pwell", file);
            need_supply(kit, *library, "pwell", file);
        }
        if (cells.liberty.find("{corner}") == std::string::npos)
            throw Error(where(file, library->source()) + ": liberty must hold {corner}");
        cells.corners = corners_of(kit, *library, file, "[[library.corner]]");

        const toml::array* drivers = document.get_as<toml::array>("driver");
        if (!drivers || drivers->empty()) throw Error(where(file, library->source()) + ": no [[driver]]");
        for (const auto& node : *drivers) {
            const toml::table* entry = node.as_table();
            if (!entry) throw Error(where(file, node.source()) + ": a driver must be a table");
            Driver driver;
            driver.name = text(*entry, "name", file);
            driver.inputs = list<std::string>(*entry, "inputs", file);
            driver.output = text(*entry, "output", file);
            driver.function = text(*entry, "function", file);
            driver.drive_ohm = number(*entry, "drive_ohm", file, above_zero);
            if (entry->contains("three_state")) {
                driver.three_state = text(*entry, "three_state", file);
                if (driver.three_state.empty())
                    throw Error(where(file, (*entry)["three_state"].node()->source()) + ": driver " + driver.name +
                                " has an empty three_state");
            }
            if (entry->contains("left_out")) {
                driver.left_out = text(*entry, "left_out", file);
                if (driver.left_out.empty())
                    throw Error(where(file, (*entry)["left_out"].node()->source()) + ": driver " + driver.name +
                                " has an empty left_out, which must give the reason");
            }
            if (driver.name.rfind(cells.prefix, 0) != 0)
                throw Error(where(file, entry->source()) + ": driver " + driver.name + " does not start with " +
                            cells.prefix);
            if (driver.inputs.empty())
                throw Error(where(file, entry->source()) + ": driver " + driver.name + " needs inputs");
            cells.drivers.push_back(driver);
        }

        // A bus net holds this many lanes, and every three-state index is sized for them.
        const bool bus = std::any_of(cells.drivers.begin(), cells.drivers.end(),
                                     [](const Driver& driver) { return !driver.three_state.empty(); });
        if (bus && !library->contains("bus_lanes"))
            throw Error(where(file, library->source()) + ": a three-state driver needs 'bus_lanes', the lanes one net holds");
        if (library->contains("bus_lanes")) cells.bus_lanes = count(*library, "bus_lanes", file, 1, 16);
    }
    return kit;
}

long lane_length_um(double length_mm) { return std::lround(length_mm * 1000); }

std::string kit_corner_text(const Kit& kit, const Corner& corner) {
    std::ostringstream out;
    out << "* " << corner.name << "\n";
    for (const auto& line : kit.models(corner.process)) out << line << "\n";
    // signoff writes the seed option with a trailing blank
    out << ".option seed=1 \n";
    char value[64];
    std::snprintf(value, sizeof value, "%.6g", corner.temp);
    out << ".temp " << value << "\n";
    std::snprintf(value, sizeof value, "%.6g", corner.vdd);
    out << ".param vdd=" << value << "\n";
    return out.str();
}

void set_up_run(const Kit& kit, spice::Job& job) {
    std::string init;
    for (const auto& item : kit.spiceinit) init += item + "\n";
    if (!init.empty()) job.files[".spiceinit"] = init;
    if (!kit.spiceinit_copy.empty()) job.copies.push_back(kit.spiceinit_copy);
    job.env = kit.env;
}

}  // namespace farwire
