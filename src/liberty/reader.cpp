#include "liberty/reader.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <map>
#include <optional>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/header.hpp"

namespace farwire::liberty {

namespace syntax {

namespace {

bool blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }
bool punctuation(char c) { return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ','; }

struct Token {
    enum class Kind { word, string, punctuation, end };
    Kind kind = Kind::end;
    std::string text;       // a string without its quotes
    std::string spelling;   // as written
    std::string gap;        // blanks before it on its line, or one space after a line break
    int line = 0;
};

std::string describe(const Token& token) {
    switch (token.kind) {
    case Token::Kind::end: return "end of file";
    case Token::Kind::punctuation: return "'" + token.text + "'";
    default: return "'" + token.spelling + "'";
    }
}

// Lines are read only as the parser asks for tokens, so read_header reads nothing after the
// first cell's opening.
class Lexer {
public:
    Lexer(std::istream& in, const std::string& file) : in_(in), file_(file) {}

    const Token& peek() {
        if (!peeked_) {
            ahead_ = scan();
            peeked_ = true;
        }
        return ahead_;
    }

    Token next() {
        peek();
        peeked_ = false;
        return std::move(ahead_);
    }

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw Error(at_line(file_, line < 1 ? 1 : line) + ": " + what);
    }

private:
    bool next_line() {
        if (!std::getline(in_, text_)) return false;
        ++line_;
        if (!text_.empty() && text_.back() == '\r') text_.pop_back();
        at_ = 0;
        started_ = true;
        return true;
    }

    // A backslash with nothing but blanks after it ends the line.
    bool continuation() const {
        for (std::size_t index = at_ + 1; index < text_.size(); ++index)
            if (!blank(text_[index])) return false;
        return true;
    }

    Token scan() {
        std::string gap;
        for (;;) {
            if (!started_ || at_ >= text_.size()) {
                if (!next_line()) {
                    Token end;
                    end.line = line_;
                    return end;
                }
                gap = " ";
                continue;
            }
            char c = text_[at_];
            if (blank(c)) {
                gap += c;
                ++at_;
            } else if (c == '\\' && continuation()) {
                at_ = text_.size();
            } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                skip_comment();
                gap += ' ';
            } else {
                break;
            }
        }
        Token token;
        token.gap = gap;
        token.line = line_;
        char c = text_[at_];
        if (punctuation(c)) {
            token.kind = Token::Kind::punctuation;
            token.text = token.spelling = std::string(1, c);
            ++at_;
        } else if (c == '"') {
            scan_string(token);
        } else {
            token.kind = Token::Kind::word;
            std::size_t start = at_;
            while (at_ < text_.size()) {
                char d = text_[at_];
                if (blank(d) || punctuation(d) || d == '"') break;
                if (d == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') break;
                if (d == '\\' && continuation()) break;
                ++at_;
            }
            token.text = token.spelling = text_.substr(start, at_ - start);
        }
        return token;
    }

    void skip_comment() {
        int opened = line_;
        at_ += 2;
        for (;;) {
            std::size_t close = text_.find("*/", at_);
            if (close != std::string::npos) {
                at_ = close + 2;
                return;
            }
            if (!next_line()) fail(opened, "comment opened here is not closed");
        }
    }

    // A string may run over several lines; a backslash at the end of a line inside it
    // continues the line, and \" is a quote.
    void scan_string(Token& token) {
        token.kind = Token::Kind::string;
        int opened = line_;
        token.spelling = "\"";
        ++at_;
        for (;;) {
            if (at_ >= text_.size()) {
                if (!next_line()) fail(opened, "string opened here is not closed");
                token.text += '\n';
                token.spelling += '\n';
                continue;
            }
            char c = text_[at_];
            if (c == '"') {
                token.spelling += c;
                ++at_;
                return;
            }
            if (c == '\\' && continuation()) {
                token.spelling += text_.substr(at_);
                at_ = text_.size();
                if (!next_line()) fail(opened, "string opened here is not closed");
                token.spelling += '\n';
                continue;
            }
            if (c == '\\' && at_ + 1 < text_.size() && text_[at_ + 1] == '"') {
                token.text += '"';
                token.spelling += "\\\"";
                at_ += 2;
                continue;
            }
            token.text += c;
            token.spelling += c;
            ++at_;
        }
    }

