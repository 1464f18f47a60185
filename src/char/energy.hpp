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

// Internal energy of one transition (J): the supply charge times vdd, less the leakage over the
// window, less the C vdd^2 / 2 stored on the external load (the table's load index) on every edge
// where the output moves from rail to rail, rising or falling. On a rising output the supply
// delivers C vdd^2 for the load, so C vdd^2 / 2 stays in; on a falling output it delivers next to
// nothing, so the value is about -C vdd^2 / 2, as in the kit's tables (sky130A inv_2 at 0.331 pF
// and 1.5 ns: fall_power -0.540 pJ against C vdd^2 / 2 = 0.537 pJ). OpenSTA's switching power of
// C vdd^2 / 2 per transition then gives the supply energy of each edge. A transition that leaves
// the output still (hidden power) has no load term.
double internal_energy(const ChargeRecord& record, double vdd, double load, bool output_moves);

// What the independent deck records over the same window: the integral of v(supply) i(supply),
// the charge delivered into the probed load capacitor, and the supply currents before and after.
struct PowerRecord {
    double supply_energy = 0;       // J
    double load_charge = 0;         // C into the load, negative where the load gives it back
    double current_before = 0;
    double current_after = 0;
    double window = 0;
};

// The same internal energy from v i, with the load term measured rather than taken from the
// index: the supply energy less the leakage over the window, less |load charge| vdd / 2 (the
// energy stored on or taken from the load) where the output moves. Where the output holds (hidden
// power) nothing is taken off.
double power_energy(const PowerRecord& record, double vdd, bool output_moves);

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
