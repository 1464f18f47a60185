#include "report/format.hpp"

#include <cstdio>

namespace farwire::report {

std::string fixed(double value, int digits) {
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string signed_pct(double value) {
    char text[48];
    std::snprintf(text, sizeof text, "%+.2f%%", value);
    return text;
}

std::string trimmed(double value) {
    char text[48];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

}  // namespace farwire::report