    std::istream& in_;
    std::string file_;
    std::string text_;
    std::size_t at_ = 0;
    int line_ = 0;
    bool started_ = false;
    Token ahead_;
    bool peeked_ = false;
};

bool is_punctuation(const Token& token, char c) {
    return token.kind == Token::Kind::punctuation && token.text[0] == c;
}

bool is_value(const Token& token) {
    return token.kind == Token::Kind::word || token.kind == Token::Kind::string;
}

class Parser {
public:
    Parser(std::istream& in, const std::string& file, bool stop_at_first_cell)
        : lexer_(in, file), stop_at_first_cell_(stop_at_first_cell) {}

    Statement library() {
        Token first = lexer_.next();
        if (first.kind == Token::Kind::end) lexer_.fail(first.line, "no library group");
        if (first.kind != Token::Kind::word || first.text != "library")
            lexer_.fail(first.line, "expected 'library (NAME) {', found " + describe(first));
        Statement top = statement(std::move(first), 0);
        if (top.kind != Statement::Kind::group) lexer_.fail(top.line, "'library' is not a group");
        if (!stopped_) {
            Token after = lexer_.next();
            while (is_punctuation(after, ';')) after = lexer_.next();
            if (after.kind != Token::Kind::end)
                lexer_.fail(after.line, "unexpected " + describe(after) + " after the library group");
        }
        return top;
    }

private:
    // depth is that of the enclosing group
    Statement statement(Token name, int depth) {
        Statement out;
        out.name = name.text;
        out.line = name.line;
        Token token = lexer_.next();
        if (is_punctuation(token, ':')) {
            out.kind = Statement::Kind::simple;
            Token value = lexer_.next();
            if (!is_value(value))
                lexer_.fail(value.line, "expected a value after '" + out.name + " :', found " + describe(value));
            int line = value.line;
            std::string text = value.text;
            bool quoted = value.kind == Token::Kind::string;
            out.raw = value.spelling;
            int words = 1;
            while (is_value(lexer_.peek()) && lexer_.peek().line == line) {
                Token more = lexer_.next();
                out.raw += more.gap + more.spelling;
                ++words;
            }
            if (words > 1) {
                text = out.raw;
                quoted = false;
            }
            out.values.push_back(Value{text, quoted, line});
            end_of_attribute(out, line);
            return out;
        }
        if (!is_punctuation(token, '('))
            lexer_.fail(token.line, "expected ':' or '(' after '" + out.name + "', found " + describe(token));
        arguments(out);
        if (depth == 1 && stop_at_first_cell_ && out.name == "cell") {
            stopped_ = true;
            out.kind = Statement::Kind::group;
            return out;
        }
        if (is_punctuation(lexer_.peek(), '{')) {
            lexer_.next();
            out.kind = Statement::Kind::group;
            for (;;) {
                Token inner = lexer_.next();
                if (is_punctuation(inner, '}')) break;
                if (is_punctuation(inner, ';')) continue;
                if (inner.kind == Token::Kind::end)
                    lexer_.fail(inner.line, "end of file inside the group '" + out.name + " (" + out.raw +
                                                ")' opened at line " + std::to_string(out.line));
                if (inner.kind != Token::Kind::word)
                    lexer_.fail(inner.line, "expected an attribute or group name, found " + describe(inner));
                Statement child = statement(std::move(inner), depth + 1);
                if (stopped_) return out;   // at the first cell: the library holds what stands above it
                out.body.push_back(std::move(child));
            }
            return out;
        }
        out.kind = Statement::Kind::complex;
        end_of_attribute(out, last_line_);
        return out;
    }

