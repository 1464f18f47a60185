#include "char/logic.hpp"

#include <algorithm>
#include <cctype>
#include <set>

#include "common/error.hpp"

namespace farwire::characterise {

Function::Function(const std::string& text, const std::vector<std::string>& inputs)
    : text_(text), inputs_(inputs) {
    std::size_t at = 0;
    root_ = parse_or(at);
    skip(at);
    if (at != text_.size())
        throw Error("function \"" + text_ + "\": unexpected '" + text_.substr(at) + "'");
}

void Function::skip(std::size_t& at) const {
    while (at < text_.size() && std::isspace(static_cast<unsigned char>(text_[at]))) ++at;
}

int Function::parse_or(std::size_t& at) {
    int left = parse_and(at);
    for (skip(at); at < text_.size() && (text_[at] == '|' || text_[at] == '+'); skip(at)) {
        ++at;
        const int right = parse_and(at);
        nodes_.push_back({'|', "", false, left, right});
        left = static_cast<int>(nodes_.size()) - 1;
    }
    return left;
}

// Liberty binds ^ tighter than &
int Function::parse_xor(std::size_t& at) {
    int left = parse_unary(at);
    for (skip(at); at < text_.size() && text_[at] == '^'; skip(at)) {
        ++at;
        const int right = parse_unary(at);
        nodes_.push_back({'^', "", false, left, right});
        left = static_cast<int>(nodes_.size()) - 1;
    }
    return left;
}

int Function::parse_and(std::size_t& at) {
    int left = parse_xor(at);
    for (skip(at); at < text_.size() && (text_[at] == '&' || text_[at] == '*'); skip(at)) {
        ++at;
        const int right = parse_xor(at);
        nodes_.push_back({'&', "", false, left, right});
        left = static_cast<int>(nodes_.size()) - 1;
    }
    return left;
}

int Function::parse_unary(std::size_t& at) {
    skip(at);
    if (at >= text_.size()) throw Error("function \"" + text_ + "\": ends early");
    int node = -1;
    const char c = text_[at];
    if (c == '!') {
        ++at;
        const int operand = parse_unary(at);
        nodes_.push_back({'!', "", false, operand, -1});
        node = static_cast<int>(nodes_.size()) - 1;
    } else if (c == '(') {
        ++at;
        node = parse_or(at);
        skip(at);
        if (at >= text_.size() || text_[at] != ')') throw Error("function \"" + text_ + "\": missing ')'");
        ++at;
    } else if (c == '0' || c == '1') {
        ++at;
        nodes_.push_back({'c', "", c == '1', -1, -1});
        node = static_cast<int>(nodes_.size()) - 1;
    } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
        std::size_t end = at;
        while (end < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[end])) || text_[end] == '_'))
            ++end;
        const std::string name = text_.substr(at, end - at);
        if (std::find(inputs_.begin(), inputs_.end(), name) == inputs_.end())
            throw Error("function \"" + text_ + "\": " + name + " is not an input");
        at = end;
        nodes_.push_back({'v', name, false, -1, -1});
        node = static_cast<int>(nodes_.size()) - 1;
    } else {
        throw Error("function \"" + text_ + "\": unexpected '" + std::string(1, c) + "'");
    }

    // postfix negation
    for (skip(at); at < text_.size() && text_[at] == '\''; skip(at)) {
        ++at;
        nodes_.push_back({'!', "", false, node, -1});
        node = static_cast<int>(nodes_.size()) - 1;
    }
    return node;
}

bool Function::evaluate(int index, const State& state) const {
    const Node& node = nodes_[static_cast<std::size_t>(index)];
    switch (node.op) {
        case 'v': {
            const auto found = state.find(node.name);
            if (found == state.end()) throw Error("function \"" + text_ + "\": no value for " + node.name);
            return found->second;
        }
        case 'c': return node.constant;
        case '!': return !evaluate(node.left, state);
        case '&': return evaluate(node.left, state) && evaluate(node.right, state);
        case '|': return evaluate(node.left, state) || evaluate(node.right, state);
        default: return evaluate(node.left, state) != evaluate(node.right, state);
    }
}

bool Function::operator()(const State& state) const {
    return evaluate(root_, state);
}

std::vector<State> every_state(const std::vector<std::string>& pins) {
    std::vector<State> states;
    for (unsigned bits = 0; bits < (1u << pins.size()); ++bits) {
        State state;
        for (std::size_t k = 0; k < pins.size(); ++k) state[pins[k]] = (bits >> k) & 1u;
        states.push_back(state);
    }
    return states;
}

std::vector<std::string> others(const std::vector<std::string>& inputs, const std::string& input) {
    std::vector<std::string> out;
    for (const auto& pin : inputs)
        if (pin != input) out.push_back(pin);
    return out;
}

namespace {

// The output with the input low and high, in one state of the other inputs
std::pair<bool, bool> output_levels(const Function& function, State state, const std::string& input) {
    state[input] = false;
    const bool low = function(state);
    state[input] = true;
    return {low, function(state)};
}

}  // namespace

std::vector<Arc> arcs_of(const Function& function, const std::vector<std::string>& inputs) {
    std::vector<Arc> arcs;
    for (const auto& input : inputs) {
        Arc positive{input, "positive_unate", {}};
        Arc negative{input, "negative_unate", {}};
        for (const State& state : every_state(others(inputs, input))) {
            const auto [low, high] = output_levels(function, state, input);
            if (!low && high) positive.side_states.push_back(state);
            if (low && !high) negative.side_states.push_back(state);
        }
        if (!positive.side_states.empty()) arcs.push_back(positive);
        if (!negative.side_states.empty()) arcs.push_back(negative);
        if (positive.side_states.empty() && negative.side_states.empty())
            throw Error("function \"" + function.text() + "\": input " + input + " never moves the output");
    }
    return arcs;
}

std::vector<Hidden> hidden_of(const Function& function, const std::vector<std::string>& inputs) {
    std::vector<Hidden> hidden;
    for (const auto& input : inputs) {
        Hidden still{input, {}};
        for (const State& state : every_state(others(inputs, input))) {
            const auto [low, high] = output_levels(function, state, input);
            if (low == high) still.side_states.push_back(state);
        }
        if (!still.side_states.empty()) hidden.push_back(still);
    }
    return hidden;
}

namespace {

std::string literal(const std::string& pin, bool level) {
    return (level ? "" : "!") + pin;
}

std::string conjunction(const State& state, const std::vector<std::string>& pins) {
    std::string text;
    for (const auto& pin : pins) {
        const auto found = state.find(pin);
        if (found == state.end()) throw Error("condition: state has no value for " + pin);
        text += (text.empty() ? "" : "&") + literal(pin, found->second);
    }
    return text;
}

}  // namespace

std::string condition(const std::vector<State>& states, const std::vector<std::string>& pins) {
    if (states.empty()) throw Error("condition: no states");
    std::vector<std::string> fixed, free;
    for (const auto& pin : pins) {
        const bool level = states.front().at(pin);
        const bool same = std::all_of(states.begin(), states.end(), [&](const State& state) { return state.at(pin) == level; });
        (same ? fixed : free).push_back(pin);
    }
    std::set<std::string> distinct;
    for (const auto& state : states) distinct.insert(conjunction(state, pins));
    if (distinct.size() == (std::size_t{1} << free.size())) return conjunction(states.front(), fixed);

    std::string text;
    for (const auto& term : distinct) text += (text.empty() ? "(" : " | (") + term + ")";
    return text;
}

}  // namespace farwire::characterise
