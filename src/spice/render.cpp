#include "spice/render.hpp"

#include <fstream>
#include <sstream>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"

namespace farwire::spice {

namespace {

bool is_name_char(char c) {
    return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_' ||
           c == '.';
}

}  // namespace

std::string render(const std::string& text, const Values& values, const std::string& source) {
    std::string out;
    out.reserve(text.size());
    std::vector<std::string> problems;
    int line = 1;

    for (std::size_t pos = 0; pos < text.size();) {
        const char c = text[pos];
        if (c == '\n') {
            ++line;
        }
        if (c != '$' || pos + 1 >= text.size() || text[pos + 1] != '{') {
            out += c;
            ++pos;
            continue;
        }

        // ${name}
        const std::size_t start = pos + 2;
        std::size_t end = start;
        while (end < text.size() && is_name_char(text[end])) {
            ++end;
        }
        if (end == start || end >= text.size() || text[end] != '}') {
            const std::size_t stop = text.find('\n', pos);
            problems.push_back(at_line(source, line) + ": malformed placeholder '" +
                               text.substr(pos, stop == std::string::npos ? stop : stop - pos) + "'");
            out += c;
            ++pos;
            continue;
        }

        const std::string name = text.substr(start, end - start);
        const auto found = values.find(name);
        if (found == values.end()) {
            problems.push_back(at_line(source, line) + ": no value for ${" + name + "}");
            out += text.substr(pos, end + 1 - pos);
        } else {
            out += found->second;
        }
        pos = end + 1;
    }

    if (!problems.empty()) {
        std::string message = problems.front();
        for (std::size_t index = 1; index < problems.size(); ++index) {
            message += "\n" + problems[index];
        }
        throw Error(message);
    }
    return out;
}

std::string render_file(const std::filesystem::path& path, const Values& values) {
    return render(read_text(path), values, path.string());
}

}  // namespace farwire::spice
