#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace farwire::spice {

using Values = std::map<std::string, std::string>;

// Fills every ${name} in text. A name with no value is an Error naming source and line.
std::string render(const std::string& text, const Values& values, const std::string& source);

// Reads a template (decks/NAME.sp) and renders it. A template cut short (inside a placeholder,
// or a deck without its .endc or .end) is an Error naming the template and line.
std::string render_file(const std::filesystem::path& path, const Values& values);

}  // namespace farwire::spice
