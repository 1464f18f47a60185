#include "kit/kit.hpp"

#include <cmath>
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

double number(const toml::table& table, const std::string& key, const std::filesystem::path& file) {
    const toml::node& node = need(table, key, file);
    if (auto value = node.value<double>()) return *value;
    throw Error(where(file, node.source()) + ": '" + key + "' must be a number");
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
        corner.vdd = number(*entry, "vdd", file);
        corner.temp = number(*entry, "temp", file);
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
    kit.power = text(supplies, "power", file);
    kit.ground = text(supplies, "ground", file);

    // own inverter
    const auto& inverter = subtable(document, "inverter", file);
    kit.inverter.nmos = text(inverter, "nmos", file);
    kit.inverter.pmos = text(inverter, "pmos", file);
    kit.inverter.length_um = number(inverter, "length_um", file);
    kit.inverter.nmos_finger_um = number(inverter, "nmos_finger_um", file);
    kit.inverter.pmos_finger_um = number(inverter, "pmos_finger_um", file);
    if (inverter.contains("prefix")) kit.inverter.prefix = text(inverter, "prefix", file);
    if (inverter.contains("unit")) kit.inverter.unit = text(inverter, "unit", file);

    // routing layer
    const auto& wire = subtable(document, "wire", file);
    kit.wire.layer = text(wire, "layer", file);
    kit.wire.magic_layer = text(wire, "magic_layer", file);
    kit.wire.width_um = number(wire, "width_um", file);
    kit.wire.sheet_ohm = number(wire, "sheet_ohm", file);
    kit.wire.tc1 = number(wire, "tc1", file);
    kit.wire.tc2 = number(wire, "tc2", file);
    kit.wire.tref_c = number(wire, "tref_c", file);
    kit.wire.thickness_um = number(wire, "thickness_um", file);
    kit.wire.height_um = number(wire, "height_um", file);
    kit.wire.eps_r = number(wire, "eps_r", file);
    kit.wire.magicrc = expand_variables(text(wire, "magicrc", file), file.string());
    kit.wire.magic_tech = expand_variables(text(wire, "magic_tech", file), file.string());

    // study plan and corners
    const auto& study = subtable(document, "study", file);
    kit.study.fit_widths_um = list<double>(study, "fit_widths_um", file);
    kit.study.unseen_widths_um = list<double>(study, "unseen_widths_um", file);
    kit.study.fit_lengths_mm = list<double>(study, "fit_lengths_mm", file);
    kit.study.heldout_lengths_mm = list<double>(study, "heldout_lengths_mm", file);
    kit.study.sweep_lengths_mm = list<double>(study, "sweep_lengths_mm", file);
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
    double from = number(study, "sweep_from_um", file);
    double to = number(study, "sweep_to_um", file);
    double step = number(study, "sweep_step_um", file);
    if (step <= 0 || to < from) throw Error(where(file, study.source()) + ": bad sweep range");
    for (int k = 0; from + k * step <= to + 1e-9; ++k) kit.study.sweep_widths_um.push_back(from + k * step);
    kit.study.stages = static_cast<int>(number(study, "stages", file));
    if (kit.study.stages < 3 || kit.study.stages % 2 == 0) {
        throw Error(where(file, study.source()) + ": a ring needs an odd number of stages, at least 3");
    }
    const auto& estimate = subtable(study, "estimate", file);
    kit.estimate.driver_ohm_um = number(estimate, "driver_ohm_um", file);
    kit.estimate.gate_farad_per_um = number(estimate, "gate_farad_per_um", file);
    kit.estimate.intrinsic_s = number(estimate, "intrinsic_s", file);

    kit.study_corners = corners_of(kit, study, file, "[[study.corner]]");

    // standard-cell library and drivers
    if (const toml::table* library = document.get_as<toml::table>("library")) {
        auto& cells = kit.library;
        cells.spice = expand_variables(text(*library, "spice", file), file.string());
        cells.lef = expand_variables(text(*library, "lef", file), file.string());
        cells.liberty = expand_variables(text(*library, "liberty", file), file.string());
        cells.prefix = text(*library, "prefix", file);
        cells.own_widths_um = list<double>(*library, "own_widths_um", file);
        cells.lane_lengths_mm = list<double>(*library, "lane_lengths_mm", file);
        cells.fastest_slew_s = number(*library, "fastest_slew_ns", file) * 1e-9;
        cells.grid_points = static_cast<int>(number(*library, "grid_points", file));
        if (cells.grid_points < 2) throw Error(where(file, library->source()) + ": grid_points must be 2 or more");
        if (library->contains("nwell")) cells.nwell = text(*library, "nwell", file);
        if (library->contains("pwell")) cells.pwell = text(*library, "pwell", file);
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
            driver.drive_ohm = number(*entry, "drive_ohm", file);
            if (entry->contains("left_out")) {
                driver.left_out = text(*entry, "left_out", file);
                if (driver.left_out.empty())
                    throw Error(where(file, (*entry)["left_out"].node()->source()) + ": driver " + driver.name +
                                " has an empty left_out, which must give the reason");
            }
            if (driver.name.rfind(cells.prefix, 0) != 0)
                throw Error(where(file, entry->source()) + ": driver " + driver.name + " does not start with " +
                            cells.prefix);
            if (driver.inputs.empty() || !(driver.drive_ohm > 0))
                throw Error(where(file, entry->source()) + ": driver " + driver.name +
                            " needs inputs and a positive drive_ohm");
            cells.drivers.push_back(driver);
        }
    }
    return kit;
}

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
