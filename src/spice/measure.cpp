#include "spice/measure.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace farwire::spice {

namespace {

const std::regex& result_line() {
    static const std::regex pattern(R"(farwire:\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*)");
    return pattern;
}

const std::regex& cached_line() {
    static const std::regex pattern(R"(([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*?)\s*)");
    return pattern;
}

// ngspice 45 prints "Error: measure  tau  trig(TRIG) : out of interval" and then
// " meas tran tau trig ... failed!" (".meas" for netlist measures). Older builds print
// "tau = failed", so that form is caught as well.
const std::regex& meas_error() {
    static const std::regex pattern(R"(\s*Error: measure\s+(\S+).*)");
    return pattern;
}

const std::regex& meas_failed() {
    static const std::regex pattern(R"(\s*\.?meas\w*\s+\S+\s+(\S+).*\bfailed!?\s*)",
                                    std::regex::icase);
    return pattern;
}

const std::regex& value_failed() {
    static const std::regex pattern(R"(\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*failed\s*)",
                                    std::regex::icase);
    return pattern;
}

// Echoing a missing vector prints "Error: &tau: no such variable." and an empty value.
const std::regex& missing_vector() {
    static const std::regex pattern(R"(\s*Error:\s*&?([^\s:]+):\s*no such (variable|vector).*)");
    return pattern;
}

const std::regex& decimal() {
    static const std::regex pattern(R"([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)");
    return pattern;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) {
        return {};
    }
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last + 1 - first);
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Reason the value cannot be used, or nothing when it is a finite decimal number.
std::optional<std::string> bad_value(const std::string& text, double& value) {
    if (text.empty()) {
        return std::string("empty value");
    }
    if (text.find('$') != std::string::npos) {
        return "unexpanded value '" + text + "'";
    }
    if (!std::regex_match(text, decimal())) {
        const std::string folded = lower(text);
        if (folded.find("nan") != std::string::npos || folded.find("inf") != std::string::npos) {
            return "value '" + text + "' is not finite";
        }
        return "value '" + text + "' is not a number";
    }
    const auto parsed = std::from_chars(text.data() + (text[0] == '+' ? 1 : 0),
                                        text.data() + text.size(), value);
    if (parsed.ec != std::errc() || parsed.ptr != text.data() + text.size()) {
        return "value '" + text + "' is out of range";
    }
    if (!std::isfinite(value)) {
        return "value '" + text + "' is not finite";
    }
    return std::nullopt;
}

std::string where(const std::string& deck, int line) {
    return deck + ": log line " + std::to_string(line);
}

[[noreturn]] void fail(const std::vector<std::string>& problems) {
    std::string message = problems.front();
    for (std::size_t index = 1; index < problems.size(); ++index) {
        message += "\n" + problems[index];
    }
    throw Error(message);
}

}  // namespace

Measures parse_measures(const std::string& log, const std::vector<std::string>& expected,
                        const std::string& deck) {
    const std::set<std::string> wanted(expected.begin(), expected.end());
    Measures found;
    std::vector<std::string> problems;
    std::istringstream in(log);
    std::string raw;
    std::smatch match;

    for (int line = 1; std::getline(in, raw); ++line) {
        if (!raw.empty() && raw.back() == '\r') {
            raw.pop_back();
        }

        // ngspice failure reports
        if (std::regex_match(raw, match, meas_error()) || std::regex_match(raw, match, meas_failed()) ||
            std::regex_match(raw, match, value_failed())) {
            problems.push_back(where(deck, line) + ": meas " + match[1].str() + " failed: " + trim(raw));
            continue;
        }
        if (std::regex_match(raw, match, missing_vector())) {
            problems.push_back(where(deck, line) + ": no vector " + match[1].str() + ": " + trim(raw));
            continue;
        }
        // any other error, such as an alter that names no source, which ngspice reports and runs on past
        static const std::regex any_error(R"(\s*Error\b.*)");
        if (std::regex_match(raw, any_error)) {
            problems.push_back(where(deck, line) + ": ngspice reports " + trim(raw));
            continue;
        }

        // result lines
        const std::string text = trim(raw);
        if (text.rfind("farwire:", 0) != 0) {
            continue;
        }
        if (!std::regex_match(text, match, result_line())) {
            problems.push_back(where(deck, line) + ": garbled result line '" + text + "'");
            continue;
        }
        const std::string name = match[1].str();
        if (wanted.count(name) == 0) {
            continue;
        }
        double value = 0.0;
        if (const auto reason = bad_value(match[2].str(), value)) {
            problems.push_back(where(deck, line) + ": " + name + ": " + *reason);
            continue;
        }
        if (!found.emplace(name, value).second) {
            problems.push_back(where(deck, line) + ": " + name + " printed twice");
        }
    }

    for (const auto& name : wanted) {
        if (found.count(name) == 0) {
            problems.push_back(deck + ": no result for " + name);
        }
    }
    if (!problems.empty()) {
        fail(problems);
    }
    return found;
}

std::string format_measures(const Measures& values) {
    std::string text;
    char buffer[64];
    for (const auto& [name, value] : values) {
        // shortest form that reads back exactly
        for (int digits = 15; digits <= 17; ++digits) {
            std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
            if (std::strtod(buffer, nullptr) == value) {
                break;
            }
        }
        text += name + " = " + buffer + "\n";
    }
    return text;
}

Measures parse_cached(const std::string& text, const std::string& source) {
    Measures values;
    std::istringstream in(text);
    std::string raw;
    std::smatch match;

    for (int line = 1; std::getline(in, raw); ++line) {
        const std::string trimmed = trim(raw);
        if (trimmed.empty()) {
            continue;
        }
        if (!std::regex_match(trimmed, match, cached_line())) {
            throw Error(at_line(source, line) + ": garbled line '" + trimmed + "'");
        }
        const std::string name = match[1].str();
        double value = 0.0;
        if (const auto reason = bad_value(match[2].str(), value)) {
            throw Error(at_line(source, line) + ": " + name + ": " + *reason);
        }
        if (!values.emplace(name, value).second) {
            throw Error(at_line(source, line) + ": " + name + " given twice");
        }
    }
    return values;
}

}  // namespace farwire::spice
