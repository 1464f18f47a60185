#pragma once

#include <filesystem>
#include <string>

#include "liberty/library.hpp"

namespace farwire::liberty {

// SI to header units
double in_time_unit(double seconds, const Header& header);
double in_capacitance_unit(double farads, const Header& header);
double in_voltage_unit(double volts, const Header& header);

// Liberty states no energy unit; OpenSTA reads internal power in capacitive_load_unit times
// voltage_unit squared, which is pJ for a pF and V header.
double in_energy_unit(double joules, const Header& header);
double in_leakage_unit(double watts, const Header& header);

// The header's attributes are written back as stored and in their order. Where the header
// lacks them, delay_model is added first and default_operating_conditions last, so text read
// back with read_library and written again comes out the same. Each timing table size gets one
// lu_table_template farwire_RxC, each power table size one power_lut_template farwire_power_RxC
// or, for hidden power, farwire_power_R, none with an index of its own. cell_leakage_power is
// the mean of the cell's leakage states.
//
// The header's stored attributes must state its numbers, pg_pins must be in the voltage_map,
// and tables must be rectangular, finite and strictly increasing, with loads above zero and
// transitions not below it. An output pin's internal power is related to an input and indexed
// by transition and load; an input pin's has no related_pin and is indexed by transition alone.
// A when or three_state must parse and may name only the cell's pins. A three-state output
// needs its capacitance with the driver off, and its three_state_disable groups have no
// transition tables; their transitions are written as scalar 0, because OpenSTA warns about a
// delay arc without them. Energies may be negative, because a falling output's
// internal energy has the C VDD^2 / 2 given back by the load taken off. Leakage may not. Anything
// else is an Error, and a bad table names its cell, pin and table.
std::string liberty_text(const Library& library);

// A failed write leaves an existing file as it was
void write_library(const std::filesystem::path& file, const Library& library);

}  // namespace farwire::liberty
