#pragma once

#include <string>
#include <vector>

#include "liberty/library.hpp"

namespace farwire::test {

// 2x2 table in ps by transition and load, stored in seconds
inline liberty::Table table_in_ps(double first, double second, double third, double fourth) {
    liberty::Table table;
    table.index_1 = {20e-12, 400e-12};
    table.index_2 = {2e-15, 80e-15};
    table.values = {{first * 1e-12, second * 1e-12}, {third * 1e-12, fourth * 1e-12}};
    return table;
}

inline liberty::Timing three_state_arc(const std::string& related_pin, const std::string& sense,
                                       const std::string& type, const liberty::Table& rise,
                                       const liberty::Table& fall) {
    liberty::Timing arc;
    arc.related_pin = related_pin;
    arc.sense = sense;
    arc.type = type;
    arc.cell_rise = rise;
    arc.cell_fall = fall;
    return arc;
}

// A three-state buffer: Z follows A while TE_B is low and floats while it is high. Every
// first entry differs so that a swapped pair of specify delays shows: A to Z 61 and 54 ps,
// Z to 1 83 ps, Z to 0 77 ps, 0 to Z 46 ps and 1 to Z 39 ps. Z's capacitance with the driver
// off is 247 fF rising and 241.5 fF falling.
inline liberty::Cell three_state_buffer() {
    liberty::Cell cell;
    cell.name = "fw_ebuf_test";
    cell.area = 8.75;
    cell.pg_pins = {{"VGND", "primary_ground", "VNB"},
                    {"VNB", "pwell", ""},
                    {"VPB", "nwell", ""},
                    {"VPWR", "primary_power", "VPB"}};

    liberty::Pin a;
    a.name = "A";
    a.direction = "input";
    a.rise_capacitance = 1.9e-15;
    a.fall_capacitance = 1.8e-15;

    liberty::Pin enable;
    enable.name = "TE_B";
    enable.direction = "input";
    enable.rise_capacitance = 3.4e-15;
    enable.fall_capacitance = 3.1e-15;

    liberty::Pin z;
    z.name = "Z";
    z.direction = "output";
    z.function = "A";
    z.three_state = "TE_B";
    z.rise_capacitance = 247e-15;
    z.fall_capacitance = 241.5e-15;

    // Data arc
    liberty::Timing data = three_state_arc("A", "positive_unate", "combinational", table_in_ps(61, 412, 95, 466),
                                           table_in_ps(54, 298, 88, 351));
    data.rise_transition = table_in_ps(35, 610, 72, 655);
    data.fall_transition = table_in_ps(29, 433, 66, 478);

    // Enable and disable arcs, the disable without transition tables as the output floats
    liberty::Timing enable_arc = three_state_arc("TE_B", "negative_unate", "three_state_enable",
                                                 table_in_ps(83, 437, 121, 489), table_in_ps(77, 319, 114, 372));
    enable_arc.rise_transition = table_in_ps(37, 614, 75, 662);
    enable_arc.fall_transition = table_in_ps(31, 438, 69, 483);
    liberty::Timing disable_arc = three_state_arc("TE_B", "positive_unate", "three_state_disable",
                                                  table_in_ps(46, 58, 92, 104), table_in_ps(39, 51, 85, 97));

    z.timings = {data, enable_arc, disable_arc};
    cell.pins = {a, enable, z};
    return cell;
}

inline liberty::Library three_state_library(const liberty::Header& header) {
    liberty::Library library;
    library.name = "farwire_three_state";
    library.header = header;
    library.voltage_map = {{"VGND", 0}, {"VNB", 0}, {"VPB", header.voltage}, {"VPWR", header.voltage}};
    library.cells = {three_state_buffer()};
    return library;
}

}  // namespace farwire::test
