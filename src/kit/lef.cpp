// Cell views from LEF and SPICE
#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace opcorner::kit {

namespace {

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

double lef_number(const fs::path& path, const std::string& text) {
    try {
        std::size_t used = 0;
        const double value = std::stod(text, &used);
        if (used == text.size() && value > 0) return value;
    } catch (const std::exception&) {
    }
    throw KitError(path.string() + ": bad SIZE value '" + text + "'");
}

void read_macro(const fs::path& path, const std::string& cell, CellView& view) {
    std::ifstream in(path);
    if (!in) throw KitError("cannot open LEF " + path.string());

    bool inside = false, sized = false;
    Pin* pin = nullptr;
    for (std::string line; std::getline(in, line);) {
        const auto words = split(line);
        if (words.empty()) continue;
        if (!inside) {
            inside = words.size() >= 2 && words[0] == "MACRO" && words[1] == cell;
            continue;
        }
        if (words[0] == "END" && words.size() >= 2 && words[1] == cell) break;

        // Read the size and the pin blocks
        if (words[0] == "SIZE" && !pin) {
            if (words.size() < 4 || words[2] != "BY") throw KitError(path.string() + ": bad SIZE line in " + cell);
            view.width_um = lef_number(path, words[1]);
            view.height_um = lef_number(path, words[3]);
            sized = true;
        } else if (words[0] == "PIN" && words.size() >= 2) {
            view.pins.push_back({words[1], "", "signal"});
            pin = &view.pins.back();
        } else if (pin && words[0] == "END" && words.size() >= 2 && words[1] == pin->name) {
            if (pin->direction.empty()) throw KitError(path.string() + ": pin " + pin->name + " of " + cell + " has no DIRECTION");
            pin = nullptr;
        } else if (pin && words[0] == "DIRECTION" && words.size() >= 2) {
            pin->direction = lower(words[1]);
        } else if (pin && words[0] == "USE" && words.size() >= 2) {
            pin->use = lower(words[1]);
        }
    }
    if (!inside) throw KitError("cell " + cell + " not found in LEF " + path.string());
    if (!sized) throw KitError(path.string() + ": macro " + cell + " has no SIZE");
    if (view.pins.empty()) throw KitError(path.string() + ": macro " + cell + " has no pins");
}

// Finds one subcircuit; false when the file has none of that name
bool read_subckt(const fs::path& path, const std::string& cell, std::vector<std::string>& ports, std::string& text) {
    std::ifstream in(path);
    if (!in) throw KitError("cannot open netlist " + path.string());

    bool inside = false, header = false;
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const auto words = split(line);
        if (!inside) {
            if (words.size() < 2 || lower(words[0]) != ".subckt" || words[1] != cell) continue;
            inside = header = true;
            ports.assign(words.begin() + 2, words.end());
            text = line + "\n";
            continue;
        }
        text += line + "\n";

        // Collect ports from continuation lines of the .subckt card
        if (header && !line.empty() && line[0] == '+') {
            const auto more = split(line.substr(1));
            ports.insert(ports.end(), more.begin(), more.end());
            continue;
        }
        header = false;
        if (!words.empty() && lower(words[0]) == ".ends") return true;
    }
    if (inside) throw KitError(path.string() + ": subcircuit " + cell + " has no .ends");
    return false;
}

}  // namespace

std::vector<std::string> CellView::inputs() const {
    std::vector<std::string> names;
    for (const auto& pin : pins)
        if (pin.direction == "input" && (pin.use == "signal" || pin.use == "clock")) names.push_back(pin.name);
    return names;
}

std::vector<std::string> CellView::outputs() const {
    std::vector<std::string> names;
    for (const auto& pin : pins)
        if (pin.direction == "output" && pin.use == "signal") names.push_back(pin.name);
    return names;
}

CellView read_cell(const Kit& kit, const std::string& cell, const fs::path& override_netlist) {
    CellView view;
    view.name = cell;
    read_macro(kit.lef(), cell, view);

    // Take the kit subcircuit, which also fixes the port order an override must keep
    if (!read_subckt(kit.spice(), cell, view.subckt_ports, view.subckt))
        throw KitError("cell " + cell + " not found in SPICE " + kit.spice().string());
    view.netlist = kit.spice();

    // Check that LEF pins and SPICE ports name the same nets
    std::set<std::string> pins, ports(view.subckt_ports.begin(), view.subckt_ports.end());
    for (const auto& pin : view.pins) pins.insert(pin.name);
    if (pins != ports || ports.size() != view.subckt_ports.size())
        throw KitError("cell " + cell + ": LEF pins and SPICE ports differ");

    // Swap in the override subcircuit
    if (!override_netlist.empty()) {
        std::vector<std::string> ports_override;
        std::string text;
        if (!read_subckt(override_netlist, cell, ports_override, text))
            throw KitError(override_netlist.string() + ": no .subckt " + cell);
        if (ports_override != view.subckt_ports)
            throw KitError(override_netlist.string() + ": ports of " + cell + " differ from the kit netlist");
        view.subckt = text;
        view.netlist = override_netlist;
    }
    return view;
}

}  // namespace opcorner::kit
