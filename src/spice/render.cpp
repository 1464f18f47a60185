#include "spice/render.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <mutex>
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

std::string malformed(const std::string& source, int line, const std::string& text, std::size_t pos) {
    const std::size_t stop = text.find('\n', pos);
    return at_line(source, line) + ": malformed placeholder '" +
           text.substr(pos, stop == std::string::npos ? stop : stop - pos) + "'";
}

// Lower-case first word of a dot statement, or empty for any other line
std::string directive_of(const std::string& line) {
    if (line.empty() || line[0] != '.') {
        return {};
    }
    std::string word = line.substr(0, line.find_first_of(" \t"));
    for (auto& c : word) {
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return word;
}

// First problem of a template that was cut short, or empty. A template with a dot statement
// outside a subcircuit is a whole deck and needs its title, the .endc of any .control and a
// final .end. Other templates are pieces pasted into a deck (a subcircuit or control lines).
std::string template_problem(const std::string& text, const std::string& source) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') {
            line.pop_back();
        }
        lines.push_back(line);
    }

    // placeholders
    int number = 1;
    for (std::size_t pos = 0; pos < text.size(); ++pos) {
        if (text[pos] == '\n') {
            ++number;
        }
        if (text[pos] != '$' || pos + 1 >= text.size() || text[pos + 1] != '{') {
            continue;
        }
        std::size_t end = pos + 2;
        while (end < text.size() && is_name_char(text[end])) {
            ++end;
        }
        if (end == pos + 2 || end >= text.size() || text[end] != '}') {
            return malformed(source, number, text, pos);
        }
    }

    // statements
    bool deck = false;
    bool statements = false;
    int control = 0;
    int end = 0;
    std::vector<int> subcircuits;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const int line = static_cast<int>(index) + 1;
        const std::size_t first = lines[index].find_first_not_of(" \t");
        if (first == std::string::npos || lines[index][first] == '*') {
            continue;
        }
        statements = true;
        const std::string statement = lines[index].substr(first);
        if (end > 0) {
            return at_line(source, line) + ": statement after the .end line";
        }
        const std::string directive = directive_of(statement);
        if (control > 0) {
            if (directive == ".endc") {
                control = 0;
            } else if (directive == ".control" || directive == ".end") {
                return at_line(source, control) + ": .control has no .endc";
            }
            continue;
        }
        if (directive == ".control") {
            control = line;
            deck = true;
        } else if (directive == ".endc") {
            return at_line(source, line) + ": .endc without .control";
        } else if (directive == ".subckt") {
            subcircuits.push_back(line);
        } else if (directive == ".ends") {
            if (subcircuits.empty()) {
                return at_line(source, line) + ": .ends without .subckt";
            }
            subcircuits.pop_back();
        } else if (directive == ".end") {
            end = line;
            deck = true;
        } else if (!directive.empty() && subcircuits.empty()) {
            deck = true;
        }
    }

    const int last = std::max(1, static_cast<int>(lines.size()));
    if (!statements) {
        return at_line(source, last) + ": template holds no statement";
    }
    if (control > 0) {
        return at_line(source, control) + ": .control has no .endc";
    }
    if (!subcircuits.empty()) {
        return at_line(source, subcircuits.back()) + ": .subckt has no .ends";
    }
    if (deck && end == 0) {
        return at_line(source, last) + ": deck template ends without a .end line";
    }

    // ngspice takes the first line as the title whatever it holds, so a statement there is lost.
    if (deck && (lines.empty() || lines[0].empty() || lines[0][0] != '*')) {
        return at_line(source, 1) + ": deck template does not begin with a '*' title line";
    }
    return {};
}

struct Checked {
    std::string text;
    std::string problem;
};

std::mutex checked_mutex;
std::map<std::string, Checked> checked;

// The same template is rendered for every point of every deck, so its text is checked once
// and the verdict kept by path until the text changes.
void check_template(const std::string& text, const std::string& source) {
    std::lock_guard<std::mutex> lock(checked_mutex);
    auto found = checked.find(source);
    if (found == checked.end() || found->second.text != text) {
        found = checked.insert_or_assign(source, Checked{text, template_problem(text, source)}).first;
    }
    if (!found->second.problem.empty()) {
        throw Error(found->second.problem);
    }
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
            problems.push_back(malformed(source, line, text, pos));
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
    const std::string text = read_text(path);
    check_template(text, path.string());
    return render(text, values, path.string());
}

}  // namespace farwire::spice
