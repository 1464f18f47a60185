#pragma once

#include <filesystem>
#include <string>

#include "liberty/library.hpp"

namespace farwire::liberty {

// SI to header units
double in_time_unit(double seconds, const Header& header);
double in_capacitance_unit(double farads, const Header& header);
double in_voltage_unit(double volts, const Header& header);

// The header's attributes are written back as stored and in their order. Where the header
// lacks them, delay_model is added first and default_operating_conditions last, so text read
// back with read_library and written again comes out the same. Each table size gets one
// lu_table_template farwire_RxC with no index of its own.
//
// The header's stored attributes must state its numbers, pg_pins must be in the voltage_map,
// and tables must be rectangular, finite and strictly increasing, with loads above zero and
// transitions not below it. Anything else is an Error, and a bad table names its cell, pin
// and table.
std::string liberty_text(const Library& library);

// A failed write leaves an existing file as it was
void write_library(const std::filesystem::path& file, const Library& library);

}  // namespace farwire::liberty
