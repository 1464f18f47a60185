#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/library.hpp"
#include "liberty/reader.hpp"

namespace farwire::liberty {

// The header of a kit's shipped Liberty file: everything above its first `cell (` group. The
// file is read a line at a time and no line after that cell's opening is read, so no table
// of the file is ever read.
//
// Required: delay_model where present must be table_lookup; time_unit, voltage_unit,
// current_unit, leakage_power_unit, pulling_resistance_unit, capacitive_load_unit, the four
// *_threshold_pct_* and four slew_*_threshold_pct_* attributes, slew_derate_from_library,
// nom_process, nom_temperature, nom_voltage, and the operating conditions: the group that
// default_operating_conditions names, or else the only operating_conditions group. A missing
// one is an Error naming the file; an unparsable value is an Error naming file:line.
Header read_header(const std::filesystem::path& lib);

// The same reading of the statements of a parsed library group (read_library uses it on
// our own files). Leaves header.source empty.
Header header_of(const syntax::Statement& library, const std::string& file);

// The names kept in Header::attributes, in the order of this list where a Header is made
// by hand; read_header keeps them in file order. capacitive_load_unit is the one complex
// attribute: its text is what stands inside the parentheses.
const std::vector<std::string>& header_attribute_names();

// A unit as the header's attribute text writes it, quoted or not, in SI: "1ns" -> 1e-9 s,
// "1V" -> 1 V, "1uA" -> 1e-6 A, "1pW" -> 1e-12 W, "1kohm" -> 1e3 ohm; base is "s", "V",
// "A", "W" or "ohm". capacitance_unit_value reads the text inside capacitive_load_unit's
// parentheses: `1,pf` or `1.0000000000, "pf"` -> 1e-12 F. Both return NaN for text that is
// no such unit.
double unit_value(const std::string& text, const std::string& base);
double capacitance_unit_value(const std::string& text);

}  // namespace farwire::liberty
