#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace farwire::spice {

using Values = std::map<std::string, std::string>;

// Fills every ${name} in text. A name with no value is an Error naming source and line.
std::string render(const std::string& text, const Values& values, const std::string& source);

// Reads a template (decks/NAME.sp) and renders it. A template cut short is an Error naming the
// template and line: inside a placeholder, in the middle of a line (no final newline), a deck
// without its .endc or .end, or a deck cut before its first dot statement (title and element
// lines only, or title and placeholders only).
std::string render_file(const std::filesystem::path& path, const Values& values);

}  // namespace farwire::spice