    // Arguments up to ')', split at commas
    void arguments(Statement& out) {
        std::vector<Token> current;
        bool any = false;
        auto close_argument = [&](int line) {
            if (current.empty()) {
                if (any) lexer_.fail(line, "empty argument in '" + out.name + " (...)'");
                return;
            }
            Value value;
            value.line = current.front().line;
            if (current.size() == 1) {
                value.text = current.front().text;
                value.quoted = current.front().kind == Token::Kind::string;
            } else {
                for (std::size_t index = 0; index < current.size(); ++index)
                    value.text += (index ? " " : "") + current[index].spelling;
            }
            out.values.push_back(std::move(value));
            current.clear();
        };
        bool first = true;
        for (;;) {
            Token token = lexer_.next();
            if (token.kind == Token::Kind::end ||
                (token.kind == Token::Kind::punctuation && !is_punctuation(token, ',') && !is_punctuation(token, ')')))
                lexer_.fail(token.line, "unexpected " + describe(token) + " in the arguments of '" + out.name +
                                            "' opened at line " + std::to_string(out.line));
            if (is_punctuation(token, ')')) {
                close_argument(token.line);
                last_line_ = token.line;
                return;
            }
            if (!first) out.raw += token.gap;
            out.raw += token.spelling;
            first = false;
            if (is_punctuation(token, ',')) {
                any = true;
                close_argument(token.line);
                continue;
            }
            current.push_back(std::move(token));
        }
    }

    // An attribute ends at ';', at a '}' or at the end of its line.
    void end_of_attribute(const Statement& out, int line) {
        const Token& after = lexer_.peek();
        if (is_punctuation(after, ';')) {
            lexer_.next();
            return;
        }
        if (after.kind == Token::Kind::end || is_punctuation(after, '}') || after.line != line) return;
        lexer_.fail(after.line, "expected ';' after '" + out.name + "', found " + describe(after));
    }

    Lexer lexer_;
    bool stop_at_first_cell_;
    bool stopped_ = false;
    int last_line_ = 0;
};

}  // namespace

Statement parse(std::istream& in, const std::string& file, bool stop_at_first_cell) {
    Parser parser(in, file, stop_at_first_cell);
    return parser.library();
}

std::vector<const Statement*> all_of(const Statement& group, const std::string& name) {
    std::vector<const Statement*> found;
    for (const Statement& child : group.body)
        if (child.name == name) found.push_back(&child);
    return found;
}

const Statement* one_of(const Statement& group, const std::string& name, const std::string& file) {
    const Statement* found = nullptr;
    for (const Statement& child : group.body) {
        if (child.name != name) continue;
        if (found)
            throw Error(at_line(file, child.line) + ": '" + name + "' is given twice (first at line " +
                        std::to_string(found->line) + ")");
        found = &child;
    }
    return found;
}

namespace {

bool parse_double(const std::string& text, double& out) {
    std::size_t start = 0, end = text.size();
    while (start < end && std::isspace(static_cast<unsigned char>(text[start]))) ++start;
    while (end > start && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    if (start == end) return false;
    std::string trimmed = text.substr(start, end - start);
    char* stop = nullptr;
    errno = 0;
    out = std::strtod(trimmed.c_str(), &stop);
    return stop == trimmed.c_str() + trimmed.size() && errno != ERANGE && std::isfinite(out);
}

}  // namespace

double number(const Value& value, const std::string& file, const std::string& what) {
    double out = 0;
    if (!parse_double(value.text, out))
        throw Error(at_line(file, value.line) + ": " + what + " '" + value.text + "' is not a number");
    return out;
}

std::vector<double> numbers(const Value& value, const std::string& file, const std::string& what) {
    std::vector<double> out;
    std::string item;
    auto flush = [&] {
        if (item.empty()) return;
        double parsed = 0;
        if (!parse_double(item, parsed))
            throw Error(at_line(file, value.line) + ": " + what + " holds '" + item + "', which is not a number");
        out.push_back(parsed);
        item.clear();
    };
    for (char c : value.text) {
        if (c == ',' || std::isspace(static_cast<unsigned char>(c)))
            flush();
        else
            item += c;
    }
    flush();
    return out;
}

}  // namespace syntax

namespace {

using syntax::Statement;
using syntax::Value;

class LibraryReader {
public:
    explicit LibraryReader(const std::filesystem::path& file) : file_(file.string()) {}

