// toml++ compiled once here instead of in every file that reads TOML (TOML_HEADER_ONLY=0 in CMakeLists.txt)
#define TOML_IMPLEMENTATION
#include <toml++/toml.hpp>
