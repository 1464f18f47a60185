#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "liberty/library.hpp"

namespace farwire::proof {

// Second deck of the disable arcs. It shares no deck text, ramp or measurement code with
// decks/disable.sp and three_state.cpp, so an error in either shows against the other.

// A point at a slew of the index is held to its written entry within the larger of 2% and
// 1 ps, since the characteriser simulated that entry.
constexpr double disable_bound_share = 0.02;
constexpr double disable_bound_floor_s = 1e-12;

// A point between two slews of the index is held to the table's value there, by linear
// interpolation between its rows, within the specification's max(5%, 2 ps) of the measured
// delay. It is taken at these shares of every interval. The characteriser simulates the middle
// of each interval for its centre check, so the others are points it never saw.
constexpr double between_bound_share = 0.05;
constexpr double between_bound_floor_s = 2e-12;
constexpr double between_shares[] = {0.3, 0.4, 0.5, 0.6, 0.7};

// max(2% of |written|, 1 ps)
double disable_bound(double written);

// |measured - written| over that bound; a value that is not finite is an Error
double disable_error_of_bound(double measured, double written);

// max(5% of |measured|, 2 ps)
double between_bound(double measured);

// |measured - written| over that bound; a value that is not finite is an Error
double between_error_of_bound(double measured, double written);

// Which slews of the index a cell's points are measured at: the first, the top, or each share
// of the way through every interval
enum class SlewAt { first, top, between };

struct DisableRequest {
    std::string cell;
    SlewAt at = SlewAt::first;
};

// "CELL:first,CELL:top,CELL:between"; an empty list, a point without first, top or between and
// a cell named twice are each an Error
std::vector<DisableRequest> parse_disable_points(const std::string& text);

// Seconds of a full-swing straight ramp whose time between the slew thresholds (shares of the
// swing) is the index value times slew_derate_from_library
double disable_ramp_s(double slew_index, double lower, double upper, double derate);

// One edge of a written disable arc at one slew
struct DisableEntry {
    std::string cell;
    std::string input;                  // the related pin, whose edge turns the output off
    std::string output;
    bool zero_to_z = true;              // cell_rise; otherwise cell_fall, 1 to Z
    bool input_rises = true;            // the edge of the input that turns the output off
    std::map<std::string, bool> sides;  // the other inputs, so that the output starts at its level
    std::size_t slew_index = 0;         // of the slew, or of the interval's lower end
    double share = 0;                   // between points: how far through the interval; else 0
    bool between = false;               // a point between two slews of the index
    double slew = 0;                    // s, the index value or the point between two
    std::vector<double> row;            // s, every load column at that slew, interpolated between rows
    int line = 0;                       // of the table's group in the Liberty
};

// The 0 to Z and 1 to Z entries of each requested cell, from its one three_state_disable
// group: one each at the first or the top slew, or one each at every share of every interval.
// A cell that is not in the library, has no three-state output or no such group (or more than
// one), has no table of an edge, no side state in which the output starts at the edge's level,
// an index that differs between the edges, or a single slew where points between slews are
// asked for, is an Error naming file:line.
std::vector<DisableEntry> disable_entries(const liberty::Library& library, const std::filesystem::path& file,
                                          const std::vector<DisableRequest>& requests);

// Waveforms that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a line of names,
// then time, the input's voltage and the current into the held pin
struct DisableWaves {
    std::vector<double> time;
    std::vector<double> input;
    std::vector<double> current;
};
DisableWaves read_disable_waves(const std::string& text, const std::string& file);

// Linear interpolation of y at time t inside the samples; NaN outside them
double disable_value_at(const std::vector<double>& time, const std::vector<double>& y, double t);

// First time at or after `from` that y passes level in the given direction, by linear
// interpolation between the two samples around it; NaN where it never does
double disable_crossing(const std::vector<double>& time, const std::vector<double>& y, double level, bool rising,
                        double from);

// The time from `from` on during which y is at or above level, between samples by linear
// interpolation. Waves of unequal length or fewer than two samples are an Error.
double disable_time_above(const std::vector<double>& time, const std::vector<double>& y, double level, double from);

// What one set of waves gives: the input's threshold crossing, the current before the edge,
// when it fell to a tenth of that, and their difference
struct DisableReading {
    double input_crossing = 0;          // s
    double current_before = 0;          // A, into the held pin at the ramp's start
    double tenth = 0;                   // s
    double delay = 0;                   // tenth - input_crossing
};

// The disable delay from the waves of one point: the input's crossing of `level` (V) on its
// edge, and the moment the current into the held pin has fallen to a tenth of its value at
// `edge_start`, taken as `edge_start` plus the time the current spends above a tenth after it.
// Where the current falls through a tenth once, that is the crossing; where a shoulder near a
// tenth crosses it three times, it lies between the first and the last crossing and moves
// smoothly with the slew. A current of less than 1 uA before the edge, one that moved by more
// than 0.1% before it, an input that never crosses and a current that never falls to a tenth or
// ends the waves above it are each an Error naming `where`.
DisableReading read_disable_delay(const DisableWaves& waves, double level, bool input_rises, double edge_start,
                                  const std::string& where);

// One point measured against its written row
struct DisablePoint {
    DisableEntry entry;
    DisableReading reading;
    double written = 0;                 // the column of the row that sets the error
    double error_of_bound = -1;
};

// The column of its row that each point misses most, and its error over the bound of its kind
// (disable_bound at a slew of the index, between_bound between two)
void judge_disable_point(DisablePoint& point);

// Index of the point with the largest error over the bound; the first where several are
// equal. No point is an Error.
std::size_t worst_disable_point(const std::vector<DisablePoint>& points);

// "0_to_z" or "1_to_z"
std::string disable_edge_name(const DisableEntry& entry);

// The folder name of a point: CELL_EDGE at a slew of the index, CELL_EDGE_K_SHARE between the
// slews K and K + 1 ("fw_x_0_to_z_3_0.7")
std::string disable_point_name(const DisableEntry& entry);

struct DisableSetup {
    std::filesystem::path deck;         // the template, tests/cases/disable/disable.sp
    std::filesystem::path netlists;     // netlists/CORNER of the library folder
    std::filesystem::path header;       // corner header included by each deck
    std::filesystem::path out;          // a folder of runs below it
    double vdd = 0;
    int jobs = 1;
};

// The deck of one point: the template with every @NAME@ filled. A name the template uses that
// is not given, and one given that the template does not use, are each an Error.
std::string fill_disable_deck(const std::string& deck, const std::map<std::string, std::string>& values,
                              const std::string& source);

// Writes and runs the deck of every entry, at most setup.jobs ngspice processes at once, and
// judges each against its written row. A missing template, netlist or port, a failed ngspice
// run and an unread waveform are each an Error.
std::vector<DisablePoint> check_disables(const Kit& kit, const liberty::Library& library,
                                         const std::vector<DisableEntry>& entries, const DisableSetup& setup);

// The summary: the bound, the worst point and every point with its figures
std::string disable_summary(const std::vector<DisablePoint>& points, const std::filesystem::path& liberty_file,
                            const std::string& corner);

}  // namespace farwire::proof
