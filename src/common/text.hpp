#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace farwire {

// Whole file as bytes; a file that cannot be read is an Error naming it.
std::string read_text(const std::filesystem::path& file);

// Writes a whole file through a scratch copy and a rename, so a failed write leaves the
// old file as it was.
void write_text(const std::filesystem::path& file, const std::string& text);

// ASCII lower case, for SPICE keywords
std::string lowercase(std::string text);

// A number with eight significant digits, as summaries and decks print it
std::string number_text(double value);

// Expands $NAME and ${NAME}, taking NAME from `given` first and then from the process
// environment. A name set in neither is an Error naming origin.
std::string expand_variables(const std::string& text, const std::string& origin,
                             const std::map<std::string, std::string>& given = {});

}  // namespace farwire
