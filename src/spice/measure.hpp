#pragma once

#include <map>
#include <string>
#include <vector>

namespace farwire::spice {

using Measures = std::map<std::string, double>;

// Decks print each result as a line "farwire: NAME = VALUE". parse_measures reads an
// ngspice log and returns exactly the expected names. A missing name, a value that is
// not a finite number, a garbled farwire line, a failed meas or any other line of ngspice
// that begins with "Error" is an Error naming deck.
Measures parse_measures(const std::string& log, const std::vector<std::string>& expected,
                        const std::string& deck);

// The same lines as the cache stores them ("NAME = VALUE", one a line).
std::string format_measures(const Measures& values);
Measures parse_cached(const std::string& text, const std::string& source);

}  // namespace farwire::spice
