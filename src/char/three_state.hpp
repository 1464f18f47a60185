#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "char/cells.hpp"
#include "char/jobs.hpp"
#include "char/logic.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "spice/pool.hpp"

namespace farwire::characterise {

// Z's capacitance with the driver off, the charge over swing of each edge
struct ZCapacitance {
    double rise = 0;
    double fall = 0;
};

// Edges closer than this share one written value
constexpr double z_edges_agree = 0.02;

// True when the two edges differ by at most z_edges_agree of the smaller
bool edges_agree(const ZCapacitance& measured);

// What is written: the mean of both edges where they agree, else each edge's own
ZCapacitance written_z(const ZCapacitance& measured);

// The largest value of each edge over the states in which the output floats
ZCapacitance largest_z(const std::vector<ZCapacitance>& states);

// The load outside the cell at a table index that holds C_Z: an index at or below C_Z is an
// Error, since no point may ask for a negative outside load.
double outside_load(double index, double z_capacitance);

// The arcs of a three-state output. Data arcs are those of the function in the states where
// the output is driven; an enable arc moves the output from floating to driven, a disable arc
// the other way. Enable and disable arcs keep the states of the other inputs in which the
// input does that, and each state moves the output one way only.
struct ThreeStateArcs {
    std::vector<Arc> data;
    std::vector<Arc> enables;
    std::vector<Arc> disables;
};
ThreeStateArcs three_state_arcs(const Function& function, const Function& three_state,
                                const std::vector<std::string>& inputs);

// Every arc of a cell: the function's for a plain output, data then enable arcs for a
// three-state one (disable arcs are measured apart, at one load)
std::vector<Arc> timed_arcs(const CellSpec& spec);

// Transitions of an input that leave the output where it is: driven to the same value at both
// levels of the input, or floating at both. For a plain output, hidden_of its function.
std::vector<Hidden> still_transitions(const CellSpec& spec);

// True where a three-state output floats at both levels of input in a state of the others
bool output_floats(const CellSpec& spec, const std::string& input, const State& state);

// One internal_power group of an enable input on a three-state output: the side states in which
// enabling moves the output the same way. The enable arc gives that edge's energy and the disable
// arc the other edge's, since Liberty's 0 to Z is a rise and 1 to Z a fall.
struct EnableGroup {
    Arc enable;
    Arc disable;
    std::vector<State> states;
    bool enable_rises = true;
};
std::vector<EnableGroup> enable_groups(const CellSpec& spec);

// Position of a side state in an arc's list; a state the arc does not hold is an Error.
std::size_t state_index(const Arc& arc, const State& state);

// Energy of one side state at a point (slew, load outside the cell), J
using StateEnergy = std::function<double(const State& state, double slew, double load)>;

// rise_power and fall_power of an enable group, related to its input under the when of its
// states. Each edge comes from the enable arc or the disable arc, whichever moves the output that
// way in those states, and takes the largest energy over them. Each table is indexed by the loads
// plus C_Z of its edge.
liberty::InternalPower enable_group_power(const CellSpec& spec, const EnableGroup& group,
                                          const std::vector<double>& slews, const std::vector<double>& loads,
                                          const ZCapacitance& z, const StateEnergy& enable,
                                          const StateEnergy& disable);

// The output edge that an enable or disable arc moves in a side state: an enable arc rises
// where the function is 1; a disable arc's rise (0 to Z) starts where it is 0.
bool enable_rises(const CellSpec& spec, const Arc& arc, const State& state);

// Every state of the inputs in which the output floats, for C_Z; none is an Error
std::vector<State> floating_states(const Function& three_state, const std::vector<std::string>& inputs);
std::vector<State> floating_states(const CellSpec& spec);

// C_Z in each of the states, one deck: Z driven by a slow ramp with the driver off, the charge
// integrated until the line has settled, over the swing. Prints rise_K and fall_K in F for the
// K-th state.
spice::Job z_job(const Kit& kit, const Corner& corner, const CellSpec& spec, const std::vector<State>& states,
                 const std::string& job_name, const std::string& corner_text, const std::filesystem::path& decks);

// The two edges of state K ("0", "1", ...) of a z_job's result; a value that is missing, not a
// number or not positive is an Error.
ZCapacitance read_z(const spice::Result& result, const std::string& state);

// One deck of an enable arc in one side state: Z floats at the operating point, is pulled to
// the rail it leaves and let go just before the edge, and each (slew, load) point is one
// transient printing d<k>,
// s<k> and the supply record of point k. Loads are outside the cell.
spice::Job enable_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                      const Arc& arc, const State& state, const std::vector<std::pair<double, double>>& slew_loads,
                      const std::string& job_name, const std::string& corner_text, const std::filesystem::path& decks);

// Point k of an enable deck, as the one edge that the state moves. Its internal energy takes
// stored vdd^2 / 2 off, stored being C_Z of that edge plus the load outside.
Measured read_enable_point(const spice::Result& result, std::size_t k, bool rises, double vdd, double stored);

// One deck of a disable arc in one side state: Z is held at mid-swing by a source, and the
// delay runs from the input's threshold to the moment the current the cell drives into Z has
// fallen to a tenth of its value before the edge: the ramp's start plus the time the current
// spends above a tenth after it, which is the crossing where the current falls through a tenth
// once and moves smoothly with the slew where a shoulder near a tenth crosses it three times.
// Each slew is one transient printing d<k> and e<k>, the current's share at the end of the run
// less a tenth.
spice::Job disable_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                       const Arc& arc, const State& state, const std::vector<double>& slews,
                       const std::string& job_name, const std::string& corner_text, const std::filesystem::path& decks);

// One deck of the supply energy of a disable arc in one side state: Z is driven at the operating
// point and floats once the input has moved. Each (slew, load) point is one transient printing the
// supply record of point k. Loads are outside the cell.
spice::Job disable_energy_job(const Kit& kit, const Corner& corner, const liberty::Header& header,
                              const CellSpec& spec, const Arc& arc, const State& state,
                              const std::vector<std::pair<double, double>>& slew_loads, const std::string& job_name,
                              const std::string& corner_text, const std::filesystem::path& decks);

// The internal energy of point k of a disable energy deck. The output floats, so no load energy
// comes off.
double read_disable_energy(const spice::Result& result, std::size_t k, double vdd);

// The disable delay of slew k, negative where the output stage turns off before the input
// reaches its threshold; not a number, or a current that ends the run above a tenth, is an Error.
double read_disable_point(const spice::Result& result, std::size_t k);

}  // namespace farwire::characterise
