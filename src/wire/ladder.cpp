#include "wire/ladder.hpp"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <vector>

#include "common/error.hpp"
#include "spice/render.hpp"

namespace farwire::wire {

namespace fs = std::filesystem;

namespace {

constexpr double pi = 3.14159265358979323846;

std::string shortest(double value) {
    char buffer[64];
    const auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
    return std::string(buffer, result.ptr);
}

bool spice_name(const std::string& name) {
    if (name.empty()) {
        return false;
    }
    for (char c : name) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') {
            return false;
        }
    }
    return true;
}

std::string lower(std::string text) {
    for (char& c : text) {
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return text;
}

double measure(const spice::Measures& values, const std::string& name, const std::string& job) {
    const auto found = values.find(name);
    if (found == values.end()) {
        throw Error(job + ": no value for " + name);
    }
    if (!std::isfinite(found->second)) {
        throw Error(job + ": " + name + " is not a number");
    }
    return found->second;
}

void check_ladder(const std::string& name, int segments, const Wire& wire) {
    if (!spice_name(name)) {
        throw Error("ladder name '" + name + "' is not a SPICE name");
    }
    if (segments < 1) {
        throw Error("ladder " + name + ": needs at least one segment");
    }
    if (!std::isfinite(wire.tc1) || !std::isfinite(wire.tc2) || !std::isfinite(wire.tref_c)) {
        throw Error("ladder " + name + ": wire " + wire.layer + " has no temperature coefficients");
    }
}

std::string write_ladder(const std::string& name, const std::string& heading, const std::string& resistance,
                         const std::string& capacitance, int segments, const Wire& wire) {
    const std::string model = name + "_wire";
    const auto node = [&](int index) {
        if (index == 0) {
            return std::string("in");
        }
        return index == segments ? std::string("out") : "n" + std::to_string(index);
    };

    std::ostringstream out;
    out << "* " << wire.layer << ": " << segments << " pi segments, " << heading << '\n'
        << ".subckt " << name << " in out\n"
        << ".model " << model << " r tc1=" << shortest(wire.tc1) << " tc2=" << shortest(wire.tc2)
        << " tnom=" << shortest(wire.tref_c) << '\n';
    for (int index = 1; index <= segments; ++index) {
        const std::string from = node(index - 1);
        const std::string to = node(index);
        // The value goes in r= because ngspice 45 drops a model name that follows a {} value.
        out << 'R' << index << ' ' << from << ' ' << to << ' ' << model << " r=" << resistance << '\n'
            << 'C' << index << "a " << from << " 0 " << capacitance << '\n'
            << 'C' << index << "b " << to << " 0 " << capacitance << '\n';
    }
    out << ".ends " << name << '\n';
    return out.str();
}

}  // namespace

bool spice_number(const std::string& text, double& value) {
    const char* begin = text.c_str();
    char* end = nullptr;
    if (text.empty() || std::isspace(static_cast<unsigned char>(text[0]))) {
        return false;
    }
    const double mantissa = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(mantissa)) {
        return false;
    }
    // strtod also reads hex, inf and nan, which SPICE never writes
    for (const char* p = begin; p < end; ++p) {
        if (!std::isdigit(static_cast<unsigned char>(*p)) && *p != '.' && *p != '+' && *p != '-' &&
            *p != 'e' && *p != 'E') {
            return false;
        }
    }

    const std::string suffix = lower(std::string(end));
    for (char c : suffix) {
        if (!std::isalpha(static_cast<unsigned char>(c))) {
            return false;
        }
    }
    double scale = 1;
    if (suffix.rfind("meg", 0) == 0) {
        scale = 1e6;
    } else if (suffix.rfind("mil", 0) == 0) {
        scale = 25.4e-6;
    } else if (!suffix.empty()) {
        switch (suffix[0]) {
            case 't': scale = 1e12; break;
            case 'g': scale = 1e9; break;
            case 'k': scale = 1e3; break;
            case 'm': scale = 1e-3; break;
            case 'u': scale = 1e-6; break;
            case 'n': scale = 1e-9; break;
            case 'p': scale = 1e-12; break;
            case 'f': scale = 1e-15; break;
            case 'a': scale = 1e-18; break;
            default: break;  // a bare unit such as "ohm"
        }
    }
    value = mantissa * scale;
    return std::isfinite(value);
}

std::string ladder_subckt(const std::string& name, double r_total_ohm, double c_total_fF, int segments,
                          const Wire& wire) {
    check_ladder(name, segments, wire);
    if (!(r_total_ohm > 0) || !std::isfinite(r_total_ohm) || !(c_total_fF > 0) ||
        !std::isfinite(c_total_fF)) {
        throw Error("ladder " + name + ": R and C must be positive");
    }
    return write_ladder(name, shortest(r_total_ohm) + " ohm and " + shortest(c_total_fF) + " fF in all",
                        shortest(r_total_ohm / segments), shortest(c_total_fF / (2.0 * segments)) + "f",
                        segments, wire);
}

std::string ladder_subckt_param(const std::string& name, const std::string& r_param,
                                const std::string& c_param, int segments, const Wire& wire) {
    check_ladder(name, segments, wire);
    if (!spice_name(r_param) || !spice_name(c_param)) {
        throw Error("ladder " + name + ": parameters '" + r_param + "' and '" + c_param +
                    "' must be SPICE names");
    }
    return write_ladder(name, r_param + " ohm and " + c_param + " F in all",
                        "{" + r_param + "/" + std::to_string(segments) + "}",
                        "{" + c_param + "/" + std::to_string(2 * segments) + "}", segments, wire);
}

