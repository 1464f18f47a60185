#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "kit/kit.hpp"
#include "liberty/library.hpp"
#include "spice/pool.hpp"

namespace farwire::proof {

// A side input that the lane-power deck holds at one level for the whole run
struct Hold {
    std::string pin;
    bool high = false;
};

// A cell of a written library as the lane-power deck drives it: one input toggles and every
// other input is held.
struct LaneCell {
    std::string name;
    std::vector<std::string> ports;     // subckt order
    std::string input;
    std::string output;
    std::vector<Hold> holds;
    bool floating = false;              // the holds turn the output's driver off
    std::optional<bool> bus;            // the output held at 0 or vdd by an ideal source
    std::string netlist;                // every subckt the cell needs
};

// Holds given as PIN=0 or PIN=1. Any other level, a missing pin name or a pin given twice is
// an Error.
std::vector<Hold> parse_holds(const std::vector<std::string>& texts);

// The bus level given as 0 or 1, none where texts is empty. Another level or a second level
// is an Error.
std::optional<bool> parse_bus(const std::vector<std::string>& texts);

struct Toggling {
    double period_s = 0;
    double slew_s = 0;                  // between the header's slew thresholds
    double load_farad = 0;              // on the output
    int cycles = 6;                     // the first is left out of the average
};

// Ports of the one .subckt named cell in a netlist, in order. None, or a second definition,
// is an Error naming source (and line).
std::vector<std::string> subckt_ports(const std::string& netlist, const std::string& source, const std::string& cell);

// The netlist that farwire char wrote for a cell (every subckt the cell needs) and the ports of
// the cell's own subckt
struct WrittenNetlist {
    std::filesystem::path file;
    std::string text;
    std::vector<std::string> ports;
};
WrittenNetlist written_netlist(const std::filesystem::path& library_dir, const Corner& corner, const std::string& cell);

// The cell's netlist from DIR/netlists/CORNER/CELL.sp and its pins from the one Liberty file
// in DIR/lib/CORNER. A held pin that is no input of the cell is an Error, and so is a cell left
// with other than one free input and one output. A bus level needs holds under which the
// output's three_state holds at both levels of the free input.
LaneCell written_cell(const std::filesystem::path& library_dir, const Corner& corner, const std::string& cell,
                      const std::vector<Hold>& holds = {}, std::optional<bool> bus = std::nullopt);

// The input toggles as a periodic pulse of straight ramps whose 50% points lie half a period
// apart, and each held pin sits on a source at 0 or vdd, as does a floating output on the bus.
// The deck prints power: the supply's voltage times the average current drawn from the high
// supplies (power and n-well) over cycles 2 to N, in W, and the output's lowest and highest
// level over those cycles (low and high, in V). The bus source is no supply.
spice::Job lane_power_job(const Kit& kit, const Corner& corner, const liberty::Header& header, const LaneCell& cell,
                          const Toggling& toggling, const std::string& job_name, const std::string& corner_text,
                          const std::filesystem::path& decks);

struct LanePower {
    double power_w = 0;
    double low_v = 0;
    double high_v = 0;
};

// Runs that deck on the kit's corner header.
LanePower lane_power(const Kit& kit, const Corner& corner, const LaneCell& cell, const Toggling& toggling,
                  const std::filesystem::path& decks, const spice::PoolOptions& pool, bool* cached = nullptr);

}  // namespace farwire::proof
