#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "char/logic.hpp"
#include "kit/kit.hpp"
#include "proof/pincap_ac.hpp"
#include "spice/pool.hpp"
#include "wire/wire.hpp"

namespace farwire::proof {

constexpr double cap_bound_pct = 5;

// 100 |written - reference| / reference
double cap_error_pct(double written, double reference);

struct CapWorst {
    double error_pct = -1;              // -1 until a value is taken
    std::string where;
    double written = 0;                 // F
    double reference = 0;               // F
};
void keep_worst(CapWorst& worst, double written, double reference, const std::string& where);


// The first side state of the first arc from the input: a data arc (the driver on at both
// levels of the input, and the output moves), then an enable or disable arc (three_state
// follows the input). An input with neither is an Error.
characterise::State input_state(const characterise::Function& function, const characterise::Function& three_state,
                                const std::vector<std::string>& inputs, const std::string& input);

// Index of the largest value; the first where several are equal
std::size_t largest(const std::vector<double>& values);

struct WrittenPin {
    std::string name;
    double rise = 0;                    // F
    double fall = 0;
    int line = 0;                       // of its pin group
};

// A lane: fw_DRIVER_{comb,serp}LLLL with the line's subckt in its netlist
struct LaneOf {
    std::string driver;                 // empty for a cell that is no lane
    double length_um = 0;
};

struct ThreeStateCell {
    DeckCell deck;
    std::vector<WrittenPin> inputs;     // in the library's order
    WrittenPin output;
    std::string function;
    std::string three_state;
    std::vector<characterise::State> output_states;   // floating_states
    std::vector<characterise::State> input_states;    // input_state of each input
    LaneOf lane;
};

// Every cell of the library with a three-state output, its netlist from
// netlists/CELL.sp, and the states its pins are measured in. A library with none, a cell with
// other than one output, a written capacitance that is missing or not positive, a function
// that does not parse, a missing netlist, and a lane whose driver the library lacks are each
// an Error naming the file (and line).
std::vector<ThreeStateCell> three_state_cells(const Kit& kit, const std::filesystem::path& liberty_file,
                                              const std::filesystem::path& netlists);

// One pin measured in the AC deck, against its written values
struct PinResult {
    std::string cell;
    std::string pin;
    bool output = false;
    std::vector<characterise::State> states;
    std::vector<double> measured;       // F, by state
    double written_rise = 0;
    double written_fall = 0;
};

struct LaneHand {
    std::string cell;
    double line_farad = 0;              // C' L
    double driver_rise = 0;             // the driver's written C_Z
    double driver_fall = 0;
    double written_rise = 0;            // the lane's written C_Z
    double written_fall = 0;
};

// C' L from the wire values plus the driver's written C_Z, for every lane
std::vector<LaneHand> lane_hands(const std::vector<ThreeStateCell>& cells, const wire::PerLength& wire);

struct CapCheck {
    std::vector<PinResult> pins;
    std::vector<LaneHand> lanes;
    CapWorst output;                    // the three-state outputs, both edges
    CapWorst input;                     // their cells' inputs, both edges
    CapWorst lane;                      // written lane C_Z against the hand value
    int runs = 0;
    int cached = 0;
};

// The worst of each figure. An output is held against the largest of its states.
void judge(CapCheck& check);

// Simulates every pin of the cells in the AC deck and judges them.
CapCheck check_capacitances(const Kit& kit, const Corner& corner, const std::vector<ThreeStateCell>& cells,
                            const wire::PerLength& wire, const std::string& corner_text,
                            const std::filesystem::path& decks, const spice::PoolOptions& pool,
                            double bias_step = ac_bias_step_v);

// The summary: the bound, each figure with the pin that set it, and every measured pin
std::string cap_summary(const CapCheck& check, const std::filesystem::path& liberty_file, const Corner& corner,
                        double bias_step = ac_bias_step_v);

}  // namespace farwire::proof