LadderTotals ladder_totals(const std::string& netlist, const std::string& source) {
    LadderTotals totals;
    std::istringstream in(netlist);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = at_line(source, number);
        std::istringstream words_in(line);
        std::vector<std::string> words;
        std::string word;
        while (words_in >> word) {
            words.push_back(word);
        }
        if (words.empty() || words[0][0] == '*') {
            continue;
        }

        const std::string key = lower(words[0]);
        if (key == ".subckt" || key == ".model") {
            if (words.size() < 3) {
                throw Error(where + ": unparsed line");
            }
            continue;
        }
        if (key == ".ends") {
            continue;
        }

        // R name a b value, R name a b value model, R name a b model r=value, C name a b value
        const bool resistor = key[0] == 'r' && (words.size() == 4 || words.size() == 5);
        const bool capacitor = key[0] == 'c' && words.size() == 4;
        std::string text = words.size() > 3 ? words[3] : "";
        if (resistor && words.size() == 5 && lower(words[4]).rfind("r=", 0) == 0) {
            text = words[4].substr(2);
        }
        double value = 0;
        if ((!resistor && !capacitor) || !spice_number(text, value)) {
            throw Error(where + ": unparsed line");
        }
        if (!(value > 0)) {
            throw Error(where + ": element value must be positive");
        }
        if (resistor) {
            totals.resistance_ohm += value;
            ++totals.resistors;
        } else {
            totals.capacitance_fF += value * 1e15;
            ++totals.capacitors;
        }
    }
    if (totals.resistors == 0 || totals.capacitors == 0) {
        throw Error(source + ": no ladder (" + std::to_string(totals.resistors) + " resistors, " +
                    std::to_string(totals.capacitors) + " capacitors)");
    }
    return totals;
}

LadderCheck ladder_check(const fs::path& deck, const PerLength& line, const Wire& wire,
                         const LadderSetup& setup) {
    if (!(setup.length_um > 0) || !(setup.source_ohm > 0) || !(setup.load_fF > 0)) {
        throw Error("ladder check of " + wire.layer + ": length, source and load must be positive");
    }
    if (!(line.resistance_ohm_per_um > 0) || !(line.capacitance_fF_per_um > 0)) {
        throw Error("ladder check of " + wire.layer + ": no extracted R' and C'");
    }

    LadderCheck check;
    check.resistance_ohm = line.resistance_ohm_per_um * setup.length_um;
    check.capacitance_fF = line.capacitance_fF_per_um * setup.length_um;
    check.hot_c = setup.hot_c;
    check.hot_hand_ohm = resistance_at(check.resistance_ohm, wire, setup.hot_c);
    const std::string name = "wire_ladder";
    check.ladder = ladder_subckt(name, check.resistance_ohm, check.capacitance_fF, setup.segments, wire);

    // time scale from the Elmore delay
    const double c_line = check.capacitance_fF / 1e15;
    const double c_load = setup.load_fF / 1e15;
    const double elmore = setup.source_ohm * (c_line + c_load) + check.resistance_ohm * (c_line / 2 + c_load);
    const double length_m = setup.length_um / 1e6;

    // URC lumps the line finely enough for frequencies up to fmax. We put fmax four decades
    // above the line's own corner, where the URC delay has settled to about 2e-5.
    const double fmax = 1e4 / (2 * pi * check.resistance_ohm * c_line);

    spice::Values values;
    values["layer"] = wire.layer;
    values["segments"] = std::to_string(setup.segments);
    values["models"] = setup.models;
    values["ladder"] = check.ladder;
    values["name"] = name;
    values["rperl"] = shortest(check.resistance_ohm / length_m);
    values["cperl"] = shortest(c_line / length_m);
    values["length_m"] = shortest(length_m);
    values["fmax"] = shortest(fmax);
    values["source_ohm"] = shortest(setup.source_ohm);
    values["load_f"] = shortest(c_load);
    values["start"] = shortest(elmore / 100);
    values["edge"] = shortest(elmore / 100 + elmore / 1000);
    values["tstep"] = shortest(elmore / 2000);
    values["tstop"] = shortest(elmore * 6);
    values["tref_c"] = shortest(wire.tref_c);
    values["hot_c"] = shortest(setup.hot_c);

    check.job.name = "ladder_check_" + wire.layer;
    check.job.deck = spice::render_file(deck, values);
    check.job.expected = {"ladder_delay", "urc_delay", "ladder_hot_ohm"};
    return check;
}

LadderFigures ladder_figures(const LadderCheck& check, const spice::Measures& values) {
    const std::string& job = check.job.name;
    LadderFigures figures;

    // totals of the ladder as written
    figures.totals = ladder_totals(check.ladder, job + " ladder");
    figures.resistance_error_pct = percent_error(figures.totals.resistance_ohm, check.resistance_ohm);
    figures.capacitance_error_pct = percent_error(figures.totals.capacitance_fF, check.capacitance_fF);
    figures.totals_error_pct = std::fabs(figures.capacitance_error_pct) > std::fabs(figures.resistance_error_pct)
                                   ? figures.capacitance_error_pct
                                   : figures.resistance_error_pct;

    // delay
    figures.ladder_delay_s = measure(values, "ladder_delay", job);
    figures.urc_delay_s = measure(values, "urc_delay", job);
    if (!(figures.ladder_delay_s > 0) || !(figures.urc_delay_s > 0)) {
        throw Error(job + ": a delay is not positive");
    }
    figures.delay_error_pct = percent_error(figures.ladder_delay_s, figures.urc_delay_s);

    // hot resistance
    figures.hot_ohm = measure(values, "ladder_hot_ohm", job);
    if (!(figures.hot_ohm > 0)) {
        throw Error(job + ": hot resistance is not positive");
    }
    figures.hot_error_pct = percent_error(figures.hot_ohm, check.hot_hand_ohm);
    return figures;
}

}  // namespace farwire::wire
