#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/library.hpp"
#include "liberty/reader.hpp"

namespace farwire::liberty {

// Reading stops at the line of the first `cell (`, so no table of a kit's file is ever read.
// Without default_operating_conditions the header must hold exactly one operating_conditions
// group, and that one is taken.
Header read_header(const std::filesystem::path& lib);

// Parsed library group; header.source is left empty
Header header_of(const syntax::Statement& library, const std::string& file);

// Attributes kept in Header::attributes. read_header keeps them in file order rather than
// this one, and capacitive_load_unit is kept as the text inside its parentheses.
const std::vector<std::string>& header_attribute_names();

// Unit text to SI, quoted or not: "1ns" with base "s" gives 1e-9, "1kohm" with "ohm" 1e3.
// capacitance_unit_value takes the text inside capacitive_load_unit's parentheses, such as
// `1,pf` or `1.0000000000, "pf"`. Both return NaN, not an Error, for text that is no such
// unit.
double unit_value(const std::string& text, const std::string& base);
double capacitance_unit_value(const std::string& text);

}  // namespace farwire::liberty
