#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "char/logic.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "spice/pool.hpp"

namespace farwire::proof {

// What an output does in one input state. A Verilog model may also give x, which matches nothing.
enum class Drive { low, high, floating, unknown };

// "0", "1", "z" or "x"
std::string drive_text(Drive drive);

// Each output is pulled through this resistor to vdd and then to ground. At tt_025C_1v80 an on
// ebufn_2 behind a lane's 2.6 kohm line moves it by 0.7% of the swing, and an off one leaks
// about 10 pA where 180 nA would be needed to move it by 10%.
constexpr double logic_pull_ohm = 1e6;

// The output's drive from its voltage pulled up and pulled down: driven where both lie within
// 10% of the swing from the same rail, floating where each lies that close to its own pull.
// Anything else is an Error naming where.
Drive drive_of(double pulled_up, double pulled_down, double vdd, const std::string& where);

// A cell of a written library, with the netlist it was simulated from and its Verilog model
struct LogicCell {
    std::string name;
    std::vector<std::string> inputs;        // Liberty order, the first lowest in a state's number
    std::vector<std::string> outputs;
    std::vector<std::string> functions;     // of each output
    std::vector<std::string> three_states;  // of each output, empty where it never floats
    std::vector<std::string> ports;         // subckt order
    std::string netlist;
    std::filesystem::path model;
    std::string origin;                     // the Liberty file, for errors
};

// The cell's pins from the Liberty, its netlist from DIR/netlists/CORNER/CELL.sp and its model
// DIR/verilog/CELL.v. A missing file, a pin that is no port of the subckt, or a port that is
// neither a pin nor a supply of the kit is an Error.
LogicCell logic_cell(const Kit& kit, const liberty::Cell& cell, const std::filesystem::path& library_dir,
                     const Corner& corner, const std::filesystem::path& liberty_file);

// Every state of the inputs, numbered as every_state numbers them
std::vector<characterise::State> logic_states(const LogicCell& cell);

// What the Liberty says of each output in a state
std::vector<Drive> liberty_drives(const LogicCell& cell, const characterise::State& state);

// Two DC points per state, printing the supply as high and output j's voltage in state k as
// s<k>u<j> (pulled up) and s<k>d<j> (pulled down)
spice::Job logic_job(const Kit& kit, const LogicCell& cell, const std::string& job_name, const std::string& corner_text,
                     const std::filesystem::path& decks);

// The testbench holds each state for 1 us and prints "farwire: STATE OUTPUT LEVEL".
std::string logic_testbench(const LogicCell& cell);

// vvp's output, as drives[state][output]. A line of another form, a second line of one
// state and output, or a missing one is an Error naming source (and line).
std::vector<std::vector<Drive>> read_verilog_drives(const std::string& output, const LogicCell& cell,
                                                    const std::string& source);

// Compiles the model with the testbench in folder and runs it. A failed iverilog or vvp is an
// Error naming its log.
std::vector<std::vector<Drive>> verilog_drives(const LogicCell& cell, const std::filesystem::path& folder);

struct OutputCheck {
    std::string output;
    double pulled_up = 0;               // V
    double pulled_down = 0;
    Drive transistors = Drive::unknown;
    Drive liberty = Drive::unknown;
    Drive verilog = Drive::unknown;
};

struct StateCheck {
    std::string cell;
    characterise::State state;
    std::vector<OutputCheck> outputs;
    bool liberty_differs = false;
    bool verilog_differs = false;
};

struct LogicCheck {
    std::vector<StateCheck> states;
    int liberty_disagreements = 0;      // states in which an output differs
    int verilog_disagreements = 0;
    double vdd = 0;                     // as the decks measured it
    int runs = 0;
    int cached = 0;
};

// Every cell of the library in every input state: the transistors against the Liberty and
// against the Verilog model. Icarus runs in work/verilog/CELL.
LogicCheck check_logic(const Kit& kit, const Corner& corner, const liberty::Library& library,
                       const std::filesystem::path& liberty_file, const std::filesystem::path& library_dir,
                       const std::string& corner_text, const std::filesystem::path& decks,
                       const spice::PoolOptions& pool, const std::filesystem::path& work);

}  // namespace farwire::proof
