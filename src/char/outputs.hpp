#pragma once

#include <filesystem>
#include <set>
#include <string>

#include <toml++/toml.hpp>

#include "char/characterise.hpp"

namespace farwire::characterise {

// A run's summary, char_CORNER.toml; a file that does not parse is an Error naming its line
toml::table read_summary(const std::filesystem::path& path);

// Summaries written before the status key are finished results.
bool finished(const toml::table& summary);

// A TOML basic string with its quotes
std::string toml_quoted(const std::string& text);

// Cells of the finished results in an output folder, from every char_CORNER.toml that
// says so. A summary that cannot be read is an Error naming it.
std::set<std::string> written_cells(const std::filesystem::path& out_dir);

// Writes the corner's result into a staging folder and swaps it in whole: lib/CORNER,
// netlists/CORNER, the Verilog of its cells and char_CORNER.toml. Verilog of cells that no
// finished result of the folder holds is removed. A result with no cell is an Error, and
// nothing is written then.
void write_outputs(const Kit& kit, const Corner& corner, const wire::PerLength& wire, const Result& result,
                   const Options& options);

// Marks a run that did not finish. The corner's earlier result is moved whole into
// earlier/CORNER, so that no file of it looks like this run's, and char_CORNER.toml says
// that the run failed, with its error. Returns where the earlier result now stands, or an
// empty path when there was none.
std::filesystem::path record_failure(const Kit& kit, const Corner& corner, const Options& options,
                                     const std::string& error);

}  // namespace farwire::characterise
