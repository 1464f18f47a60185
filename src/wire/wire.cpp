#include "wire/wire.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <queue>
#include <sstream>

#include <Eigen/Dense>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "spice/stop.hpp"

namespace farwire::wire {

namespace fs = std::filesystem;

namespace {

constexpr double epsilon0_fF_per_um = 8.8541878128e-3;

std::string shortest(double value) {
    char buffer[64];
    const auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
    return std::string(buffer, result.ptr);
}

bool parse_number(const std::string& text, double& value) {
    if (text.empty()) {
        return false;
    }
    const char* begin = text.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end == begin + text.size() && std::isfinite(value);
}

bool parse_integer(const std::string& text, long& value) {
    const auto result = std::from_chars(text.data(), text.data() + text.size(), value);
    return result.ec == std::errc() && result.ptr == text.data() + text.size();
}

// Splits an .ext line on blanks and strips the quotes Magic puts around names.
std::vector<std::string> split_ext(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word) {
        if (word.size() >= 2 && word.front() == '"' && word.back() == '"') {
            word = word.substr(1, word.size() - 2);
        }
        words.push_back(word);
    }
    return words;
}

std::vector<std::string> read_lines(const fs::path& file) {
    std::ifstream in(file);
    if (!in) {
        throw Error(file.string() + ": cannot read file");
    }
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') {
            line.pop_back();
        }
        lines.push_back(line);
    }
    return lines;
}

double number_at(const std::vector<std::string>& words, std::size_t index, const std::string& where) {
    double value = 0;
    if (index >= words.size() || !parse_number(words[index], value)) {
        throw Error(where + ": unparsed line");
    }
    return value;
}

long integer_at(const std::vector<std::string>& words, std::size_t index, const std::string& where) {
    long value = 0;
    if (index >= words.size() || !parse_integer(words[index], value)) {
        throw Error(where + ": unparsed line");
    }
    return value;
}

void read_scale(const std::vector<std::string>& words, const std::string& where, double& rscale,
                double& cscale) {
    if (words.size() != 4) {
        throw Error(where + ": unparsed scale line");
    }
    rscale = number_at(words, 1, where);
    cscale = number_at(words, 2, where);
    number_at(words, 3, where);
    if (rscale <= 0 || cscale <= 0) {
        throw Error(where + ": scale must be positive");
    }
}

std::string quoted(const std::string& text) {
    std::string out = "'";
    for (char c : text) {
        if (c == '\'') {
            out += "'\\''";
        } else {
            out += c;
        }
    }
    return out + "'";
}

fs::path find_on_path(const std::string& program) {
    const char* path = std::getenv("PATH");
    if (path == nullptr) {
        return {};
    }
    std::istringstream folders(path);
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        if (folder.empty()) {
            continue;
        }
        const fs::path candidate = fs::path(folder) / program;
        if (fs::is_regular_file(candidate) && ::access(candidate.c_str(), X_OK) == 0) {
            return candidate;
        }
    }
    return {};
}

std::map<std::string, double> log_values(const fs::path& log) {
    const std::string prefix = "farwire: ";
    std::map<std::string, double> values;
    const auto lines = read_lines(log);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string& line = lines[index];
        if (line.compare(0, prefix.size(), prefix) != 0) {
            continue;
        }
        const std::string where = at_line(log.string(), static_cast<int>(index + 1));
        const std::size_t equals = line.find(" = ");
        if (equals == std::string::npos) {
            throw Error(where + ": unparsed line");
        }
        const std::string name = line.substr(prefix.size(), equals - prefix.size());
        const std::string text = line.substr(equals + 3);
        if (name == "error") {
            throw Error(where + ": " + text);
        }
        double value = 0;
        if (!parse_number(text, value)) {
            throw Error(where + ": unparsed line");
        }
        values[name] = value;
    }
    return values;
}

double log_value(const std::map<std::string, double>& values, const std::string& name,
                 const fs::path& log) {
    const auto found = values.find(name);
    if (found == values.end()) {
        throw Error(log.string() + ": no line 'farwire: " + name + " = ...'");
    }
    return found->second;
}

void require_positive(double value, const std::string& what, const Wire& wire) {
    if (!(value > 0) || !std::isfinite(value)) {
        throw Error("wire " + wire.layer + ": " + what + " must be positive");
    }
}

}  // namespace

