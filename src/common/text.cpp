#include "common/text.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace farwire {

std::string read_text(const std::filesystem::path& file) {
    std::ifstream in(file, std::ios::binary);
    if (!in) throw Error(file.string() + ": cannot read");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw Error(file.string() + ": read error");
    return text.str();
}

std::string number_text(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.8g", value);
    return text;
}

void write_text(const std::filesystem::path& file, const std::string& text) {
    std::filesystem::path scratch = file;
    scratch += ".partial";
    {
        std::ofstream out(scratch, std::ios::binary | std::ios::trunc);
        out << text;
        out.close();
        if (!out) throw Error(file.string() + ": cannot write");
    }
    std::error_code error;
    std::filesystem::rename(scratch, file, error);
    if (error) throw Error(file.string() + ": cannot write (" + error.message() + ")");
}

std::string expand_variables(const std::string& input, const std::string& origin,
                             const std::map<std::string, std::string>& given) {
    std::string out;
    for (std::size_t index = 0; index < input.size(); ++index) {
        if (input[index] != '$' || index + 1 >= input.size()) {
            out += input[index];
            continue;
        }
        bool braced = input[index + 1] == '{';
        std::size_t start = index + (braced ? 2 : 1);
        std::size_t end = start;
        while (end < input.size() && (std::isalnum(static_cast<unsigned char>(input[end])) || input[end] == '_')) ++end;
        if (end == start) {
            out += input[index];
            continue;
        }
        std::string name = input.substr(start, end - start);
        auto found = given.find(name);
        const char* value = found != given.end() ? found->second.c_str() : std::getenv(name.c_str());
        if (!value) throw Error(origin + ": $" + name + " is not set");
        out += value;
        index = end - 1 + (braced ? 1 : 0);
    }
    return out;
}

std::string lowercase(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}  // namespace farwire
