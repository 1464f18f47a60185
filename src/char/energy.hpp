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
// window, less C vdd^2 for the external load on a rising output. On a falling output the supply
// gives the load nothing. OpenSTA adds C vdd^2 / 2 per transition as switching power, so the
// load is counted once. A transition that leaves the output still (hidden power) has no load term.
double internal_energy(const ChargeRecord& record, double vdd, double load, bool output_rises);

// What the independent deck records: the integral of v(supply) i(supply) over the window, the
// integral of v(out) i(out) into the load, and the supply currents before and after.
struct PowerRecord {
    double supply_energy = 0;       // J
    double output_energy = 0;       // J into the load, negative where the load gives it back
    double current_before = 0;
    double current_after = 0;
    double window = 0;
};

// The same internal energy from v i: supply energy less the energy into the output, less the
// C vdd^2 / 2 stored on the load on either edge of the output, less the leakage over the window.
// Where the output holds (hidden power) no load energy is taken off.
double power_energy(const PowerRecord& record, double vdd, double load, bool output_moves);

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
