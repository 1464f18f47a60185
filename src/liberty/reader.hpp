#pragma once

#include <filesystem>
#include <istream>
#include <string>
#include <vector>

#include "liberty/library.hpp"

namespace farwire::liberty {

// Liberty syntax shared by read_header and read_library. A semicolon missing at the end of a
// line and a stray one between statements are both accepted, as some kits' files leave
// semicolons off.
namespace syntax {

struct Value {
    std::string text;                   // without the quotes of a string
    bool quoted = false;
    int line = 0;
};

struct Statement {
    enum class Kind { simple, complex, group };
    Kind kind = Kind::simple;
    std::string name;
    int line = 0;                       // the line of the name
    // simple: one value, several words on its line joined as written; otherwise the arguments
    std::vector<Value> values;
    // After the colon or inside the parentheses, as written; later lines join with one space
    std::string raw;
    std::vector<Statement> body;        // groups only
};

// With stop_at_first_cell no line after the library's first `cell (` is read, and the group
// returned holds only what stands above that cell.
Statement parse(std::istream& in, const std::string& file, bool stop_at_first_cell);

// Children of that name, in file order
std::vector<const Statement*> all_of(const Statement& group, const std::string& name);

// nullptr where absent; a second one is an Error
const Statement* one_of(const Statement& group, const std::string& name, const std::string& file);

// Quoted or bare; what names the number in an Error
double number(const Value& value, const std::string& file, const std::string& what);

// Quoted list such as "0.01, 0.02, 0.05", split at commas or blanks
std::vector<double> numbers(const Value& value, const std::string& file, const std::string& what);

}  // namespace syntax

// Reads back what write_library wrote, in SI units. The header comes from the library's own
// attributes, read as read_header reads a kit's file, and header.voltage_map equals the
// library's voltage_map. A pin without related_power_pin or related_ground_pin gets an empty
// name rather than the VPWR and VGND defaults. Well-formed statements it does not know are
// skipped. Energies are read in capacitive_load_unit times voltage_unit squared, leakage in
// leakage_power_unit, and cell_leakage_power must be the mean of the cell's leakage_power
// values. A table that is ragged or not indexed as write_library indexes it (input_net_transition
// and total_output_net_capacitance for timing, input_transition_time and
// total_output_net_capacitance for an output pin's power, input_transition_time alone for an
// input pin's) is an Error naming file:line. The scalar 0 transitions of a three_state_disable
// group are read as no table.
Library read_library(const std::filesystem::path& file);

// The one Liberty file of a folder such as build/KIT/NAME/lib/CORNER; none or several is an Error
std::filesystem::path library_file(const std::filesystem::path& folder);

// A cell of the library by name, or an Error naming the library
const Cell& cell_named(const Library& library, const std::string& name);

}  // namespace farwire::liberty
