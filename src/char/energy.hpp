#pragma once

#include <string>
#include <vector>

namespace farwire::characterise {

// What one transient records of the supplies at vdd, over the window from the start of the
// input ramp to the end of the transient.
struct ChargeRecord {
    double charge = 0;              // C delivered by the supplies
    double current_before = 0;      // A drawn before the input moves
    double current_after = 0;       // A drawn at the end of the window
    double window = 0;              // s
};

// The leakage over the window: vdd times the mean of the currents before and after
double leakage_energy(const ChargeRecord& record, double vdd);

// Internal energy of one transition (J). This is the supply charge times vdd, less the leakage
// over the window, and on an edge where the output moves also less the C vdd^2 / 2 stored on or
// given back by the load index C. A falling output therefore comes out near -C vdd^2 / 2, as in the
// kit's own tables (sky130A inv_2 at 0.331 pF and 1.5 ns has fall_power -0.540 pJ against
// C vdd^2 / 2 = 0.537 pJ). OpenSTA adds C vdd^2 / 2 per transition as switching power, which
// brings each edge back to its supply energy.
double internal_energy(const ChargeRecord& record, double vdd, double load, bool output_moves);

// Record of the independent v i deck over the same window
struct PowerRecord {
    double supply_energy = 0;       // J
    double load_charge = 0;         // C into the probed load, negative where the load gives it back
    double current_before = 0;
    double current_after = 0;
    double window = 0;
};

// The same internal energy from v i. The load term is |load_charge| vdd / 2 from the probe instead
// of the load index, and a hidden edge has none.
double power_energy(const PowerRecord& record, double vdd, bool output_moves);

// The v i energy of an edge that moves a three-state output. Z's own capacitance (C_Z of that edge,
// as written on the pin) sits inside the cell, yet STA counts it with the net as switching energy, so
// its C_Z vdd^2 / 2 comes off beside the probe's |load_charge| vdd / 2. A C_Z that is not above zero
// is an Error.
double driven_energy(const PowerRecord& record, double vdd, double z_capacitance);

// The v i energy of a disable edge. The output floats once the driver is off and the load keeps
// what it holds, so nothing comes off but the leakage, not even the charge through the probe.
double floating_energy(const PowerRecord& record, double vdd);

// One point's energy on each output edge (hidden: each input edge), J
struct PointEnergy {
    double rise = 0;
    double fall = 0;
};

// Of the bus levels that hold a floating output, the one whose cycle (both edges) costs more,
// both edges from it. None, or a level that is not a number, is
// an Error.
PointEnergy costlier_cycle(const std::vector<PointEnergy>& levels);

// max(5% of the reference, 1 fJ)
double energy_bound(double reference);
// |value - reference| over energy_bound(reference); at most 1 holds
double energy_error_of_bound(double value, double reference);

// The worst point of one arc class (internal rise, internal fall, hidden rise, hidden fall)
struct ClassWorst {
    double error_of_bound = -1;     // -1 until a point is taken
    std::string where;
    double value = 0;
    double reference = 0;
};
void take_worst(ClassWorst& worst, double value, double reference, const std::string& where);

}  // namespace farwire::characterise
