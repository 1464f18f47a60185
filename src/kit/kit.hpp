#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/pool.hpp"

namespace farwire {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

struct Wire {
    std::string layer;          // kit name of the routing layer (met1, Metal1)
    std::string magic_layer;    // Magic paint type
    double width_um = 0;
    double sheet_ohm = 0;       // kit's sheet resistance at tref_c
    double thickness_um = 0;
    double height_um = 0;       // bottom of the layer above the substrate
    double eps_r = 3.9;
    double tc1 = 0;
    double tc2 = 0;
    double tref_c = 25;
    std::string magicrc;
    std::string magic_tech;
};

struct Inverter {
    std::string nmos;
    std::string pmos;
    double length_um = 0;
    double nmos_finger_um = 1;
    double pmos_finger_um = 2;
    std::string prefix = "X";   // instance letter for the kit's devices
    std::string unit;           // suffix of w and l ("u" where the models take metres)
};

// Rough device figures that size a ring transient's stop time, never a result.
struct Estimate {
    double driver_ohm_um = 0;       // on-resistance of a 1 um finger pair
    double gate_farad_per_um = 0;   // input capacitance per um of WG
    double intrinsic_s = 0;
};

struct StudyPlan {
    std::vector<double> fit_widths_um;
    std::vector<double> unseen_widths_um;
    std::vector<double> fit_lengths_mm;
    std::vector<double> heldout_lengths_mm;
    std::vector<double> sweep_widths_um;
    std::vector<double> sweep_lengths_mm;
    int stages = 5;
};

// A kit cell that drives lanes, simulated from the kit's SPICE netlist as shipped.
struct Driver {
    std::string name;               // full kit name
    std::vector<std::string> inputs;
    std::string output;
    std::string function;           // Liberty syntax
    std::string three_state;        // Liberty syntax: the output floats where it holds; empty for none
    double drive_ohm = 0;           // rough output resistance, sizes transients only
    std::string left_out;           // why the driver and its lanes stay out of every library
};

// What the characteriser needs of the kit's standard-cell library.
struct CellLibrary {
    std::string spice;              // the kit's SPICE netlist
    std::string lef;                // the kit's LEF, for cell areas
    std::string liberty;            // shipped Liberty, "{corner}" in its name; only its header is read
    std::string prefix;             // dropped from kit names in lane names
    std::vector<double> own_widths_um;
    std::vector<double> lane_lengths_mm;
    double fastest_slew_s = 0;      // first input transition of the kit's own tables
    int grid_points = 8;
    int bus_lanes = 0;              // three-state lanes that one net is built to hold; 0 with no three-state driver
    std::string nwell;              // bias pins of the kit cells, empty where there are none
    std::string pwell;
    std::vector<Driver> drivers;
    std::vector<Corner> corners;    // Liberty corners
};

struct Kit {
    std::string name;
    std::filesystem::path file;
    std::string signoff_kit;
    std::map<std::string, std::vector<std::string>> model_lines;  // by process
    std::vector<std::string> spiceinit;        // lines written to .spiceinit in every run folder
    std::string spiceinit_copy;                // kit file copied beside each deck instead, if set
    std::map<std::string, std::string> env;    // extra environment for ngspice
    std::string power;                         // supply nets of the own cells
    std::string ground;
    std::vector<std::string> supplies;
    Inverter inverter;
    Wire wire;
    StudyPlan study;
    Estimate estimate;
    std::vector<Corner> study_corners;
    CellLibrary library;            // empty drivers where the kit has no [library] yet

    const Corner& study_corner(const std::string& name) const;
    const Corner& library_corner(const std::string& name) const;
    const std::vector<std::string>& models(const std::string& process) const;
};

// A lane length in whole micrometres, as the lane's name (fw_DRIVER_LOADLLLL) gives it. Two lane
// lengths of a kit that round to the same micrometre would name the same cells, and load_kit
// refuses them.
long lane_length_um(double length_mm);

// The corner header of a standalone run, byte for byte what signoff gives a bench for the
// same corner: title, the kit's model lines, seed, temperature and supply.
std::string kit_corner_text(const Kit& kit, const Corner& corner);

// What every run folder of the kit needs beside the deck: .spiceinit lines or a copy of the
// kit's own, and the environment.
void set_up_run(const Kit& kit, spice::Job& job);

// Reads kits/NAME.toml below root; an unknown kit name or a malformed file is an Error
// that names the file and line.
Kit load_kit(const std::string& name, const std::filesystem::path& root);
Kit load_kit_file(const std::filesystem::path& file);

}  // namespace farwire
