#pragma once

#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "wire/wire.hpp"

namespace farwire::characterise {

enum class Kind { kit, own, lane };
enum class Line { none, comb, serpentine };

// A cell of the written library and the netlist it is simulated from.
struct CellSpec {
    std::string name;
    Kind kind = Kind::kit;
    std::vector<std::string> inputs;
    std::string output;
    std::string function;
    std::string three_state;            // Liberty syntax; empty for an output that never floats
    std::vector<std::string> ports;     // subckt order
    std::string netlist;                // every subckt the cell needs, its own last
    double area_um2 = 0;
    bool dont_use = false;
    double drive_ohm = 0;               // sizes transients only
    std::string left_out;               // why the cell stays out of the library; empty when it goes in

    // lanes
    std::string driver;                 // the driving cell's name
    Line line = Line::none;
    double length_mm = 0;
    double line_ohm = 0;
    double line_farad = 0;
};

// fw_invwN for an own inverter of N um NMOS width ("p" for a decimal point)
std::string own_name(double width_um);
// fw_DRIVER_LOADLLLL: the driver's name without the kit prefix, comb or serp, length in um
std::string lane_name(const Kit& kit, const std::string& driver, Line line, double length_mm);

// Every cell of the kit's library: kit drivers, own inverters, then their lanes.
std::vector<CellSpec> library_cells(const Kit& kit, const wire::PerLength& wire);

// The named cells in the given order; an unknown name is an Error that lists the known ones.
std::vector<CellSpec> pick_cells(const std::vector<CellSpec>& all, const std::vector<std::string>& names);

// The subckt of one kit cell as shipped, and its port order.
std::string kit_subckt(const std::string& spice_text, const std::string& spice_file, const std::string& cell,
                       std::vector<std::string>* ports);

// Area (um^2) from the SIZE of the cell's LEF macro.
double lef_area(const std::string& lef_text, const std::string& lef_file, const std::string& cell);

}  // namespace farwire::characterise
