#pragma once

// Two-lane bus bench

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "proof/lane_power.hpp"
#include "spice/pool.hpp"

namespace farwire::proof {

// The specification's 5% bound (signoff row two_lane_bus), shown only on stderr
constexpr double two_lane_bound_pct = 5;

// Instance and net names of the deck, as scripts/bench-two-lane-bus names them for OpenSTA
constexpr const char* driving_lane = "lane0";
constexpr const char* idle_lane = "lane1";
constexpr const char* bus_net = "bus";

// A three-state cell of a written library and the pins the bench drives
struct BusLane {
    std::string name;
    std::vector<std::string> ports;     // subckt order
    std::string netlist;                // every subckt the cell needs
    std::string data;                   // the input that moves the output (A)
    std::string enable;                 // the one input of three_state (TE_B)
    bool off_level = true;              // the enable's level at which the output floats
    bool positive = true;               // the output follows the data input while driven
    std::string output;                 // Z
    double rise_capacitance = 0;        // the output's, with the driver off (F)
    double fall_capacitance = 0;
};

// Everything on the net, from the two written library folders
struct TwoLaneNet {
    BusLane lane;                       // both lanes are this cell
    LaneCell receiver;                  // one input on the net, its output left open
    double receiver_rise_capacitance = 0;
    double receiver_fall_capacitance = 0;
    liberty::Header header;             // the bus library's: the thresholds of lane0's delay
};

// The lane from BUS_DIR/netlists/CORNER/LANE.sp and the one Liberty file of BUS_DIR/lib/CORNER,
// the receiver likewise from PLAIN_DIR. A missing file or cell, a lane whose output has no
// three_state or whose inputs are not one data input and one enable, a receiver of other than
// one input and one output, a subckt that both netlists define, and a pin that is no port of
// its subckt are each an Error naming the file.
TwoLaneNet two_lane_net(const std::filesystem::path& bus_dir, const std::filesystem::path& plain_dir,
                        const Corner& corner, const std::string& lane, const std::string& receiver);

// The input edge of lane0's data input: a straight ramp, as the characteriser builds it, whose
// time between the header's slew thresholds is slew_s
struct BusEdge {
    bool input_rises = true;
    double slew_s = 0;
    double start_s = 0.1e-9;
    // The net's 80% point comes about 9 ns after the ramp (a 4 ns delay and a far-end slew near
    // 7.6 ns on sky130A). A net that has not crossed by the stop fails its meas instead of
    // reading short.
    double window_s = 40e-9;
    // The delay settles within 0.01% at 10 ps steps and reads 0.15% fast at the characteriser's
    // stop / 1000 (about 40 ps here).
    double max_step_s = 5e-12;
};

// One deck of the net: both lanes instanced from the lane's netlist with their outputs on one
// net, the idle lane's enable at its off level and its data input held low, lane0's enable at
// its on level, the receiver's input on the net. It prints delay (from lane0's data input to
// the net, at the header's thresholds) and transition (of the net) in s.
spice::Job two_lane_job(const Kit& kit, const Corner& corner, const TwoLaneNet& net, const BusEdge& edge,
                        const std::string& job_name, const std::string& corner_text,
                        const std::filesystem::path& decks);

// Delays and slews of the net by the output's edge (s)
struct BusDelays {
    double rise = 0;
    double fall = 0;
    double rise_slew = 0;
    double fall_slew = 0;
};

// Both edges at one input slew, one ngspice run each
BusDelays two_lane_delays(const Kit& kit, const Corner& corner, const TwoLaneNet& net, double slew_s,
                          const std::string& corner_text, const std::filesystem::path& decks,
                          const spice::PoolOptions& pool, int* cached = nullptr);

// What sta/two_lane_bus.tcl prints, in SI units
struct StaBus {
    double rise = 0;                    // lane0's data input to its output, by the output's edge (s)
    double fall = 0;
    double net_load = 0;                // F, the pin and wire capacitance OpenSTA put on the net
    int max_cap_violations = -1;
};

// Each of sta_rise_s, sta_fall_s, sta_net_load_F and sta_max_cap_violations exactly once, as
// "name = number". Any other line that is not blank (an OpenSTA warning or error, a second
// value), a value that is not a number, a delay or load that is not positive and a count
// that is not a whole number of zero or more are each an Error naming source and line.
StaBus read_sta_bus(const std::string& text, const std::string& source);
// The same from a file; a file that cannot be read is an Error naming it.
StaBus read_sta_bus_file(const std::filesystem::path& file);

// 100 |sta - spice| / spice; a value that is not finite or not positive is an Error.
double delay_error_pct(double sta, double spice);

struct BusError {
    double error_pct = 0;
    bool rise = true;                   // the edge that set it; rise where both are equal
    double rise_pct = 0;
    double fall_pct = 0;
};

// The worse of the two edges
BusError worse_edge(double sta_rise, double spice_rise, double sta_fall, double spice_fall);

}  // namespace farwire::proof