    Library read(const Statement& top) {
        Library library;
        if (top.values.size() != 1) fail(top.line, "library group needs one name");
        library.name = top.values.front().text;
        library.header = header_of(top, file_);
        library.voltage_map = library.header.voltage_map;
        header_ = &library.header;
        for (const Statement* group : syntax::all_of(top, "lu_table_template")) template_of(*group, timing_templates_);
        for (const Statement* group : syntax::all_of(top, "power_lut_template")) template_of(*group, power_templates_);

        // Table forms and their value units
        const double energy_unit = header_->capacitance_unit * header_->voltage_unit * header_->voltage_unit;
        timing_form_ = {&timing_templates_, "lu_table_template", "input_net_transition", "total_output_net_capacitance",
                        header_->time_unit};
        power_form_ = {&power_templates_, "power_lut_template", "input_transition_time", "total_output_net_capacitance",
                       energy_unit};
        hidden_form_ = {&power_templates_, "power_lut_template", "input_transition_time", "", energy_unit};

        for (const Statement* group : syntax::all_of(top, "cell")) library.cells.push_back(cell_of(*group));
        return library;
    }

private:
    struct Template {
        std::vector<double> index_1, index_2;
        bool has_1 = false, has_2 = false;
        std::string variable_1, variable_2;
        int line = 0;
    };

    // What a table's template must be indexed by, and the unit of its values. A form without
    // variable_2 is a table of the input transition alone: no index_2 and one row of values.
    struct Form {
        const std::map<std::string, Template>* templates = nullptr;
        std::string template_group;
        std::string variable_1, variable_2;
        double value_unit = 1;
    };

    [[noreturn]] void fail(int line, const std::string& what) const { throw Error(at_line(file_, line) + ": " + what); }

    const Statement* one(const Statement& group, const std::string& name) const {
        const Statement* found = syntax::one_of(group, name, file_);
        if (found && found->kind != Statement::Kind::simple)
            fail(found->line, "'" + name + "' must be a simple attribute 'name : value ;'");
        return found;
    }

    std::string text(const Statement& group, const std::string& name, const std::string& otherwise = "") const {
        const Statement* found = one(group, name);
        return found ? found->values.front().text : otherwise;
    }

    std::string single_name(const Statement& group) const {
        if (group.values.size() != 1 || group.values.front().text.empty())
            fail(group.line, "'" + group.name + "' needs one name");
        return group.values.front().text;
    }

    // index_1 or index_2 as numbers
    std::vector<double> index_of(const Statement& attribute, const std::string& what) const {
        if (attribute.kind != Statement::Kind::complex || attribute.values.size() != 1)
            fail(attribute.line, what + " must be written as " + attribute.name + " (\"v1, v2, ...\")");
        return syntax::numbers(attribute.values.front(), file_, what);
    }

    void template_of(const Statement& group, std::map<std::string, Template>& templates) {
        std::string name = single_name(group);
        Template out;
        out.line = group.line;
        out.variable_1 = text(group, "variable_1");
        out.variable_2 = text(group, "variable_2");
        if (const Statement* index = syntax::one_of(group, "index_1", file_)) {
            out.index_1 = index_of(*index, "index_1 of " + name);
            out.has_1 = true;
        }
        if (const Statement* index = syntax::one_of(group, "index_2", file_)) {
            out.index_2 = index_of(*index, "index_2 of " + name);
            out.has_2 = true;
        }
        templates[name] = out;
    }

