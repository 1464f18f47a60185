#include "char/energy.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace farwire::characterise {

namespace {

void check(double value, const std::string& what) {
    if (!std::isfinite(value)) throw Error("energy: " + what + " is not a finite number");
}

}  // namespace

double leakage_energy(const ChargeRecord& record, double vdd) {
    check(record.current_before, "the supply current before the edge");
    check(record.current_after, "the supply current after the edge");
    if (!(record.window > 0)) throw Error("energy: the window is not positive");
    return vdd * 0.5 * (record.current_before + record.current_after) * record.window;
}

double internal_energy(const ChargeRecord& record, double vdd, double load, bool output_moves) {
    check(record.charge, "the supply charge");
    check(load, "the load");
    const double supply = record.charge * vdd;
    const double stored = output_moves ? 0.5 * load * vdd * vdd : 0.0;
    return supply - leakage_energy(record, vdd) - stored;
}

double power_energy(const PowerRecord& record, double vdd, bool output_moves) {
    check(record.supply_energy, "the supply energy");
    check(record.load_charge, "the charge into the load");
    const ChargeRecord leakage{0, record.current_before, record.current_after, record.window};
    const double stored = output_moves ? 0.5 * std::fabs(record.load_charge) * vdd : 0.0;
    return record.supply_energy - stored - leakage_energy(leakage, vdd);
}

double driven_energy(const PowerRecord& record, double vdd, double z_capacitance) {
    check(z_capacitance, "Z's capacitance");
    if (!(z_capacitance > 0)) throw Error("energy: Z's capacitance is not above zero");
    return power_energy(record, vdd, true) - 0.5 * z_capacitance * vdd * vdd;
}

double floating_energy(const PowerRecord& record, double vdd) { return power_energy(record, vdd, false); }

PointEnergy costlier_cycle(const std::vector<PointEnergy>& levels) {
    if (levels.empty()) throw Error("no bus level to take the costlier cycle of");
    PointEnergy costlier = levels.front();
    for (const PointEnergy& level : levels) {
        if (!std::isfinite(level.rise) || !std::isfinite(level.fall))
            throw Error("a bus level's energy is not a number");
        if (level.rise + level.fall > costlier.rise + costlier.fall) costlier = level;
    }
    return costlier;
}

double energy_bound(double reference) {
    check(reference, "the reference energy");
    return std::max(0.05 * std::fabs(reference), 1e-15);
}

double energy_error_of_bound(double value, double reference) {
    check(value, "the energy");
    return std::fabs(value - reference) / energy_bound(reference);
}

void take_worst(ClassWorst& worst, double value, double reference, const std::string& where) {
    const double error = energy_error_of_bound(value, reference);
    if (error > worst.error_of_bound) worst = {error, where, value, reference};
}

}  // namespace farwire::characterise
