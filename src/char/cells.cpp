#include "char/cells.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "char/logic.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace farwire::characterise {

namespace {

std::string number(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::toupper(c); });
    return text;
}

// Supply pins of our own cells in the kit's order of names, sorted as the kit sorts its ports
std::vector<std::string> supply_ports(const Kit& kit) {
    std::vector<std::string> ports = kit.supplies;
    std::sort(ports.begin(), ports.end());
    return ports;
}

std::string own_subckt(const Kit& kit, const std::string& name, int fingers, std::vector<std::string>* ports) {
    const auto& device = kit.inverter;
    const std::string nbulk = kit.library.pwell.empty() ? kit.ground : kit.library.pwell;
    const std::string pbulk = kit.library.nwell.empty() ? kit.power : kit.library.nwell;
    *ports = {"A"};
    for (const auto& supply : supply_ports(kit)) ports->push_back(supply);
    ports->push_back("Y");

    std::ostringstream out;
    out << "* own inverter: " << fingers << " fingers of " << number(device.nmos_finger_um) << " um " << device.nmos
        << " and " << number(device.pmos_finger_um) << " um " << device.pmos << "\n.subckt " << name;
    for (const auto& port : *ports) out << ' ' << port;
    out << '\n';
    for (int finger = 1; finger <= fingers; ++finger) {
        out << device.prefix << "n" << finger << " Y A " << kit.ground << ' ' << nbulk << ' ' << device.nmos
            << " w=" << number(device.nmos_finger_um) << device.unit << " l=" << number(device.length_um)
            << device.unit << '\n';
        out << device.prefix << "p" << finger << " Y A " << kit.power << ' ' << pbulk << ' ' << device.pmos
            << " w=" << number(device.pmos_finger_um) << device.unit << " l=" << number(device.length_um)
            << device.unit << '\n';
    }
    out << ".ends " << name << '\n';
    return out.str();
}

CellSpec lane_of(const Kit& kit, const wire::PerLength& wire, const CellSpec& driver, Line line, double length_mm) {
    CellSpec lane;
    lane.name = lane_name(kit, driver.name, line, length_mm);
    lane.kind = Kind::lane;
    lane.inputs = driver.inputs;
    lane.output = driver.output;
    lane.function = driver.function;
    lane.three_state = driver.three_state;
    lane.ports = driver.ports;
    lane.dont_use = true;
    lane.drive_ohm = driver.drive_ohm;
    lane.driver = driver.name;
    if (!driver.left_out.empty())
        lane.left_out = "its driver " + driver.name + " is left out, and the lane is simulated from the same netlist";
    lane.line = line;
    lane.length_mm = length_mm;
    lane.line_ohm = wire.resistance_ohm_per_um * length_mm * 1000;
    lane.line_farad = wire.capacitance_fF_per_um * length_mm * 1000 * 1e-15;

    // driver, line, lane
    std::ostringstream out;
    out << driver.netlist;
    const std::string line_name = lane.name + "_line";
    if (line == Line::serpentine) {
        out << wire::ladder_subckt(line_name, lane.line_ohm, lane.line_farad * 1e15, 10, kit.wire);
    } else {
        out << "* " << kit.wire.layer << ": the line's capacitance lumped on the driver output\n"
            << ".subckt " << line_name << " in out\nrshort in out 1m\ncline in 0 " << number(lane.line_farad * 1e15)
            << "f\n.ends " << line_name << '\n';
    }
    out << "* " << lane.name << ": " << driver.name << " driving " << number(length_mm * 1000) << " um of "
        << kit.wire.layer << " (" << number(lane.line_ohm) << " ohm, " << number(lane.line_farad * 1e15)
        << " fF), output at the far end\n.subckt " << lane.name;
    for (const auto& port : lane.ports) out << ' ' << port;
    out << "\nxdriver";
    for (const auto& port : driver.ports) out << ' ' << (port == driver.output ? std::string("near") : port);
    out << ' ' << driver.name << "\nxline near " << lane.output << ' ' << line_name << "\n.ends " << lane.name << '\n';
    lane.netlist = out.str();
    return lane;
}

}  // namespace

std::string own_name(double width_um) {
    std::string text = number(width_um);
    std::replace(text.begin(), text.end(), '.', 'p');
    return "fw_invw" + text;
}

std::string lane_name(const Kit& kit, const std::string& driver, Line line, double length_mm) {
    std::string base = driver;
    if (!kit.library.prefix.empty() && base.rfind(kit.library.prefix, 0) == 0)
        base = base.substr(kit.library.prefix.size());
    else if (base.rfind("fw_", 0) == 0)
        base = base.substr(3);
    char length[16];
    std::snprintf(length, sizeof length, "%04d", static_cast<int>(lane_length_um(length_mm)));
    return "fw_" + base + (line == Line::comb ? "_comb" : "_serp") + length;
}