    Table table_of(const Statement& group, const std::string& where, const Form& form) const {
        std::string what = where + " " + group.name;
        if (group.kind != Statement::Kind::group) fail(group.line, what + " must be a group");
        std::string name = single_name(group);
        auto found = form.templates->find(name);
        if (found == form.templates->end()) fail(group.line, what + " names no " + form.template_group + " '" + name + "'");
        const bool flat = form.variable_2.empty();
        if (found->second.variable_1 != form.variable_1 || found->second.variable_2 != form.variable_2)
            fail(group.line, what + " uses " + form.template_group + " " + name + " (line " +
                                 std::to_string(found->second.line) + "), which is not indexed by variable_1 : " +
                                 form.variable_1 +
                                 (flat ? " alone" : " and variable_2 : " + form.variable_2));

        // Indexes of the table, else of its template
        Table table;
        const Statement* index_1 = syntax::one_of(group, "index_1", file_);
        const Statement* index_2 = syntax::one_of(group, "index_2", file_);
        if (index_1)
            table.index_1 = index_of(*index_1, what + " index_1");
        else if (found->second.has_1)
            table.index_1 = found->second.index_1;
        else
            fail(group.line, what + " has no index_1, nor has its template");
        if (flat && (index_2 || found->second.has_2))
            fail(index_2 ? index_2->line : group.line, what + " has an index_2, but " + name + " is indexed by " +
                                                           form.variable_1 + " alone");
        if (index_2)
            table.index_2 = index_of(*index_2, what + " index_2");
        else if (found->second.has_2)
            table.index_2 = found->second.index_2;
        else if (!flat)
            fail(group.line, what + " has no index_2, nor has its template");

        // Values
        const Statement* values = syntax::one_of(group, "values", file_);
        if (!values || values->kind != Statement::Kind::complex) fail(group.line, what + " has no values (...)");
        for (const Value& row : values->values) table.values.push_back(syntax::numbers(row, file_, what + " values"));
        if (flat && table.values.size() != 1)
            fail(values->line, what + " has " + std::to_string(table.values.size()) +
                                   " rows of values where a table of the input transition alone has one");
        if (!flat && table.values.size() != table.index_1.size())
            fail(values->line, what + " has " + std::to_string(table.values.size()) + " rows of values for " +
                                   std::to_string(table.index_1.size()) + " index_1 points");
        const std::vector<double>& across = flat ? table.index_1 : table.index_2;
        const std::string across_name = flat ? "index_1" : "index_2";
        for (std::size_t row = 0; row < table.values.size(); ++row)
            if (table.values[row].size() != across.size())
                fail(values->values[row].line, what + " row " + std::to_string(row + 1) + " has " +
                                                   std::to_string(table.values[row].size()) + " values for " +
                                                   std::to_string(across.size()) + " " + across_name + " points");

        // Indexes rise
        for (const auto& [index, statement] : {std::pair{&table.index_1, index_1}, {&table.index_2, index_2}}) {
            if (flat && index == &table.index_2) continue;
            const int line = statement ? statement->line : group.line;
            if (index->empty()) fail(line, what + " has an empty index");
            for (std::size_t k = 1; k < index->size(); ++k)
                if (!((*index)[k] > (*index)[k - 1])) fail(line, what + " has an index that does not rise");
        }

        // Header units to SI
        for (double& value : table.index_1) value *= header_->time_unit;
        for (double& value : table.index_2) value *= header_->capacitance_unit;
        for (auto& row : table.values)
            for (double& value : row) value *= form.value_unit;
        return table;
    }

    // The writer gives a disable arc scalar zero transitions, which OpenSTA wants on every delay
    // arc; they are read as no table.
    bool scalar_zero(const Statement& group, const std::string& what) const {
        if (group.kind != Statement::Kind::group || group.values.size() != 1 || group.values.front().text != "scalar")
            return false;
        const Statement* values = syntax::one_of(group, "values", file_);
        if (!values || values->kind != Statement::Kind::complex || values->values.size() != 1 ||
            syntax::numbers(values->values.front(), file_, what) != std::vector<double>{0})
            fail(group.line, what + " (scalar) must hold the one value 0");
        return true;
    }

