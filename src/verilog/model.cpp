#include "verilog/model.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <utility>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"

namespace farwire::verilog {

namespace {

bool verilog_name(const std::string& name) {
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) {
        return false;
    }
    return std::all_of(name.begin(), name.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

bool is_input(const liberty::Cell& cell, const std::string& name) {
    return std::any_of(cell.pins.begin(), cell.pins.end(), [&](const liberty::Pin& pin) {
        return pin.name == name && pin.direction == "input";
    });
}

// Recursive descent over a Liberty function. Liberty binds ! first, then ^, then &, then |.
class FunctionParser {
public:
    FunctionParser(const std::string& function, const liberty::Cell& cell, const std::string& origin)
        : text_(function), cell_(cell), origin_(origin) {
        tokenize();
    }

    std::string parse() {
        if (tokens_.empty()) {
            fail("is empty");
        }
        std::string expression = parse_or();
        if (position_ < tokens_.size()) {
            fail("has '" + tokens_[position_] + "' where an operator or the end belongs");
        }
        return expression;
    }

private:
    void tokenize() {
        std::size_t index = 0;
        while (index < text_.size()) {
            const char c = text_[index];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++index;
            } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
                std::size_t end = index;
                while (end < text_.size()
                       && (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_')) {
                    ++end;
                }
                tokens_.push_back(text_.substr(index, end - index));
                index = end;
            } else if (std::string("!&*|+^()").find(c) != std::string::npos) {
                tokens_.emplace_back(1, c);
                ++index;
            } else {
                fail("holds '" + std::string(1, c) + "', which has no Verilog translation here");
            }
        }
    }

    std::string parse_or() {
        std::string expression = parse_and();
        while (accept("|") || accept("+")) {
            expression += " | " + parse_and();
        }
        return expression;
    }

    // Verilog binds & tighter than ^, the reverse of Liberty, so an XOR beside an AND is
    // wrapped in parentheses to keep Liberty's grouping.
    std::string parse_and() {
        std::vector<std::pair<std::string, bool>> operands;
        do {
            operands.push_back(parse_xor());
        } while (accept("&") || accept("*"));

        if (operands.size() == 1) {
            return operands.front().first;
        }
        std::string expression;
        for (const auto& [operand, chained] : operands) {
            expression += (expression.empty() ? "" : " & ") + (chained ? "(" + operand + ")" : operand);
        }
        return expression;
    }

    // The chain and whether it holds a ^ outside parentheses
    std::pair<std::string, bool> parse_xor() {
        std::string expression = parse_unary();
        bool chained = false;
        while (accept("^")) {
            expression += " ^ " + parse_unary();
            chained = true;
        }
        return {expression, chained};
    }

    std::string parse_unary() {
        if (position_ >= tokens_.size()) {
            fail("ends where an operand belongs");
        }
        const std::string token = tokens_[position_++];
        if (token == "!") {
            return "~" + parse_unary();
        }
        if (token == "(") {
            std::string inner = parse_or();
            if (!accept(")")) {
                fail("has an unclosed parenthesis");
            }
            return "(" + inner + ")";
        }
        if (!verilog_name(token)) {
            fail("has '" + token + "' where an operand belongs");
        }
        if (!is_input(cell_, token)) {
            fail("names " + token + ", which is no input pin of the cell");
        }
        return token;
    }

    bool peek(const std::string& token) const {
        return position_ < tokens_.size() && tokens_[position_] == token;
    }

    bool accept(const std::string& token) {
        if (!peek(token)) {
            return false;
        }
        ++position_;
        return true;
    }

    [[noreturn]] void fail(const std::string& problem) const {
        throw Error(origin_ + ": function \"" + text_ + "\" " + problem);
    }

    std::string text_;
    const liberty::Cell& cell_;
    std::string origin_;
    std::vector<std::string> tokens_;
    std::size_t position_ = 0;
};

std::string fixed(double value, int decimals) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

// The table's first entry in ns. It is rounded to 4 decimals toward the inside of the
// table's own range: the first entry is usually the least of the table, and signoff fails
// a specify delay that plain rounding has pushed below it. Only a range narrower than
// 0.1 ps that holds no 4-decimal value gets more decimals.
std::string first_entry_ns(const liberty::Table& table) {
    const double value = table.values[0][0] * 1e9;
    double least = value;
    double most = value;
    for (const auto& row : table.values) {
        for (double entry : row) {
            least = std::min(least, entry * 1e9);
            most = std::max(most, entry * 1e9);
        }
    }

    const double slack = 1e-12;
    for (int decimals = 4; decimals < 12; ++decimals) {
        const double scale = std::pow(10.0, decimals);
        double rounded = std::round(value * scale) / scale;
        if (rounded < least - slack) {
            rounded = std::ceil(value * scale) / scale;
        } else if (rounded > most + slack) {
            rounded = std::floor(value * scale) / scale;
        }
        if (rounded >= least - slack && rounded <= most + slack) {
            return fixed(rounded, decimals);
        }
    }
    return fixed(value, 12);
}

void check_table(const liberty::Table& table, const std::string& origin) {
    if (table.values.empty() || table.values[0].empty()) {
        throw Error(origin + " is empty");
    }
    for (const auto& row : table.values) {
        for (double entry : row) {
            if (!std::isfinite(entry)) {
                throw Error(origin + " holds a value that is not a number");
            }
        }
    }
}

struct Path {
    std::string input;
    const liberty::Table* rise = nullptr;
    const liberty::Table* fall = nullptr;
};

std::vector<std::string> related_pins(const std::string& text) {
    std::vector<std::string> names;
    std::istringstream in(text);
    std::string name;
    while (in >> name) {
        names.push_back(name);
    }
    return names;
}

// One path per related input in the order the groups name them; two groups from one input
// (a non_unate select, a when) leave the larger first entry of each table. An input that
// enables and disables a three-state output gets its own path of six delays.
std::vector<Path> output_paths(const liberty::Cell& cell, const liberty::Pin& output) {
    std::vector<Path> paths;
    for (const auto& timing : output.timings) {
        const std::string arc = "cell " + cell.name + ": " + timing.related_pin + " -> " + output.name;
        if (!timing.type.empty() && timing.type != "combinational") {
            if (timing.type != "three_state_enable" && timing.type != "three_state_disable")
                throw Error(arc + ": timing_type " + timing.type + " has no Verilog model here");
            if (output.three_state.empty())
                throw Error(arc + ": timing_type " + timing.type + " on an output with no three_state");
            continue;
        }
        check_table(timing.cell_rise, arc + " cell_rise");
        check_table(timing.cell_fall, arc + " cell_fall");

        const auto inputs = related_pins(timing.related_pin);
        if (inputs.empty()) {
            throw Error("cell " + cell.name + ": a timing group of " + output.name + " has no related_pin");
        }
        for (const auto& input : inputs) {
            if (!is_input(cell, input)) {
                throw Error(arc + ": " + input + " is no input pin of the cell");
            }
            auto found = std::find_if(paths.begin(), paths.end(),
                                      [&](const Path& path) { return path.input == input; });
            if (found == paths.end()) {
                paths.push_back({input, &timing.cell_rise, &timing.cell_fall});
                continue;
            }
            if (timing.cell_rise.values[0][0] > found->rise->values[0][0]) {
                found->rise = &timing.cell_rise;
            }
            if (timing.cell_fall.values[0][0] > found->fall->values[0][0]) {
                found->fall = &timing.cell_fall;
            }
        }
    }
    return paths;
}

// A three-state path of one enable input: its enable and its disable group
struct EnablePath {
    std::string input;
    const liberty::Timing* enable = nullptr;
    const liberty::Timing* disable = nullptr;
};

std::vector<EnablePath> enable_paths(const liberty::Cell& cell, const liberty::Pin& output) {
    std::vector<EnablePath> paths;
    for (const auto& timing : output.timings) {
        const bool enable = timing.type == "three_state_enable";
        if (!enable && timing.type != "three_state_disable") continue;
        const std::string arc = "cell " + cell.name + ": " + timing.related_pin + " -> " + output.name + " " + timing.type;
        if (!is_input(cell, timing.related_pin)) throw Error(arc + ": " + timing.related_pin + " is no input pin of the cell");
        check_table(timing.cell_rise, arc + " cell_rise");
        check_table(timing.cell_fall, arc + " cell_fall");
        auto found = std::find_if(paths.begin(), paths.end(),
                                  [&](const EnablePath& path) { return path.input == timing.related_pin; });
        if (found == paths.end()) {
            paths.push_back({timing.related_pin});
            found = paths.end() - 1;
        }
        const liberty::Timing*& slot = enable ? found->enable : found->disable;
        if (slot) throw Error(arc + ": a second " + timing.type + " group from " + timing.related_pin);
        slot = &timing;
    }
    for (const auto& path : paths)
        if (!path.enable || !path.disable)
            throw Error("cell " + cell.name + ": " + path.input + " -> " + output.name + " has " +
                        (path.enable ? "an enable but no disable" : "a disable but no enable") + " group");
    return paths;
}

}  // namespace

std::string verilog_function(const liberty::Cell& cell, const liberty::Pin& output) {
    const std::string origin = "cell " + cell.name + ", pin " + output.name;
    return FunctionParser(output.function, cell, origin).parse();
}

std::string verilog_model(const liberty::Cell& cell) {
    if (!verilog_name(cell.name)) {
        throw Error("cell '" + cell.name + "': the name is not a plain Verilog identifier");
    }

    std::vector<const liberty::Pin*> outputs;
    std::string ports;
    std::string declarations;
    for (const auto& pin : cell.pins) {
        if (!verilog_name(pin.name)) {
            throw Error("cell " + cell.name + ": pin '" + pin.name + "' is not a plain Verilog identifier");
        }
        if (pin.direction != "input" && pin.direction != "output") {
            throw Error("cell " + cell.name + ": pin " + pin.name + " has direction '" + pin.direction
                        + "', which the model does not handle");
        }
        if (pin.direction == "output") {
            if (pin.function.empty()) {
                throw Error("cell " + cell.name + ": output " + pin.name + " has no function");
            }
            outputs.push_back(&pin);
        }
        ports += (ports.empty() ? "" : ", ") + pin.name;
        declarations += "    " + pin.direction + " " + pin.name + ";\n";
    }

    std::string assignments;
    std::string paths;
    for (const liberty::Pin* output : outputs) {
        if (output->three_state.empty()) {
            assignments += "    assign " + output->name + " = " + verilog_function(cell, *output) + ";\n";
        } else {
            const std::string origin = "cell " + cell.name + ", pin " + output->name + " three_state";
            assignments += "    assign " + output->name + " = " + FunctionParser(output->three_state, cell, origin).parse()
                           + " ? 1'bz : " + verilog_function(cell, *output) + ";\n";
        }
        for (const Path& path : output_paths(cell, *output)) {
            paths += "        (" + path.input + " => " + output->name + ") = (" + first_entry_ns(*path.rise)
                     + ", " + first_entry_ns(*path.fall) + ");\n";
        }
        // Verilog's six delays: 0 to 1, 1 to 0, 0 to z, z to 1, 1 to z, z to 0. An enable input
        // moves the output between 0 and 1 only through z, so those two take the enable's.
        for (const EnablePath& path : enable_paths(cell, *output)) {
            const std::string z1 = first_entry_ns(path.enable->cell_rise);
            const std::string z0 = first_entry_ns(path.enable->cell_fall);
            paths += "        (" + path.input + " => " + output->name + ") = (" + z1 + ", " + z0 + ", "
                     + first_entry_ns(path.disable->cell_rise) + ", " + z1 + ", "
                     + first_entry_ns(path.disable->cell_fall) + ", " + z0 + ");\n";
        }
    }

    std::string text = "`timescale 1ns/1ps\n\n";
    text += "module " + cell.name + " (" + ports + ");\n";
    text += declarations;
    if (!assignments.empty()) {
        text += "\n" + assignments;
    }
    if (!paths.empty()) {
        text += "\n    specify\n" + paths + "    endspecify\n";
    }
    text += "endmodule\n";
    return text;
}

void write_verilog_model(const std::filesystem::path& file, const liberty::Cell& cell) {
    write_text(file, verilog_model(cell));
}

}  // namespace farwire::verilog