double attofarad_to_femtofarad(double attofarad) {
    return attofarad * 1e-3;
}

ExtFile read_ext(const fs::path& file) {
    ExtFile ext;
    bool scaled = false;
    bool substrate = false;
    const auto lines = read_lines(file);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string where = at_line(file.string(), static_cast<int>(index + 1));
        const auto words = split_ext(lines[index]);
        if (words.empty()) {
            continue;
        }
        const std::string& key = words[0];
        if (key == "timestamp" || key == "version" || key == "tech" || key == "style" ||
            key == "resistclasses" || key == "port" || key == "equiv") {
            continue;
        }
        if (key == "scale") {
            read_scale(words, where, ext.rscale, ext.cscale);
            scaled = true;
        } else if (key == "substrate") {
            substrate = true;
        } else if (key == "node") {
            if (!scaled) {
                throw Error(where + ": node before the scale line");
            }
            ExtNode node;
            if (words.size() < 4) {
                throw Error(where + ": unparsed line");
            }
            node.name = words[1];
            // R is in milliohm and C in aF once multiplied by the scale line's factors
            node.resistance_ohm = number_at(words, 2, where) * ext.rscale * 1e-3;
            node.capacitance_aF = number_at(words, 3, where) * ext.cscale;
            ext.nodes.push_back(node);
        } else {
            throw Error(where + ": unparsed line");
        }
    }
    if (!scaled || !substrate) {
        throw Error(file.string() + ": no " + std::string(scaled ? "substrate" : "scale") + " line");
    }
    return ext;
}

ResExt read_res_ext(const fs::path& file) {
    ResExt res;
    double rscale = 0;
    double cscale = 0;
    const auto lines = read_lines(file);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::string where = at_line(file.string(), static_cast<int>(index + 1));
        const auto words = split_ext(lines[index]);
        if (words.empty()) {
            continue;
        }
        const std::string& key = words[0];
        if (key == "scale") {
            read_scale(words, where, rscale, cscale);
        } else if (key == "rnode") {
            // rnode NAME R C X Y TYPE
            if (words.size() != 7) {
                throw Error(where + ": unparsed line");
            }
            ResNode node;
            node.name = words[1];
            number_at(words, 2, where);
            number_at(words, 3, where);
            node.x = integer_at(words, 4, where);
            node.y = integer_at(words, 5, where);
            res.nodes.push_back(node);
        } else if (key == "resist") {
            if (words.size() != 4) {
                throw Error(where + ": unparsed line");
            }
            if (rscale == 0) {
                throw Error(where + ": resist before the scale line");
            }
            const double ohm = number_at(words, 3, where) * rscale * 1e-3;
            if (!(ohm > 0)) {
                throw Error(where + ": resistance must be positive");
            }
            res.resistors.push_back({words[1], words[2], ohm});
        } else {
            throw Error(where + ": unparsed line");
        }
    }
    if (rscale == 0) {
        throw Error(file.string() + ": no scale line");
    }
    return res;
}

double network_resistance(const std::vector<Resistor>& resistors, const std::string& from,
                          const std::string& to, const std::string& source) {
    if (from == to) {
        throw Error(source + ": resistance from " + from + " to itself");
    }

    // adjacency
    std::map<std::string, std::vector<std::size_t>> touching;
    for (std::size_t index = 0; index < resistors.size(); ++index) {
        if (!(resistors[index].ohm > 0) || !std::isfinite(resistors[index].ohm)) {
            throw Error(source + ": resistor " + resistors[index].from + " " + resistors[index].to +
                        " is not a positive value");
        }
        touching[resistors[index].from].push_back(index);
        touching[resistors[index].to].push_back(index);
    }
    for (const auto& name : {from, to}) {
        if (touching.count(name) == 0) {
            throw Error(source + ": node " + name + " has no resistor");
        }
    }

    // Keep only the part connected to `to`, so a floating branch cannot make G singular.
    std::map<std::string, int> number;
    std::queue<std::string> pending;
    number[to] = -1;
    pending.push(to);
    int count = 0;
    while (!pending.empty()) {
        const std::string name = pending.front();
        pending.pop();
        for (std::size_t index : touching[name]) {
            const auto& resistor = resistors[index];
            const std::string& other = resistor.from == name ? resistor.to : resistor.from;
            if (number.count(other) == 0) {
                number[other] = count++;
                pending.push(other);
            }
        }
    }
    if (number.count(from) == 0) {
        throw Error(source + ": no resistive path from " + from + " to " + to);
    }

    // nodal analysis with `to` grounded and 1 A into `from`
    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(count, count);
    for (const auto& resistor : resistors) {
        const auto a = number.find(resistor.from);
        const auto b = number.find(resistor.to);
        if (a == number.end() || b == number.end()) {
            continue;
        }
        const double g = 1.0 / resistor.ohm;
        if (a->second >= 0) {
            conductance(a->second, a->second) += g;
        }
        if (b->second >= 0) {
            conductance(b->second, b->second) += g;
        }
        if (a->second >= 0 && b->second >= 0) {
            conductance(a->second, b->second) -= g;
            conductance(b->second, a->second) -= g;
        }
    }
    Eigen::VectorXd current = Eigen::VectorXd::Zero(count);
    current(number[from]) = 1.0;
    const Eigen::VectorXd voltage = conductance.fullPivLu().solve(current);
    const double ohm = voltage(number[from]);
    if (!std::isfinite(ohm) || !(ohm > 0)) {
        throw Error(source + ": resistor network from " + from + " to " + to + " has no solution");
    }
    return ohm;
}

