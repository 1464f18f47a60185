#pragma once

#include <map>
#include <string>
#include <vector>

namespace farwire::characterise {

using State = std::map<std::string, bool>;

// A Liberty function ("(A0&!S) | (A1&S)"): ! and ' negate, ^ exclusive or, & and * and,
// | and + or, binding in that order, with 0 and 1.
class Function {
public:
    Function(const std::string& text, const std::vector<std::string>& inputs);
    bool operator()(const State& state) const;
    const std::string& text() const { return text_; }

private:
    struct Node {
        char op = 0;            // 'v' variable, 'c' constant, '!', '&', '|', '^'
        std::string name;
        bool constant = false;
        int left = -1, right = -1;
    };
    int parse_or(std::size_t& at);
    int parse_xor(std::size_t& at);
    int parse_and(std::size_t& at);
    int parse_unary(std::size_t& at);
    bool evaluate(int node, const State& state) const;
    void skip(std::size_t& at) const;

    std::string text_;
    std::vector<std::string> inputs_;
    std::vector<Node> nodes_;
    int root_ = -1;
};

// Every state of the pins, the first pin lowest; and the inputs but one
std::vector<State> every_state(const std::vector<std::string>& pins);
std::vector<std::string> others(const std::vector<std::string>& inputs, const std::string& input);

// One timing arc: an input, the sense of the output's response, and every state of the other
// inputs in which a toggle of the input moves the output that way.
struct Arc {
    std::string input;
    std::string sense;          // positive_unate, negative_unate
    std::vector<State> side_states;
    std::string type = "combinational";     // or three_state_enable, three_state_disable
};

// A transition of an input that leaves the output still, in every state of the other inputs
// that allows it
struct Hidden {
    std::string input;
    std::vector<State> side_states;
};
std::vector<Hidden> hidden_of(const Function& function, const std::vector<std::string>& inputs);

// The Liberty condition that holds in exactly these states of the pins: the pins that keep
// one value, joined by &, where the states are every combination of the rest; otherwise the
// states themselves joined by |. Empty where the states are every combination of every pin.
std::string condition(const std::vector<State>& states, const std::vector<std::string>& pins);

// Every arc the function implies, inputs in the given order, positive before negative.
// An input that can move the output both ways gets one arc for each sense.
std::vector<Arc> arcs_of(const Function& function, const std::vector<std::string>& inputs);

}  // namespace farwire::characterise