    Timing timing_of(const Statement& group, const std::string& where) const {
        Timing timing;
        timing.related_pin = text(group, "related_pin");
        timing.sense = text(group, "timing_sense");
        timing.type = text(group, "timing_type", "combinational");
        timing.when = text(group, "when");
        std::string what = where + " timing from " + timing.related_pin;
        const bool disable = timing.type == "three_state_disable";
        for (const Statement& child : group.body) {
            Table* table = child.name == "cell_rise"         ? &timing.cell_rise
                           : child.name == "cell_fall"       ? &timing.cell_fall
                           : child.name == "rise_transition" ? &timing.rise_transition
                           : child.name == "fall_transition" ? &timing.fall_transition
                                                             : nullptr;
            if (!table) continue;
            if (!table->index_1.empty()) fail(child.line, what + " has a second " + child.name);
            const bool transition = table == &timing.rise_transition || table == &timing.fall_transition;
            if (disable && transition && scalar_zero(child, what + " " + child.name)) continue;
            if (disable && transition) {
                // a floating output's transition: farwire writes its enable arc's, which are read
                // there, and the kits write zeros
                table_of(child, what, timing_form_);
                continue;
            }
            *table = table_of(child, what, timing_form_);
        }
        // A disable arc leaves the output floating, so its transition tables are not needed
        if (timing.type == "combinational" || timing.type == "three_state_enable" || disable)
            for (const auto& [table, name] : {std::pair{&timing.cell_rise, "cell_rise"}, {&timing.cell_fall, "cell_fall"},
                                              {&timing.rise_transition, "rise_transition"},
                                              {&timing.fall_transition, "fall_transition"}})
                if (table->index_1.empty() && !(disable && std::string(name).find("transition") != std::string::npos))
                    fail(group.line, what + " has no " + name);
        return timing;
    }

    // Hidden power, on a pin that is no output, is indexed by transition alone
    InternalPower internal_power_of(const Statement& group, const std::string& where, bool output) const {
        if (group.kind != Statement::Kind::group) fail(group.line, where + " internal_power must be a group");
        InternalPower power;
        power.related_pin = text(group, "related_pin");
        power.when = text(group, "when");
        std::string what = where + " internal_power" + (power.related_pin.empty() ? "" : " from " + power.related_pin) +
                           (power.when.empty() ? "" : " when " + power.when);
        for (const Statement& child : group.body) {
            Table* table = child.name == "rise_power" ? &power.rise_power
                           : child.name == "fall_power" ? &power.fall_power
                                                        : nullptr;
            if (!table) continue;
            if (!table->index_1.empty()) fail(child.line, what + " has a second " + child.name);
            *table = table_of(child, what, output ? power_form_ : hidden_form_);
        }
        for (const auto& [table, name] : {std::pair{&power.rise_power, "rise_power"}, {&power.fall_power, "fall_power"}})
            if (table->index_1.empty()) fail(group.line, what + " has no " + name);
        return power;
    }

    Leakage leakage_of(const Statement& group, const std::string& cell) const {
        std::string what = "cell " + cell + " leakage_power";
        if (group.kind != Statement::Kind::group) fail(group.line, what + " must be a group");
        Leakage leakage;
        leakage.when = text(group, "when");
        if (!leakage.when.empty()) what += " when " + leakage.when;
        const Statement* value = one(group, "value");
        if (!value) fail(group.line, what + " has no value");
        leakage.power = syntax::number(value->values.front(), file_, what + " value") * header_->leakage_unit;
        if (leakage.power < 0) fail(value->line, what + " value " + value->raw + " is negative");
        return leakage;
    }

    double capacitance(const Statement& group, const std::string& name, const std::string& what) const {
        const Statement* found = one(group, name);
        return syntax::number(found->values.front(), file_, what + " " + name) * header_->capacitance_unit;
    }

    Pin pin_of(const Statement& group, const std::string& name, const std::string& cell) const {
        Pin pin;
        pin.name = name;
        std::string what = "cell " + cell + " pin " + name;
        pin.direction = text(group, "direction");
        pin.function = text(group, "function");
        pin.three_state = text(group, "three_state");
        pin.related_power = text(group, "related_power_pin");
        pin.related_ground = text(group, "related_ground_pin");
        bool has_rise = one(group, "rise_capacitance"), has_fall = one(group, "fall_capacitance");
        if (one(group, "capacitance")) {
            double both = capacitance(group, "capacitance", what);
            pin.rise_capacitance = pin.fall_capacitance = both;
        }
        if (has_rise) pin.rise_capacitance = capacitance(group, "rise_capacitance", what);
        if (has_fall) pin.fall_capacitance = capacitance(group, "fall_capacitance", what);
        if (one(group, "max_capacitance")) pin.max_capacitance = capacitance(group, "max_capacitance", what);
        for (const Statement* timing : syntax::all_of(group, "timing")) {
            if (timing->kind != Statement::Kind::group) fail(timing->line, what + " timing must be a group");
            pin.timings.push_back(timing_of(*timing, what));
        }
        for (const Statement* power : syntax::all_of(group, "internal_power"))
            pin.internal_powers.push_back(internal_power_of(*power, what, pin.direction == "output"));
        return pin;
    }

