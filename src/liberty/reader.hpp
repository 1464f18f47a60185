#pragma once

#include <filesystem>
#include <istream>
#include <string>
#include <vector>

#include "liberty/library.hpp"

namespace farwire::liberty {

// The Liberty syntax that read_header and read_library share: groups `name (args) { ... }`,
// simple attributes `name : value ;`, complex attributes `name (args) ;`, quoted strings,
// backslash line continuations and /* comments */. A semicolon may be left off at the end of
// a line, and a stray semicolon between statements is allowed, as in the kits' files.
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
    // simple: the one value (several words on one line are joined as written);
    // complex and group: the arguments between the commas.
    std::vector<Value> values;
    // The text after the colon, or inside the parentheses, as the file writes it on one line
    // (tokens on later lines are joined by one space).
    std::string raw;
    std::vector<Statement> body;        // groups only
};

// The one `library (...) { ... }` group of the text. With stop_at_first_cell the parser stops
// at the first `cell (` directly inside the library and reads no line after it; the group
// then holds every statement above that cell. Anything unparsable is an Error naming
// file:line.
Statement parse(std::istream& in, const std::string& file, bool stop_at_first_cell);

// The statements of a group with this name, in file order.
std::vector<const Statement*> all_of(const Statement& group, const std::string& name);

// The one statement of this name, or nullptr; a second one is an Error naming file:line.
const Statement* one_of(const Statement& group, const std::string& name, const std::string& file);

// A number as Liberty writes it (quoted or not); anything else is an Error naming
// file:line and saying what the number was for.
double number(const Value& value, const std::string& file, const std::string& what);

// The numbers of a quoted list such as "0.01, 0.02, 0.05" (commas or blanks between them).
std::vector<double> numbers(const Value& value, const std::string& file, const std::string& what);

}  // namespace syntax

// Rebuilds a Library from a file that write_library wrote, in SI units again. The header is
// read from the library's own attributes exactly as read_header reads a kit's file (so
// header.source is this file and header.voltage_map equals the library's voltage_map).
// Pins without related_power_pin or related_ground_pin get an empty name. Statements it does
// not know are skipped when they are well formed; anything unparsable, and any table that is
// not rectangular or not indexed by input_net_transition and total_output_net_capacitance, is
// an Error naming file:line.
Library read_library(const std::filesystem::path& file);

}  // namespace farwire::liberty
