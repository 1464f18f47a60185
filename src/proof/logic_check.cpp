#include "proof/logic_check.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <regex>
#include <sstream>

#include "char/jobs.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "proof/lane_power.hpp"
#include "spice/render.hpp"
#include "spice/stop.hpp"

namespace farwire::proof {

using characterise::Function;
using characterise::State;
using characterise::every_state;
using characterise::state_text;
using characterise::supply_sources;

namespace fs = std::filesystem;

namespace {

// Held after each change of the inputs, so that every specify delay of a model has run out
constexpr int hold_ns = 1000;

const char* const high_node = "farwire_high";

bool plain_name(const std::string& name) {
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
    return std::all_of(name.begin(), name.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

std::string quoted(const std::string& text) {
    std::string out = "'";
    for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

std::string trimmed(std::string text) {
    while (!text.empty() && text.back() == '\n') text.pop_back();
    return text;
}

std::string pins_text(const std::vector<std::string>& pins) {
    std::string text;
    for (const auto& pin : pins) text += (text.empty() ? "" : " ") + pin;
    return text;
}

// The status of a finished command, as a phrase
std::string how_it_ended(int status) {
    if (status == -1) return "could not be started";
    if (WIFEXITED(status)) {
        const int code = WEXITSTATUS(status);
        if (code == 127) return "was not found";
        return code > 128 ? "died on signal " + std::to_string(code - 128) : "exited with " + std::to_string(code);
    }
    if (WIFSIGNALED(status)) return "died on signal " + std::to_string(WTERMSIG(status));
    return "did not finish";
}

// The first line of a log that says what went wrong, or its first line
std::string first_line(const fs::path& log) {
    std::error_code error;
    if (!fs::is_regular_file(log, error)) return "(no log)";
    std::istringstream in(read_text(log));
    std::string first;
    for (std::string line; std::getline(in, line);) {
        if (line.empty()) continue;
        if (first.empty()) first = line;
        std::string folded = line;
        std::transform(folded.begin(), folded.end(), folded.begin(), [](unsigned char c) { return std::tolower(c); });
        if (folded.find("error") != std::string::npos || folded.find("unknown") != std::string::npos) return line;
    }
    return first.empty() ? "(empty log)" : first;
}

void run_tool(const std::string& tool, const std::string& command, const fs::path& folder, const fs::path& log) {
    const int status = spice::run_shell("cd " + quoted(folder.string()) + " && " + command);
    if (spice::stop_requested())
        throw spice::Stopped(spice::stop_signal(), tool + " run in " + folder.string() + " stopped, its output not read");
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error(log.string() + ": " + tool + " " + how_it_ended(status) + ": " + first_line(log));
}

// A point's voltage from whichever of its two values keeps more digits
double voltage(const spice::Measures& values, double vdd, const std::string& point, std::size_t output) {
    const double value = values.at(point + std::to_string(output));
    return value < vdd / 2 ? value : vdd - values.at(point + "b" + std::to_string(output));
}

}  // namespace

std::string drive_text(Drive drive) {
    switch (drive) {
        case Drive::low: return "0";
        case Drive::high: return "1";
        case Drive::floating: return "z";
        case Drive::unknown: break;
    }
    return "x";
}

Drive drive_of(double pulled_up, double pulled_down, double vdd, const std::string& where) {
    const double margin = 0.1 * vdd;
    const auto near = [&](double value, double rail) { return std::fabs(value - rail) <= margin; };
    if (near(pulled_up, vdd) && near(pulled_down, vdd)) return Drive::high;
    if (near(pulled_up, 0) && near(pulled_down, 0)) return Drive::low;
    if (near(pulled_up, vdd) && near(pulled_down, 0)) return Drive::floating;
    throw Error(where + ": " + number_text(pulled_up) + " V pulled up and " + number_text(pulled_down) +
                " V pulled down, neither driven to one rail nor following both pulls within " +
                number_text(margin) + " V");
}

LogicCell logic_cell(const Kit& kit, const liberty::Cell& cell, const fs::path& library_dir, const Corner& corner,
                     const fs::path& liberty_file) {
    LogicCell logic;
    logic.name = cell.name;
    logic.origin = liberty_file.string();
    const std::string where = logic.origin + ": cell " + cell.name;

    // pins and functions
    for (const auto& pin : cell.pins) {
        if (!plain_name(pin.name)) throw Error(where + ": pin '" + pin.name + "' is not a plain name");
        if (pin.direction == "input") {
            logic.inputs.push_back(pin.name);
        } else if (pin.direction == "output") {
            if (pin.function.empty()) throw Error(where + ": output " + pin.name + " has no function");
            logic.outputs.push_back(pin.name);
            logic.functions.push_back(pin.function);
            logic.three_states.push_back(pin.three_state);
        } else {
            throw Error(where + ": pin " + pin.name + " has direction '" + pin.direction +
                        "', which the logic check does not drive");
        }
    }
    if (logic.outputs.empty()) throw Error(where + ": no output pin");
    if (logic.inputs.size() > 8)
        throw Error(where + ": " + std::to_string(logic.inputs.size()) + " inputs, more than the 8 the logic check runs");
    for (std::size_t k = 0; k < logic.outputs.size(); ++k) {
        for (const auto& [text, what] : {std::pair{logic.functions[k], "function"}, {logic.three_states[k], "three_state"}}) {
            if (text.empty()) continue;
            try {
                Function(text, logic.inputs);
            } catch (const Error& failure) {
                throw Error(where + ", pin " + logic.outputs[k] + " " + what + ": " + failure.what());
            }
        }
    }

    // netlist ports against pins and supplies
    const fs::path netlist = library_dir / "netlists" / corner.name / (cell.name + ".sp");
    logic.netlist = read_text(netlist);
    logic.ports = subckt_ports(logic.netlist, netlist.string(), cell.name);
    for (const auto& port : logic.ports) {
        const bool pin = std::find(logic.inputs.begin(), logic.inputs.end(), port) != logic.inputs.end() ||
                         std::find(logic.outputs.begin(), logic.outputs.end(), port) != logic.outputs.end();
        const bool supply = std::find(kit.supplies.begin(), kit.supplies.end(), port) != kit.supplies.end();
        if (!pin && !supply)
            throw Error(netlist.string() + ": port " + port + " of " + cell.name + " is neither a pin of " + where +
                        " nor a supply of " + kit.name);
        if (port == high_node) throw Error(netlist.string() + ": port " + port + " of " + cell.name + " is a name the deck uses");
    }
    for (const auto& pins : {logic.inputs, logic.outputs})
        for (const auto& pin : pins)
            if (std::find(logic.ports.begin(), logic.ports.end(), pin) == logic.ports.end())
                throw Error(netlist.string() + ": pin " + pin + " of " + cell.name + " is no port of its subckt");

    logic.model = library_dir / "verilog" / (cell.name + ".v");
    std::error_code error;
    if (!fs::is_regular_file(logic.model, error)) throw Error(logic.model.string() + ": no such file");
    return logic;
}

std::vector<State> logic_states(const LogicCell& cell) {
    return every_state(cell.inputs);
}

std::vector<Drive> liberty_drives(const LogicCell& cell, const State& state) {
    std::vector<Drive> drives;
    for (std::size_t k = 0; k < cell.outputs.size(); ++k) {
        if (!cell.three_states[k].empty() && Function(cell.three_states[k], cell.inputs)(state)) {
            drives.push_back(Drive::floating);
            continue;
        }
        drives.push_back(Function(cell.functions[k], cell.inputs)(state) ? Drive::high : Drive::low);
    }
    return drives;
}

spice::Job logic_job(const Kit& kit, const LogicCell& cell, const std::string& job_name, const std::string& corner_text,
                     const fs::path& decks) {
    // A pull that is off stays in as 1e15 ohm, since alter cannot take an element out.
    const std::string open = "1e15";
    const std::string pull = number_text(logic_pull_ohm);

    // Inputs follow the deck's own supply with a gain of 0 or 1, so a header's vdd sets every level.
    std::string inputs, pulls;
    for (const auto& input : cell.inputs) inputs += "ein_" + input + " " + input + " 0 " + high_node + " 0 0\n";
    for (const auto& output : cell.outputs) {
        pulls += "rup_" + output + " " + output + " " + high_node + " " + pull + "\n";
        pulls += "rdown_" + output + " " + output + " 0 " + open + "\n";
    }

    // each state, pulled up and then down
    std::string points;
    std::vector<std::string> expected{"high"};
    const auto states = logic_states(cell);
    for (std::size_t k = 0; k < states.size(); ++k) {
        for (const bool up : {true, false}) {
            const std::string name = "s" + std::to_string(k) + (up ? "u" : "d");
            std::string levels;
            for (const auto& [pin, level] : states[k])
                levels += "alter @ein_" + pin + "[gain] = " + (level ? "1" : "0") + "\n";
            for (const auto& output : cell.outputs) {
                levels += "alter @rup_" + output + "[resistance] = " + (up ? pull : open) + "\n";
                levels += "alter @rdown_" + output + "[resistance] = " + (up ? open : pull) + "\n";
            }
            std::string reads;
            if (k == 0 && up) {
                reads += std::string("let high = v(") + high_node + ")\n";
                reads += "echo \"farwire: high = $&high\"\n";
            }
            // Echo keeps six digits, so each point also prints the output's distance below the supply
            // as s<k>ub<j> or s<k>db<j>, which holds the digits of a voltage near vdd.
            for (std::size_t j = 0; j < cell.outputs.size(); ++j) {
                const std::string value = name + std::to_string(j);
                const std::string below = name + "b" + std::to_string(j);
                reads += "let " + value + " = v(" + cell.outputs[j] + ")\n";
                reads += "echo \"farwire: " + value + " = $&" + value + "\"\n";
                reads += "let " + below + " = v(" + high_node + ") - v(" + cell.outputs[j] + ")\n";
                reads += "echo \"farwire: " + below + " = $&" + below + "\"\n";
                expected.push_back(value);
                expected.push_back(below);
            }
            points += spice::render_file(decks / "logic_point.sp", {{"name", name},
                                                                     {"state", state_text(states[k])},
                                                                     {"direction", up ? "up" : "down"},
                                                                     {"levels", trimmed(levels)},
                                                                     {"reads", trimmed(reads)}});
        }
    }

    spice::Job job;
    job.name = job_name;
    job.deck = spice::render_file(decks / "logic.sp", {{"cell", cell.name},
                                                       {"pull", pull},
                                                       {"corner", corner_text},
                                                       {"netlist", cell.netlist},
                                                       {"supplies", supply_sources(kit)},
                                                       {"inputs", inputs},
                                                       {"pulls", pulls},
                                                       {"ports", pins_text(cell.ports)},
                                                       {"points", points}});
    job.expected = expected;
    set_up_run(kit, job);
    return job;
}

std::string logic_testbench(const LogicCell& cell) {
    std::ostringstream out;
    out << "`timescale 1ns/1ps\n\nmodule farwire_logic;\n";
    for (const auto& input : cell.inputs) out << "    reg " << input << ";\n";
    for (const auto& output : cell.outputs) out << "    wire " << output << ";\n";
    std::string connections;
    for (const auto& pins : {cell.inputs, cell.outputs})
        for (const auto& pin : pins) connections += (connections.empty() ? "" : ", ") + ("." + pin + "(" + pin + ")");
    out << "\n    " << cell.name << " dut (" << connections << ");\n\n    initial begin\n";
    const auto states = logic_states(cell);
    for (std::size_t k = 0; k < states.size(); ++k) {
        out << "       ";
        for (const auto& [pin, level] : states[k]) out << " " << pin << " = 1'b" << (level ? "1" : "0") << ";";
        out << "\n        #" << hold_ns << ";\n";
        for (const auto& output : cell.outputs)
            out << "        $display(\"farwire: " << k << " " << output << " %b\", " << output << ");\n";
    }
    out << "    end\nendmodule\n";
    return out.str();
}

std::vector<std::vector<Drive>> read_verilog_drives(const std::string& output, const LogicCell& cell,
                                                    const std::string& source) {
    const std::size_t count = logic_states(cell).size();
    std::vector<std::vector<Drive>> drives(count, std::vector<Drive>(cell.outputs.size(), Drive::unknown));
    std::vector<std::vector<bool>> seen(count, std::vector<bool>(cell.outputs.size(), false));
    static const std::regex pattern(R"(farwire: (\d+) (\S+) ([01zxZX]))");

    std::istringstream in(output);
    int line_number = 0;
    for (std::string line; std::getline(in, line);) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty()) continue;
        std::smatch match;
        if (!std::regex_match(line, match, pattern))
            throw Error(at_line(source, line_number) + ": '" + line + "' is no line of the testbench");
        const std::size_t state = std::stoul(match[1].str());
        const auto found = std::find(cell.outputs.begin(), cell.outputs.end(), match[2].str());
        if (state >= count || found == cell.outputs.end())
            throw Error(at_line(source, line_number) + ": '" + line + "' names no state and output of " + cell.name);
        const std::size_t j = static_cast<std::size_t>(found - cell.outputs.begin());
        if (seen[state][j]) throw Error(at_line(source, line_number) + ": a second line for state " + match[1].str() +
                                        " of " + match[2].str());
        seen[state][j] = true;
        const char level = static_cast<char>(std::tolower(static_cast<unsigned char>(match[3].str()[0])));
        drives[state][j] = level == '0' ? Drive::low : level == '1' ? Drive::high : level == 'z' ? Drive::floating
                                                                                                  : Drive::unknown;
    }
    for (std::size_t state = 0; state < count; ++state)
        for (std::size_t j = 0; j < cell.outputs.size(); ++j)
            if (!seen[state][j])
                throw Error(source + ": no line for state " + std::to_string(state) + " (" +
                            state_text(logic_states(cell)[state]) + ") of " + cell.outputs[j]);
    return drives;
}

std::vector<std::vector<Drive>> verilog_drives(const LogicCell& cell, const fs::path& folder) {
    fs::create_directories(folder);
    write_text(folder / "testbench.v", logic_testbench(cell));
    run_tool("iverilog",
             "iverilog -g2005 -gspecify -o logic.vvp testbench.v " + quoted(fs::absolute(cell.model).string()) +
                 " >iverilog.log 2>&1 </dev/null",
             folder, folder / "iverilog.log");
    run_tool("vvp", "vvp -n logic.vvp >vvp.out 2>vvp.log </dev/null", folder, folder / "vvp.log");
    const fs::path output = folder / "vvp.out";
    return read_verilog_drives(read_text(output), cell, output.string());
}

LogicCheck check_logic(const Kit& kit, const Corner& corner, const liberty::Library& library,
                       const fs::path& liberty_file, const fs::path& library_dir, const std::string& corner_text,
                       const fs::path& decks, const spice::PoolOptions& pool, const fs::path& work) {
    if (library.cells.empty()) throw Error(liberty_file.string() + ": no cell to check");

    // every file first, so that a missing one stops the check before any run
    std::vector<LogicCell> cells;
    for (const auto& cell : library.cells) cells.push_back(logic_cell(kit, cell, library_dir, corner, liberty_file));

    std::vector<std::vector<std::vector<Drive>>> models;
    for (const auto& cell : cells) models.push_back(verilog_drives(cell, work / "verilog" / cell.name));

    std::vector<spice::Job> jobs;
    for (const auto& cell : cells) jobs.push_back(logic_job(kit, cell, "logic_" + cell.name, corner_text, decks));
    const auto results = spice::run_jobs(jobs, pool);

    LogicCheck check;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const LogicCell& cell = cells[c];
        const auto& values = results[c].values;
        check.runs += 1;
        check.cached += results[c].cached ? 1 : 0;
        const double vdd = values.at("high");
        if (!(vdd > 0)) throw Error(jobs[c].name + ": supply " + number_text(vdd) + " V is not positive");
        if (check.vdd == 0) check.vdd = vdd;
        if (std::fabs(vdd - check.vdd) > 1e-9 * check.vdd)
            throw Error(jobs[c].name + ": supply " + number_text(vdd) + " V where the other decks had " +
                        number_text(check.vdd) + " V");

        const auto states = logic_states(cell);
        for (std::size_t k = 0; k < states.size(); ++k) {
            StateCheck row;
            row.cell = cell.name;
            row.state = states[k];
            const auto expected = liberty_drives(cell, states[k]);
            for (std::size_t j = 0; j < cell.outputs.size(); ++j) {
                OutputCheck output;
                output.output = cell.outputs[j];
                output.pulled_up = voltage(values, vdd, "s" + std::to_string(k) + "u", j);
                output.pulled_down = voltage(values, vdd, "s" + std::to_string(k) + "d", j);
                output.transistors = drive_of(output.pulled_up, output.pulled_down, vdd,
                                              jobs[c].name + ": " + cell.name + " " + state_text(states[k]) + ", " +
                                                  cell.outputs[j]);
                output.liberty = expected[j];
                output.verilog = models[c][k][j];
                row.liberty_differs = row.liberty_differs || output.liberty != output.transistors;
                row.verilog_differs = row.verilog_differs || output.verilog != output.transistors;
                row.outputs.push_back(output);
            }
            check.liberty_disagreements += row.liberty_differs ? 1 : 0;
            check.verilog_disagreements += row.verilog_differs ? 1 : 0;
            check.states.push_back(row);
        }
    }
    return check;
}

}  // namespace farwire::proof