    Cell cell_of(const Statement& group) const {
        if (group.kind != Statement::Kind::group) fail(group.line, "'cell' must be a group");
        Cell cell;
        cell.name = single_name(group);
        if (const Statement* area = one(group, "area"))
            cell.area = syntax::number(area->values.front(), file_, "cell " + cell.name + " area");
        if (const Statement* dont_use = one(group, "dont_use")) {
            const std::string& value = dont_use->values.front().text;
            if (value != "true" && value != "false")
                fail(dont_use->line, "cell " + cell.name + " dont_use '" + value + "' is neither true nor false");
            cell.dont_use = value == "true";
        }
        for (const Statement& child : group.body) {
            if (child.name == "pg_pin") {
                if (child.kind != Statement::Kind::group) fail(child.line, "pg_pin must be a group");
                PgPin pg;
                pg.name = single_name(child);
                pg.type = text(child, "pg_type");
                pg.related_bias = text(child, "related_bias_pin");
                cell.pg_pins.push_back(pg);
            } else if (child.name == "pin") {
                if (child.kind != Statement::Kind::group || child.values.empty())
                    fail(child.line, "pin must be a group with a name");
                for (const Value& name : child.values) cell.pins.push_back(pin_of(child, name.text, cell.name));
            } else if (child.name == "leakage_power") {
                cell.leakage.push_back(leakage_of(child, cell.name));
            }
        }

        // cell_leakage_power has no field of its own, so it must agree with the states read.
        if (const Statement* total = one(group, "cell_leakage_power")) {
            std::string what = "cell " + cell.name + " cell_leakage_power";
            double stated = syntax::number(total->values.front(), file_, what) * header_->leakage_unit;
            if (cell.leakage.empty()) fail(total->line, what + " is given without leakage_power groups");
            double mean = 0;
            for (const Leakage& leakage : cell.leakage) mean += leakage.power / cell.leakage.size();
            if (std::fabs(stated - mean) > 1e-6 * std::max(std::fabs(stated), std::fabs(mean)))
                fail(total->line, what + " " + total->raw + " is not the mean of the cell's leakage_power values");
        }
        return cell;
    }

    std::string file_;
    const Header* header_ = nullptr;
    std::map<std::string, Template> timing_templates_;
    std::map<std::string, Template> power_templates_;
    Form timing_form_, power_form_, hidden_form_;
};

}  // namespace

Library read_library(const std::filesystem::path& file) {
    std::istringstream in(read_text(file));
    Statement top = syntax::parse(in, file.string(), false);
    Library library = LibraryReader(file).read(top);
    library.header.source = file;
    return library;
}

std::filesystem::path library_file(const std::filesystem::path& folder) {
    std::error_code error;
    if (!std::filesystem::is_directory(folder, error)) throw Error(folder.string() + ": no such folder");
    std::vector<std::filesystem::path> found;
    for (const auto& entry : std::filesystem::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".lib") found.push_back(entry.path());
    if (found.empty()) throw Error(folder.string() + ": no Liberty file");
    if (found.size() > 1)
        throw Error(folder.string() + ": " + std::to_string(found.size()) + " Liberty files where one was expected");
    return found.front();
}

const Cell& cell_named(const Library& library, const std::string& name) {
    for (const auto& cell : library.cells)
        if (cell.name == name) return cell;
    throw Error("library " + library.name + " has no cell " + name);
}

}  // namespace farwire::liberty