Extraction read_extraction(const fs::path& dir, const std::string& cell, const fs::path& log) {
    const auto values = log_values(log);
    Extraction extraction;
    extraction.length_um = log_value(values, "drawn_length_um", log);
    extraction.width_um = log_value(values, "drawn_width_um", log);
    const double internal = log_value(values, "drawn_length_internal", log);
    if (!(extraction.length_um > 0) || !(extraction.width_um > 0) || !(internal > 0)) {
        throw Error(log.string() + ": drawn line has no size");
    }
    extraction.ext_file = dir / (cell + ".ext");
    extraction.res_file = dir / (cell + ".res.ext");

    // capacitance
    const ExtFile ext = read_ext(extraction.ext_file);
    if (ext.nodes.size() != 1) {
        throw Error(extraction.ext_file.string() + ": expected one net, found " +
                    std::to_string(ext.nodes.size()));
    }
    extraction.capacitance_fF = attofarad_to_femtofarad(ext.nodes.front().capacitance_aF);
    if (!(extraction.capacitance_fF > 0)) {
        throw Error(extraction.ext_file.string() + ": line has no capacitance");
    }

    // resistance between the end labels
    const ResExt res = read_res_ext(extraction.res_file);
    const ResNode* near = nullptr;
    const ResNode* far = nullptr;
    for (const auto& node : res.nodes) {
        if (node.name == "near") {
            near = &node;
        } else if (node.name == "far") {
            far = &node;
        }
    }
    if (near == nullptr || far == nullptr) {
        throw Error(extraction.res_file.string() + ": no rnode for the " +
                    std::string(near == nullptr ? "near" : "far") + " label");
    }
    const double um_per_internal = extraction.length_um / internal;
    extraction.span_um = std::hypot(static_cast<double>(far->x - near->x),
                                    static_cast<double>(far->y - near->y)) *
                         um_per_internal;
    if (!(extraction.span_um > 0)) {
        throw Error(extraction.res_file.string() + ": near and far rnodes coincide");
    }
    extraction.resistance_ohm =
        network_resistance(res.resistors, "near", "far", extraction.res_file.string());
    return extraction;
}

