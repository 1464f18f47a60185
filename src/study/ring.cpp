#include "study/ring.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "common/error.hpp"
#include "spice/render.hpp"

namespace farwire::study {

namespace {

std::string number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

// Stop time in periods of the estimated stage delay. The period is measured over rises 2 to 5
// of the probe and the deck's autostop ends the run at rise 5, so the margin costs nothing.
constexpr double periods_simulated = 8;
// The step limit is a 2000th of the estimated stop time, and reltol does the rest near the edges.
constexpr double points_per_transient = 2000;

}  // namespace

std::string load_name(Load load) {
    return load == Load::comb ? "comb" : "serp";
}

std::string inverter_subckt(const Kit& kit, const std::string& name, int width_um) {
    if (width_um < 1) throw Error("inverter width must be at least one finger, got " + std::to_string(width_um));
    const auto& device = kit.inverter;
    std::ostringstream out;
    out << ".subckt " << name << " a y vdd vss\n";
    for (int finger = 1; finger <= width_um; ++finger) {
        out << device.prefix << "n" << finger << " y a vss vss " << device.nmos << " w=" << number(device.nmos_finger_um)
            << device.unit << " l=" << number(device.length_um) << device.unit << "\n";
        out << device.prefix << "p" << finger << " y a vdd vdd " << device.pmos << " w=" << number(device.pmos_finger_um)
            << device.unit << " l=" << number(device.length_um) << device.unit << "\n";
    }
    out << ".ends " << name << "\n";
    return out.str();
}

double estimated_stage_delay_s(const Kit& kit, const wire::PerLength& line, Load load, double width_um,
                               double length_mm) {
    double length_um = length_mm * 1000;
    double r_line = load == Load::comb ? 0.0 : line.resistance_ohm_per_um * length_um;
    double c_line = line.capacitance_fF_per_um * length_um * 1e-15;
    double r_driver = kit.estimate.driver_ohm_um / width_um;
    double c_gate = kit.estimate.gate_farad_per_um * width_um;
    return 0.7 * r_driver * (c_line + c_gate) + 0.4 * r_line * c_line + 0.7 * r_line * c_gate
           + kit.estimate.intrinsic_s;
}

std::string tau_name(double length_mm) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "tau_%04d", static_cast<int>(std::lround(length_mm * 1000)));
    return buffer;
}

spice::Job ring_job(const Kit& kit, const wire::PerLength& line, const RingDeck& ring,
                    const std::string& corner_text, double vdd, const std::filesystem::path& decks) {
    if (ring.lengths_mm.empty()) throw Error("ring deck " + ring.name + " has no lengths");
    int width = static_cast<int>(std::lround(ring.width_um));
    if (std::fabs(width - ring.width_um) > 1e-9) {
        throw Error("ring deck " + ring.name + ": width " + number(ring.width_um) + " um is not a whole number of fingers");
    }
    int stages = kit.study.stages;

    // line subcircuit
    std::string line_subckt;
    if (ring.load == Load::comb) {
        line_subckt = spice::render_file(decks / "comb.sp", {{"name", "line"}});
    } else {
        line_subckt = wire::ladder_subckt_param("line", "rline", "cline", 10, kit.wire);
    }

    // ring netlist and start-up
    std::ostringstream netlist;
    std::ostringstream initial;
    for (int stage = 0; stage < stages; ++stage) {
        int previous = (stage + stages - 1) % stages;
        netlist << "xdrv" << stage << " f" << previous << " d" << stage << " " << kit.power << " 0 driver\n";
        netlist << "xline" << stage << " d" << stage << " f" << stage << " line\n";
    }
    initial << ".ic";
    for (int stage = 0; stage + 1 < stages; ++stage) {
        initial << " v(d" << stage << ")=" << (stage % 2 == 0 ? "0" : "{vdd}");
    }

    // one transient per length
    const std::string probe = "f0";
    std::string points;
    std::vector<std::string> expected;
    for (double length : ring.lengths_mm) {
        double stage_delay = estimated_stage_delay_s(kit, line, ring.load, ring.width_um, length);
        double stop = periods_simulated * 2 * stages * stage_delay;
        points += spice::render_file(decks / "ring_point.sp",
                                     {{"length_mm", number(length)},
                                      {"tstep", number(stop / points_per_transient)},
                                      {"tstop", number(stop)},
                                      {"probe", probe},
                                      {"half_vdd", number(vdd / 2)},
                                      {"transitions", number(2 * stages)},
                                      {"name", tau_name(length)}});
        expected.push_back(tau_name(length));
    }

    spice::Values values{
        {"stages", std::to_string(stages)},
        {"driver", "WG = " + std::to_string(width) + " um"},
        {"load", load_name(ring.load)},
        {"first_length_mm", number(ring.lengths_mm.front())},
        {"r_ohm_per_mm", number(line.resistance_ohm_per_um * 1000)},
        {"c_farad_per_mm", number(line.capacitance_fF_per_um * 1e-12)},
        {"driver_subckt", inverter_subckt(kit, "driver", width)},
        {"line_subckt", line_subckt},
        {"power", kit.power},
        {"ring", netlist.str()},
        {"initial", initial.str()},
        {"probe", probe},
        {"half_vdd", number(vdd / 2)},
        {"points", points},
        {"corner", corner_text},
    };

    spice::Job job;
    job.name = ring.name;
    job.deck = spice::render_file(decks / "ring.sp", values);
    job.expected = expected;
    set_up_run(kit, job);
    return job;
}

}  // namespace farwire::study
