#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "kit/kit.hpp"

namespace farwire::wire {

// Magic writes capacitance in aF. Every extracted value passes through here exactly once.
double attofarad_to_femtofarad(double attofarad);

// Magic output
struct ExtNode {
    std::string name;
    double resistance_ohm = 0;    // Magic's lumped estimate, not used for R'
    double capacitance_aF = 0;    // to substrate
};

struct ExtFile {
    double rscale = 0;
    double cscale = 0;
    std::vector<ExtNode> nodes;   // substrate excluded
};

struct ResNode {
    std::string name;
    long x = 0;                   // Magic internal units
    long y = 0;
};

struct Resistor {
    std::string from;
    std::string to;
    double ohm = 0;
};

struct ResExt {
    std::vector<ResNode> nodes;
    std::vector<Resistor> resistors;
};

ExtFile read_ext(const std::filesystem::path& file);
ResExt read_res_ext(const std::filesystem::path& file);

// Resistance between two nodes of a resistor network. A node missing from the
// network, or two nodes with no path between them, is an Error naming source.
double network_resistance(const std::vector<Resistor>& resistors, const std::string& from,
                          const std::string& to, const std::string& source);

struct Extraction {
    double length_um = 0;         // drawn
    double width_um = 0;
    double span_um = 0;           // between the near and far rnodes
    double resistance_ohm = 0;    // near to far, over span_um
    double capacitance_fF = 0;    // whole line to substrate, over length_um
    std::filesystem::path ext_file;
    std::filesystem::path res_file;

    double resistance_per_um() const { return resistance_ohm / span_um; }
    double capacitance_per_um() const { return capacitance_fF / length_um; }
};

// Reads a finished Magic run in dir: the log lines "farwire: drawn_..." and the
// CELL.ext and CELL.res.ext files.
Extraction read_extraction(const std::filesystem::path& dir, const std::string& cell,
                           const std::filesystem::path& log);

// Paints an isolated straight line at the layer's width and extracts it with Magic in
// work_dir. Magic missing, a failed run or an unparsed line is an Error. The default
// script path holds only when the project root is the current folder.
Extraction extract_line(const Wire& wire, const std::filesystem::path& work_dir, double length_um,
                        const std::filesystem::path& script = "magic/extract_line.tcl");

// Hand calculation
double hand_resistance_per_um(const Wire& wire);     // ohm/um
double hand_capacitance_per_um(const Wire& wire);    // fF/um
double resistance_at(double r_at_tref, const Wire& wire, double temp_c);

// (value - reference) / reference in percent
double percent_error(double value, double reference);
// |error| <= bound; a value that is not finite never passes
bool within(double error_pct, double bound_pct);

constexpr double resistance_bound_pct = 2;
constexpr double capacitance_bound_pct = 30;

struct PerLength {
    std::string layer;
    double width_um = 0;
    double length_um = 0;
    double resistance_ohm_per_um = 0;
    double capacitance_fF_per_um = 0;
    double hand_resistance_ohm_per_um = 0;
    double hand_capacitance_fF_per_um = 0;
    double resistance_error_pct = 0;
    double capacitance_error_pct = 0;
};

PerLength per_length(const Extraction& extraction, const Wire& wire);
bool resistance_within(const PerLength& values);
bool capacitance_within(const PerLength& values);

// build/KIT/wire/LAYER.toml
std::filesystem::path wire_file(const std::filesystem::path& build_dir, const std::string& kit,
                                const std::string& layer);
void write_wire_file(const std::filesystem::path& file, const PerLength& values);
PerLength read_wire_file(const std::filesystem::path& file);

// RC ladder (ladder.cpp)

// .subckt NAME in out: `segments` equal pi segments, each R/segments in series with
// C/(2 segments) at both ends, and a resistor model carrying the layer's tc1, tc2 and
// reference temperature (tnom) so the line follows the simulation temperature.
std::string ladder_subckt(const std::string& name, double r_total_ohm, double c_total_fF, int segments,
                          const Wire& wire);

// The same ladder with its totals taken from deck parameters, r_param in ohm and c_param
// in farad, so a deck can change the length with alterparam. ladder_totals cannot sum it.
std::string ladder_subckt_param(const std::string& name, const std::string& r_param,
                                const std::string& c_param, int segments, const Wire& wire);

}  // namespace farwire::wire