Extraction extract_line(const Wire& wire, const fs::path& work_dir, double length_um,
                        const fs::path& script) {
    if (wire.magic_layer.empty()) {
        throw Error("wire " + wire.layer + ": no Magic layer");
    }
    require_positive(wire.width_um, "width", wire);
    if (!(length_um > 0) || !std::isfinite(length_um)) {
        throw Error("wire " + wire.layer + ": length must be positive");
    }
    if (wire.magicrc.empty()) {
        throw Error("wire " + wire.layer + ": no Magic rc file");
    }
    if (!fs::is_regular_file(wire.magicrc)) {
        throw Error(wire.magicrc + ": Magic rc file not found");
    }
    if (!fs::is_regular_file(script)) {
        throw Error(script.string() + ": extraction script not found");
    }
    const fs::path magic = find_on_path("magic");
    if (magic.empty()) {
        throw Error("magic: not found on PATH");
    }

    // Clear the last run so a stale file is never read as this one.
    const std::string cell = "line";
    fs::create_directories(work_dir);
    const fs::path folder = fs::absolute(work_dir);
    const fs::path log = folder / "magic.log";
    for (const auto& name : {cell + ".ext", cell + ".res.ext", cell + ".mag", std::string("magic.log")}) {
        fs::remove(folder / name);
    }

    std::ostringstream command;
    command << "cd " << quoted(folder.string()) << " && FARWIRE_LENGTH_UM=" << shortest(length_um)
            << " FARWIRE_WIDTH_UM=" << shortest(wire.width_um)
            << " FARWIRE_LAYER=" << quoted(wire.magic_layer) << " FARWIRE_CELL=" << cell << ' '
            << quoted(magic.string()) << " -dnull -noconsole -rcfile "
            << quoted(fs::absolute(wire.magicrc).string()) << ' '
            << quoted(fs::absolute(script).string()) << " </dev/null >magic.log 2>&1";
    // std::system would ignore SIGINT while Magic runs and leave Magic running on SIGTERM.
    const int status = spice::run_shell(command.str());
    if (spice::stop_requested()) {
        throw spice::Stopped(spice::stop_signal(),
                             "Magic run in " + folder.string() + " stopped, extraction not read");
    }
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        // The shell in between reports a crash of Magic as exit code 128 + signal.
        std::string how = "did not finish";
        if (status != -1 && WIFEXITED(status)) {
            const int code = WEXITSTATUS(status);
            how = code > 128 ? "died on signal " + std::to_string(code - 128)
                             : "exited with " + std::to_string(code);
        } else if (status != -1 && WIFSIGNALED(status)) {
            how = "died on signal " + std::to_string(WTERMSIG(status));
        }
        throw Error(log.string() + ": Magic " + how);
    }
    if (!fs::is_regular_file(log)) {
        throw Error(log.string() + ": Magic wrote no log");
    }

    Extraction extraction = read_extraction(folder, cell, log);
    if (std::fabs(extraction.length_um - length_um) > 1e-9 * length_um ||
        std::fabs(extraction.width_um - wire.width_um) > 1e-9 * wire.width_um) {
        throw Error(log.string() + ": drawn line " + shortest(extraction.length_um) + " x " +
                    shortest(extraction.width_um) + " um is off the requested " +
                    shortest(length_um) + " x " + shortest(wire.width_um) + " um");
    }
    return extraction;
}

double hand_resistance_per_um(const Wire& wire) {
    require_positive(wire.sheet_ohm, "sheet resistance", wire);
    require_positive(wire.width_um, "width", wire);
    return wire.sheet_ohm / wire.width_um;
}

double hand_capacitance_per_um(const Wire& wire) {
    require_positive(wire.width_um, "width", wire);
    require_positive(wire.thickness_um, "thickness", wire);
    require_positive(wire.height_um, "height", wire);
    require_positive(wire.eps_r, "relative permittivity", wire);
    const double permittivity = wire.eps_r * epsilon0_fF_per_um;
    return permittivity * (2.80 * std::pow(wire.thickness_um / wire.height_um, 0.222) +
                           1.15 * (wire.width_um / wire.height_um));
}

double resistance_at(double r_at_tref, const Wire& wire, double temp_c) {
    const double delta = temp_c - wire.tref_c;
    return r_at_tref * (1 + wire.tc1 * delta + wire.tc2 * delta * delta);
}

double percent_error(double value, double reference) {
    if (!std::isfinite(value) || !std::isfinite(reference) || reference == 0) {
        throw Error("percent error of " + shortest(value) + " against " + shortest(reference));
    }
    return (value - reference) / reference * 100;
}

bool within(double error_pct, double bound_pct) {
    return std::isfinite(error_pct) && std::isfinite(bound_pct) && std::fabs(error_pct) <= bound_pct;
}

PerLength per_length(const Extraction& extraction, const Wire& wire) {
    PerLength values;
    values.layer = wire.layer;
    values.width_um = extraction.width_um;
    values.length_um = extraction.length_um;
    values.resistance_ohm_per_um = extraction.resistance_per_um();
    values.capacitance_fF_per_um = extraction.capacitance_per_um();
    values.hand_resistance_ohm_per_um = hand_resistance_per_um(wire);
    values.hand_capacitance_fF_per_um = hand_capacitance_per_um(wire);
    values.resistance_error_pct =
        percent_error(values.resistance_ohm_per_um, values.hand_resistance_ohm_per_um);
    values.capacitance_error_pct =
        percent_error(values.capacitance_fF_per_um, values.hand_capacitance_fF_per_um);
    return values;
}

