#pragma once

#include <stdexcept>
#include <string>

namespace farwire {

// A failure to measure: a failed run, a missing file or an unparsed line.
// The message names the file (and line, where there is one).
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

inline std::string at_line(const std::string& file, int line) {
    return file + ":" + std::to_string(line);
}

}  // namespace farwire
