#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "liberty/library.hpp"

namespace farwire::report {

// One lane of a chain of identical lanes, each driving the input pin of the next: the input
// slew is the slew the lane itself produces, and the load is its own input capacitance (the
// rise capacitance where the next input rises). The stage delay is the mean of the two edges,
// as tauD is in the study's ring.
struct ChainStage {
    std::string lane;
    double stage_delay = 0;     // s
    double rise_slew = 0;       // s, at the lane's output
    double fall_slew = 0;
    int iterations = 0;
};

// The fixed point of an inverting lane's own slew; a lookup outside the tables or a slew that
// does not settle within 100 steps is an Error naming the lane.
ChainStage chain_stage(const liberty::Cell& lane);

// Least-squares a + b/WG + c WG through (WG, delay). Where b and c are positive the fit has its
// minimum at sqrt(b/c), and that is WG,opt only where it lies within the widths fitted: outside
// them the fit is an extrapolation and says nothing. Fewer than three different widths, or a
// width or delay that is not a finite number (a width also above zero), is an Error.
struct FittedMinimum {
    enum class Where { none, inside, outside };
    Where where = Where::none;  // none: b or c is not positive, so the fit has no minimum
    double width_um = 0;        // sqrt(b/c), 0 where there is none
    double low_um = 0;          // the narrowest and widest widths fitted
    double high_um = 0;
};
FittedMinimum fitted_minimum(const std::vector<std::pair<double, double>>& width_delay);

// The WG,opt entry of the chain table: "12.34 um" within the widths, "none within 2 to 30 um"
// outside them, and none_words where the fit has no minimum at all.
std::string minimum_entry(const FittedMinimum& minimum, const std::string& none_words);

// One line of signoff's models/reference.CORNER.csv. The index counts along our own table's
// index_1 and index_2, and kit_ps is the kit's table read at that point of ours.
struct ReferenceRow {
    int line = 0;
    std::string cell;
    std::string arc;                    // RELATED-PIN, as "A-Z"
    std::string timing_type;
    std::string table;                  // cell_rise, fall_transition, ...
    std::vector<std::size_t> index;
    double own_ps = 0;
    double kit_ps = 0;
};

// A missing file, a wrong header or a garbled line is an Error naming the file and line.
std::vector<ReferenceRow> read_reference(const std::filesystem::path& csv);

// Signed errors in % of every row (own_ps against kit_ps)
std::vector<double> reference_errors(const std::filesystem::path& csv);

// A three-state cell's rows of the reference csv, each as signoff compared it (our table as
// written, indexed by C_Z plus the outside load) and as it would read had the whole index been
// placed outside the cell: our table at the same point with C_Z of the table's edge added to the
// load. Every row's own_ps must be the written entry at its index, and every table of the data
// and enable arcs must have rows that fill a rectangle of our grid; anything else is an Error
// naming the file and line.
struct ShiftedError {
    std::string timing_type;            // combinational or three_state_enable
    double with_shift_pct = 0;
    double without_shift_pct = 0;
};
std::vector<ShiftedError> shift_errors(const liberty::Cell& cell, const std::filesystem::path& csv);

double median(std::vector<double> values);

// A cell's one three_state_disable group: cell_rise is 0 to Z and cell_fall 1 to Z, in s and F
struct DisableTables {
    std::string related_pin;
    liberty::Table zero_to_z;
    liberty::Table one_to_z;
};

// From a kit's shipped Liberty, read with our Liberty syntax and the file's own units, for the
// report's comparison only: nothing of it goes into a written library. A file that cannot be
// read, a cell that is not there, no such group or more than one, and a table that is missing,
// garbled or ragged are each an Error naming file:line.
DisableTables kit_disable_tables(const std::filesystem::path& lib, const std::string& cell);

// From a written cell; no three-state output or no such group (or more than one) is an Error
DisableTables written_disable_tables(const liberty::Cell& cell);

// One slew of the kit's index: our entry there (our rows are flat in load, so it is read at our
// first load), and the kit's at its least and its largest load
struct DisableRow {
    double slew = 0;                    // s
    double ours = 0;                    // s
    double kit_least = 0;               // s, at the kit's first load
    double kit_largest = 0;             // s, at its last
};

// Each slew of the kit's table; one outside our index is an Error
std::vector<DisableRow> disable_rows(const liberty::Table& ours, const liberty::Table& kit);

// The report's section on the disable arcs of a kit cell: the two definitions and, for each
// edge, our entries beside the kit's with the signed difference. kit_source names the file.
std::string disable_section(const std::string& cell, const DisableTables& ours, const DisableTables& kit,
                            const std::string& kit_source);

struct LibertyRuns {
    std::filesystem::path library;      // build/KIT/NAME of a whole-library char run
    std::string library_run;
    std::filesystem::path signoff;      // build/signoff/NAME of the sample's signoff run
    std::string signoff_run;
    std::filesystem::path study;        // a study folder at the corner's supply
    std::string study_run;
    std::filesystem::path bus;          // build/KIT/NAME of the three-state library's char run
    std::string bus_run;
    std::filesystem::path bus_signoff;  // build/signoff/NAME of the three-state sample's signoff run
    std::string bus_signoff_run;
};

// doc/reports/liberty_KIT.md and liberty_KIT/ with the histogram.
void write_liberty_report(const Kit& kit, const Corner& corner, const LibertyRuns& runs,
                          const std::filesystem::path& reports_dir);

}  // namespace farwire::report