bool resistance_within(const PerLength& values) {
    return within(values.resistance_error_pct, resistance_bound_pct);
}

bool capacitance_within(const PerLength& values) {
    return within(values.capacitance_error_pct, capacitance_bound_pct);
}

fs::path wire_file(const fs::path& build_dir, const std::string& kit, const std::string& layer) {
    if (kit.empty() || layer.empty()) {
        throw Error("wire file needs a kit and a layer name");
    }
    return build_dir / kit / "wire" / (layer + ".toml");
}

void write_wire_file(const fs::path& file, const PerLength& values) {
    if (file.has_parent_path()) {
        fs::create_directories(file.parent_path());
    }
    std::ofstream out(file);
    out << "# extracted per-length values of one routing layer\n"
        << "layer = \"" << values.layer << "\"\n"
        << "width_um = " << shortest(values.width_um) << '\n'
        << "length_um = " << shortest(values.length_um) << '\n'
        << "resistance_ohm_per_um = " << shortest(values.resistance_ohm_per_um) << '\n'
        << "capacitance_fF_per_um = " << shortest(values.capacitance_fF_per_um) << '\n'
        << "hand_resistance_ohm_per_um = " << shortest(values.hand_resistance_ohm_per_um) << '\n'
        << "hand_capacitance_fF_per_um = " << shortest(values.hand_capacitance_fF_per_um) << '\n'
        << "resistance_error_pct = " << shortest(values.resistance_error_pct) << '\n'
        << "capacitance_error_pct = " << shortest(values.capacitance_error_pct) << '\n';
    out.close();
    if (!out) {
        throw Error(file.string() + ": cannot write wire file");
    }
}

PerLength read_wire_file(const fs::path& file) {
    if (!fs::is_regular_file(file)) {
        throw Error(file.string() + ": wire file not found");
    }
    toml::table table;
    try {
        table = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(at_line(file.string(), static_cast<int>(error.source().begin.line)) + ": " +
                    std::string(error.description()));
    }

    const auto number = [&](const char* key) {
        const toml::node* node = table.get(key);
        if (node == nullptr) {
            throw Error(file.string() + ": no " + key);
        }
        const auto value = node->value<double>();
        if (!value || !std::isfinite(*value)) {
            throw Error(at_line(file.string(), static_cast<int>(node->source().begin.line)) + ": " +
                        key + " is not a number");
        }
        return *value;
    };

    PerLength values;
    const toml::node* layer = table.get("layer");
    if (layer == nullptr || !layer->is_string()) {
        throw Error(file.string() + ": no layer name");
    }
    values.layer = layer->value<std::string>().value();
    values.width_um = number("width_um");
    values.length_um = number("length_um");
    values.resistance_ohm_per_um = number("resistance_ohm_per_um");
    values.capacitance_fF_per_um = number("capacitance_fF_per_um");
    values.hand_resistance_ohm_per_um = number("hand_resistance_ohm_per_um");
    values.hand_capacitance_fF_per_um = number("hand_capacitance_fF_per_um");
    values.resistance_error_pct = number("resistance_error_pct");
    values.capacitance_error_pct = number("capacitance_error_pct");

    if (!(values.width_um > 0) || !(values.length_um > 0) || !(values.resistance_ohm_per_um > 0) ||
        !(values.capacitance_fF_per_um > 0) || !(values.hand_resistance_ohm_per_um > 0) ||
        !(values.hand_capacitance_fF_per_um > 0)) {
        throw Error(file.string() + ": sizes and per-length values must be positive");
    }

    // The errors are kept for readers. If they disagree with the values, the file was edited.
    const double resistance_error =
        percent_error(values.resistance_ohm_per_um, values.hand_resistance_ohm_per_um);
    const double capacitance_error =
        percent_error(values.capacitance_fF_per_um, values.hand_capacitance_fF_per_um);
    if (std::fabs(resistance_error - values.resistance_error_pct) > 1e-9 ||
        std::fabs(capacitance_error - values.capacitance_error_pct) > 1e-9) {
        throw Error(file.string() + ": stored errors do not match the stored values");
    }
    return values;
}

}  // namespace farwire::wire
