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

// Commands and control structures of ngspice's control language (Ngspice User's Manual, chapter
// Interactive Interpreter), which a piece of control lines holds outside any .control. cd is
// left out because it reads as the name of a capacitor.
bool is_control_command(const std::string& line) {
    static const std::vector<std::string> commands = {
        "ac", "alias", "alter", "altermod", "alterparam", "asciiplot", "aspice", "break", "bug", "cdump",
        "circbyline", "codemodel", "compose", "continue", "dc", "define", "deftype", "delete", "destroy", "devhelp",
        "diff", "display", "disto", "dowhile", "echo", "edit", "else", "end", "eprint", "eprvcd", "fft", "foreach",
        "fourier", "getcwd", "gnuplot", "goto", "hardcopy", "help", "history", "if", "inventory", "iplot", "jobs",
        "label", "let", "linearize", "listing", "load", "mc_source", "mdump", "meas", "measure", "mrdump", "noise",
        "op", "option", "options", "optran", "plot", "print", "psd", "pss", "pz", "quit", "rehash", "remcirc",
        "remzerovec", "repeat", "reset", "reshape", "resume", "rspice", "run", "rusage", "save", "sens", "set",
        "setcirc", "setcs", "setplot", "setscale", "setseed", "settype", "shell", "shift", "show", "showmod", "snload",
        "snsave", "source", "spec", "status", "step", "stop", "strcmp", "sysinfo", "tf", "trace", "tran", "transpose",
        "unalias", "undefine", "unlet", "unset", "version", "where", "while", "wrdata", "write", "wrnodev", "wrs2p"};
    std::string word = line.substr(0, line.find_first_of(" \t("));
    for (auto& c : word) {
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return std::find(commands.begin(), commands.end(), word) != commands.end();
}

// First problem of a template that was cut short, or empty. A dot statement or an element line
// outside every subcircuit and .control makes the template a whole deck, which needs its title,
// .endc and .end. Any other template is a piece, and must hold a subcircuit or a control command,
// because one that holds neither is a deck cut before its first dot statement.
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

    // a cut in the middle of a line
    if (!text.empty() && text.back() != '\n') {
        const int line = static_cast<int>(lines.size());
        return at_line(source, line) + ": line " + std::to_string(line) +
               " does not end with a newline, so the template is cut short in the middle of it ('" +
               lines.back() + "')";
    }

    // statements
    bool deck = false;
    bool statements = false;
    int control = 0;
    int end = 0;
    int dot_statement = 0;     // first dot statement anywhere
    int element = 0;           // first element line outside a subcircuit and a .control
    int piece = 0;             // first control command or subcircuit outside a .control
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
        if (!directive.empty() && dot_statement == 0) {
            dot_statement = line;
        }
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
            if (piece == 0) {
                piece = line;
            }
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
        } else if (directive.empty() && subcircuits.empty() && statement[0] != '+' &&
                   statement.compare(0, 2, "${") != 0) {
            if (is_control_command(statement)) {
                if (piece == 0) {
                    piece = line;
                }
            } else {
                if (element == 0) {
                    element = line;
                }
                deck = true;
            }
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
    if (deck && dot_statement == 0) {
        const std::string& line = lines[static_cast<std::size_t>(element - 1)];
        return at_line(source, last) + ": deck template ends before its first dot statement: line " +
               std::to_string(element) + " ('" + line.substr(line.find_first_not_of(" \t")) +
               "') is an element line outside a subcircuit, which only a whole deck holds, and the deck has no "
               ".end line";
    }
    if (deck && end == 0) {
        return at_line(source, last) + ": deck template ends without a .end line";
    }
    if (!deck && piece == 0) {
        return at_line(source, last) + ": template holds no dot statement, element line, subcircuit or control "
               "command, as a whole deck cut before its first dot statement would";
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
