#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace farwire::liberty {

// Every number here is in SI units (s, F, V, W); the writer scales to the header's units.

// index_1 is the input transition, index_2 the output load; values[i][j] belongs to
// index_1[i] and index_2[j]. A table of the input transition alone (hidden power) has an
// empty index_2 and one row of values, values[0][i] belonging to index_1[i].
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

// A three_state_enable group's cell_rise is Z to 1 and cell_fall Z to 0; a
// three_state_disable group's cell_rise is 0 to Z and cell_fall 1 to Z, and it has no
// transition tables (empty here), since the output floats.
struct Timing {
    std::string related_pin;
    std::string sense;                  // positive_unate, negative_unate, non_unate
    std::string type = "combinational"; // combinational, three_state_enable, three_state_disable
    std::string when;                   // empty: no condition
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

// Energy per transition in J: on an output pin, of an arc from related_pin (rise_power and
// fall_power by the output's edge, input transition by output load); on an input pin, of a
// transition of that pin that leaves every output still (by the input's edge, input
// transition only), under its when.
struct InternalPower {
    std::string related_pin;            // output pins only
    std::string when;                   // empty: no condition
    Table rise_power;
    Table fall_power;
};

struct Leakage {
    std::string when;
    double power = 0;                   // W
};

struct Pin {
    std::string name;
    std::string direction;              // input, output
    std::string function;               // outputs only, in Liberty syntax: "(!A)"
    std::string three_state;            // outputs only: where it holds, the output floats
    double rise_capacitance = 0;        // inputs, and three-state outputs with the driver off
    double fall_capacitance = 0;
    double max_capacitance = 0;         // outputs: the top of their load index; 0 for none
    std::string related_power = "VPWR";
    std::string related_ground = "VGND";
    std::vector<Timing> timings;        // outputs only
    std::vector<InternalPower> internal_powers;
};

struct PgPin {
    std::string name;
    std::string type;                   // primary_power, primary_ground, nwell, pwell
    std::string related_bias;           // empty where there is none
};

struct Cell {
    std::string name;
    double area = 0;                    // um^2, as Liberty states area
    bool dont_use = false;
    std::vector<Leakage> leakage;       // per input state; cell_leakage_power is their mean
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
};

// What is read from the kit's shipped Liberty of the same corner, above its first cell.
struct Header {
    std::filesystem::path source;
    double time_unit = 1e-9;            // s
    double capacitance_unit = 1e-12;    // F
    double voltage_unit = 1;            // V
    double leakage_unit = 1e-9;         // W, leakage_power_unit
    double input_threshold_rise = 0.5;  // shares of the swing
    double input_threshold_fall = 0.5;
    double output_threshold_rise = 0.5;
    double output_threshold_fall = 0.5;
    double slew_lower_rise = 0.2;
    double slew_lower_fall = 0.2;
    double slew_upper_rise = 0.8;
    double slew_upper_fall = 0.8;
    double slew_derate = 1;
    double nom_process = 1;
    double nom_temperature = 25;
    double nom_voltage = 0;
    std::string operating_conditions;   // its name
    double process = 1;
    double temperature = 25;
    double voltage = 0;
    std::vector<std::pair<std::string, double>> voltage_map;   // empty where the header has none
    // Attributes written back as the header states them: the units, thresholds, derate,
    // nom_* and default_operating_conditions, each as (name, text after the colon or
    // inside the parentheses).
    std::vector<std::pair<std::string, std::string>> attributes;
};

struct Library {
    std::string comment;                // written as the first line where it is set
    std::string name;
    Header header;
    std::vector<std::pair<std::string, double>> voltage_map;   // what is written
    std::vector<Cell> cells;
};

}  // namespace farwire::liberty
