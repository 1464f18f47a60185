#pragma once

#include <string>

namespace farwire::report {

std::string fixed(double value, int digits);   // "%.*f"
std::string signed_pct(double value);          // "+4.93%"
std::string trimmed(double value);             // four significant digits

}  // namespace farwire::report
