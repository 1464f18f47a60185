#pragma once

// The decks of the characteriser: one transient stimulus shared by every kind of point, and
// the jobs of each pass with the readers of their results.

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "char/cells.hpp"
#include "char/energy.hpp"
#include "char/logic.hpp"
#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "spice/pool.hpp"
#include "spice/render.hpp"

namespace farwire::characterise {

// Own capacitance of a driver's output, for sizing transients only
constexpr double output_estimate_farad = 5e-15;

struct Edge {
    double delay = 0;
    double slew = 0;
    double energy = 0;                  // internal energy of the transition, J
};

// The output's two edges at one point of a table. A side state of an enable arc moves the
// output one way only, so it holds one edge.
struct Measured {
    Edge rise;
    Edge fall;
    bool has_rise = true;
    bool has_fall = true;
};

// One deck for an arc in one side state: each (slew, load) point is two transients, the input
// rising and falling, printing d<k>r, s<k>r, d<k>f and s<k>f.
spice::Job arc_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                   const Arc& arc, const State& state, const std::vector<std::pair<double, double>>& slew_loads,
                   const std::string& job_name, const std::string& corner_text, const std::filesystem::path& decks);

// Point k of an arc deck's result, sorted into output edges by the arc's sense, with the
// internal energy of each edge. rise_load and fall_load are the capacitances whose C vdd^2 / 2
// comes off a rising and a falling output: the load outside the cell, and on a three-state
// output also C_Z of that edge.
Measured read_point(const spice::Result& result, std::size_t k, bool positive, double vdd, double rise_load,
                    double fall_load);

// A deck of input transitions that leave the output still, at each slew, both edges
spice::Job hidden_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                      const std::string& input, const State& state, const std::vector<double>& slews, double load,
                      const std::string& job_name, const std::string& corner_text, const std::filesystem::path& decks);

// A deck of input transitions while the output floats, at each slew, both edges. A source holds
// the output at the bus level, standing for the other driver of the net, and the input makes one
// whole cycle before each measured edge, so that the floating nodes of the output stack start
// where they sit while it toggles.
spice::Job floating_hidden_job(const Kit& kit, const Corner& corner, const liberty::Header& header,
                               const CellSpec& spec, const std::string& input, const State& state,
                               const std::vector<double>& slews, double load, bool bus_high,
                               const std::string& job_name, const std::string& corner_text,
                               const std::filesystem::path& decks);

// The independent energy deck. Each (slew, load) point is two transients, the input rising and
// falling, printing the v i integral of the supplies (e<k>r, e<k>f), the charge into the probed
// load (c<k>r, c<k>f) and the supply record (q, b, a and w).
spice::Job power_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                     const std::string& input, const State& state,
                     const std::vector<std::pair<double, double>>& slew_loads, const std::string& job_name,
                     const std::string& corner_text, const std::filesystem::path& decks);

// The independent energy deck of an enable input in one side state of a three-state output. Each
// (slew, load) point is two transients: the enable edge (<k>e), with the floating output held at the
// rail it leaves through a switch that opens before the input ramp and the window start, and the
// disable edge (<k>d) from the driven output. Each prints what a power_job point prints, and the
// enable edge also the output's level where its window starts (h<k>e). Loads are outside the cell.
spice::Job power_enable_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                            const Arc& enable, const Arc& disable, const State& state,
                            const std::vector<std::pair<double, double>>& slew_loads, const std::string& job_name,
                            const std::string& corner_text, const std::filesystem::path& decks);

// The v i deck of input transitions while the output floats: the load node held at the bus level
// and one whole cycle of the input before each edge, as in floating_hidden_job, printing what a
// power_job point prints.
spice::Job power_floating_job(const Kit& kit, const Corner& corner, const liberty::Header& header,
                              const CellSpec& spec, const std::string& input, const State& state,
                              const std::vector<std::pair<double, double>>& slew_loads, bool bus_high,
                              const std::string& job_name, const std::string& corner_text,
                              const std::filesystem::path& decks);

// DC supply current (A) of the cell in each state, printed as l0, l1, ...
spice::Job leakage_job(const Kit& kit, const Corner& corner, const CellSpec& spec, const std::vector<State>& states,
                       const std::string& job_name, const std::string& corner_text, const std::filesystem::path& decks);

// The supply record of point NAME (q, b, a and w NAME)
ChargeRecord read_charge(const spice::Result& result, const std::string& name);

// One pwl source vin_PIN on each input of the cell, at 0 until a deck alters it
std::string input_sources(const CellSpec& spec);

// alter lines that hold every input but `except` at its level in the state, as flat pwl
// sources up to `until`. A state that leaves such an input unset is an Error.
std::string held_inputs(const CellSpec& spec, const State& state, const std::string& except, double vdd, double until);

// Input capacitances of one cell in one deck: for each (input, state) the charge the input's
// source delivers over a slow ramp, over the swing, with every other input held at that state.
// Prints rise_PIN and fall_PIN in F. A state that leaves another input unset is an Error.
spice::Job pin_job(const Kit& kit, const Corner& corner, const CellSpec& spec,
                   const std::vector<std::pair<std::string, State>>& pins, const std::string& job_name,
                   const std::string& corner_text, const std::filesystem::path& decks);



// Stop time of a transient: the ramp's end, ten Elmore time constants of the driver and line
// (drive_ohm is a rough figure), and 0.5 ns for the stages inside a kit cell.
double stop_time(const CellSpec& spec, double ramp_end, double load);

// Shared by the job builders

// "A=0 TE_B=1", or "no side inputs"
std::string state_text(const State& state);
// One DC source for each supply of the kit, at vdd or 0
std::string supply_sources(const Kit& kit);
// One DC source for each side input, at its level
std::string side_sources(const State& state);
// The supplies at vdd: the power pin and the n-well
std::vector<std::string> high_supplies(const Kit& kit);
// Full-swing time of a ramp whose time between the slew thresholds is slew
double full_ramp(double slew, double lower, double upper, double derate);
// One transient's values: the input ramp from start, the stop time sized by load, and the
// supply record's lines (q, b, a and w NAME)
spice::Values stimulus(const Kit& kit, const Corner& corner, const liberty::Header& header, const CellSpec& spec,
                       const std::string& input, bool input_rises, double slew, double load, const std::string& name,
                       const std::filesystem::path& decks, double start = 0.1e-9);
// The stimulus of an edge that a whole cycle of the input precedes: the input moves at 0.1 ns and
// back one window later, and the measured edge starts two windows in, each window as long as a
// single edge's. Adds warm, warm_end, back and back_end, and keeps the step limits of one window.
spice::Values warmed_stimulus(const Kit& kit, const Corner& corner, const liberty::Header& header,
                              const CellSpec& spec, const std::string& input, bool input_rises, double slew,
                              double load, const std::string& name, const std::filesystem::path& decks);
// A DC source that holds node at the rail, standing for another driver on a bus
std::string bus_source(const std::string& node, bool high);
// The job of a deck template around the cell's netlist, supplies and ports
spice::Job cell_job(const Kit& kit, const CellSpec& spec, const std::string& template_name, spice::Values values,
                    const std::string& job_name, const std::vector<std::string>& expected,
                    const std::filesystem::path& decks);
// The input and output thresholds and slew levels of a transient whose edges go these ways
void add_thresholds(spice::Values& values, const liberty::Header& header, double vdd, bool input_rises,
                    bool output_rises);
// Adds the names of a point's supply record to a job's expected values
void expect_supply(std::vector<std::string>& expected, const std::string& name);

}  // namespace farwire::characterise