std::string kit_subckt(const std::string& spice_text, const std::string& spice_file, const std::string& cell,
                       std::vector<std::string>* ports) {
    std::istringstream in(spice_text);
    std::string line, out;
    bool inside = false;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        const auto words = words_of(line);
        if (!inside) {
            if (words.size() >= 2 && upper(words[0]) == ".SUBCKT" && words[1] == cell) {
                inside = true;
                ports->assign(words.begin() + 2, words.end());
                out = line + '\n';
            }
            continue;
        }
        if (!words.empty() && words[0] == "+")
            throw Error(at_line(spice_file, number_of_line) + ": continuation lines in " + cell + " are not read");
        out += line + '\n';
        if (!words.empty() && upper(words[0]) == ".ENDS") return out;
    }
    if (inside) throw Error(spice_file + ": subckt " + cell + " has no .ends");
    throw Error(spice_file + ": no subckt " + cell);
}

double lef_area(const std::string& lef_text, const std::string& lef_file, const std::string& cell) {
    std::istringstream in(lef_text);
    std::string line;
    bool inside = false;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        const auto words = words_of(line);
        if (words.size() >= 2 && words[0] == "MACRO") {
            inside = words[1] == cell;
            continue;
        }
        if (inside && words.size() >= 4 && words[0] == "SIZE" && words[2] == "BY") {
            try {
                return std::stod(words[1]) * std::stod(words[3]);
            } catch (const std::exception&) {
                throw Error(at_line(lef_file, number_of_line) + ": unreadable SIZE of " + cell);
            }
        }
        if (inside && words.size() >= 2 && words[0] == "END" && words[1] == cell) break;
    }
    throw Error(lef_file + ": no SIZE for macro " + cell);
}

std::vector<CellSpec> library_cells(const Kit& kit, const wire::PerLength& wire) {
    const auto& library = kit.library;
    if (library.drivers.empty()) throw Error(kit.file.string() + ": kit " + kit.name + " has no [library] and [[driver]]");
    const std::string spice = read_text(library.spice);
    const std::string lef = read_text(library.lef);

    std::vector<CellSpec> drivers;
    for (const auto& driver : library.drivers) {
        CellSpec cell;
        cell.name = driver.name;
        cell.kind = Kind::kit;
        cell.inputs = driver.inputs;
        cell.output = driver.output;
        cell.function = driver.function;
        cell.three_state = driver.three_state;
        cell.netlist = "* " + driver.name + " as shipped in " + library.spice + "\n" +
                       kit_subckt(spice, library.spice, driver.name, &cell.ports);
        cell.area_um2 = lef_area(lef, library.lef, driver.name);
        cell.drive_ohm = driver.drive_ohm;
        cell.left_out = driver.left_out;
        for (const auto& pin : cell.inputs)
            if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end())
                throw Error(library.spice + ": subckt " + driver.name + " has no port " + pin);
        try {
            Function(cell.function, cell.inputs);
            if (!cell.three_state.empty()) Function(cell.three_state, cell.inputs);
        } catch (const Error& failure) {
            throw Error(kit.file.string() + ": driver " + driver.name + ": " + failure.what());
        }
        drivers.push_back(cell);
    }
    for (double width : library.own_widths_um) {
        const int fingers = static_cast<int>(std::lround(width / kit.inverter.nmos_finger_um));
        if (fingers < 1 || std::fabs(fingers * kit.inverter.nmos_finger_um - width) > 1e-9)
            throw Error(kit.file.string() + ": own width " + number(width) + " um is not a whole number of fingers");
        CellSpec cell;
        cell.name = own_name(width);
        cell.kind = Kind::own;
        cell.inputs = {"A"};
        cell.output = "Y";
        cell.function = "(!A)";
        cell.netlist = own_subckt(kit, cell.name, fingers, &cell.ports);
        cell.dont_use = true;
        cell.drive_ohm = kit.estimate.driver_ohm_um / width;
        drivers.push_back(cell);
    }

    std::vector<CellSpec> cells = drivers;
    for (const auto& driver : drivers)
        for (Line line : {Line::comb, Line::serpentine})
            for (double length : library.lane_lengths_mm) cells.push_back(lane_of(kit, wire, driver, line, length));
    return cells;
}

std::vector<CellSpec> pick_cells(const std::vector<CellSpec>& all, const std::vector<std::string>& names) {
    std::vector<CellSpec> picked;
    for (const auto& name : names) {
        const auto found = std::find_if(all.begin(), all.end(), [&](const CellSpec& cell) { return cell.name == name; });
        if (found == all.end()) {
            std::string known;
            for (const auto& cell : all) known += " " + cell.name;
            throw Error("unknown cell '" + name + "' (known:" + known + ")");
        }
        picked.push_back(*found);
    }
    return picked;
}

}  // namespace farwire::characterise
