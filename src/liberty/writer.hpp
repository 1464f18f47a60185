#pragma once

#include <filesystem>
#include <string>

#include "liberty/library.hpp"

namespace farwire::liberty {

// The one place each where an SI quantity becomes a number in the header's unit.
double in_time_unit(double seconds, const Header& header);
double in_capacitance_unit(double farads, const Header& header);
double in_voltage_unit(double volts, const Header& header);

// The Liberty text of a library: `library (NAME) {`, delay_model : table_lookup unless the
// header's attributes state it, the header's attributes as stored and in their order
// (capacitive_load_unit in its complex form, default_operating_conditions in its place),
// default_operating_conditions naming the header's conditions as the last attribute where the
// header stores none, one operating_conditions group from the header, the library's
// voltage_map lines, one lu_table_template farwire_RxC for each table size (R input
// transitions by C loads, no index of its own) and the cells. Reading the text back with
// read_library gives the same attributes in the same order (plus that added
// default_operating_conditions), and writing those again gives the same text.
//
// Everything is checked before a line is written, and a failure is an Error: the header's
// unit, threshold, derate and nom_* attributes must all be stored and must state the
// header's numbers; every table must be rectangular and finite with strictly increasing
// indexes, transitions not negative and loads positive (the Error names cell, pin and table);
// pg_pins must be in the voltage_map and related pins must name the cell's pins.
std::string liberty_text(const Library& library);

// liberty_text written through write_text: a failure leaves an old file as it was.
void write_library(const std::filesystem::path& file, const Library& library);

}  // namespace farwire::liberty
