#pragma once

#include <filesystem>
#include <string>

#include "liberty/library.hpp"

namespace farwire::verilog {

// A behavioural model of one cell for Icarus (-gspecify) and signoff: the output functions
// as continuous assignments and one specify path for each input that an output's timing
// groups name, at the first entry of cell_rise and cell_fall. A function, pin or table the
// model cannot express is an Error naming the cell.
std::string verilog_model(const liberty::Cell& cell);

void write_verilog_model(const std::filesystem::path& file, const liberty::Cell& cell);

// The output's Liberty function as a Verilog expression over the cell's inputs.
std::string verilog_function(const liberty::Cell& cell, const liberty::Pin& output);

}  // namespace farwire::verilog
