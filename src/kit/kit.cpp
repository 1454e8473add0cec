// Kit reader
#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace opcorner::kit {

namespace {

[[noreturn]] void fail(const fs::path& path, const std::string& message) {
    throw KitError(path.string() + ": " + message);
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return {};
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string unquote(std::string text) {
    text = trim(text);
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') text = text.substr(1, text.size() - 2);
    return text;
}

bool parse_number(const std::string& text, double& value) {
    const std::string body = trim(text);
    if (body.empty()) return false;
    char* end = nullptr;
    value = std::strtod(body.c_str(), &end);
    return end == body.c_str() + body.size() && std::isfinite(value);
}

// Attributes of the library group and of its operating_conditions groups
struct HeaderText {
    bool library = false;
    std::string library_name;
    std::map<std::string, std::string> simple;
    std::map<std::string, std::string> complex;
    std::map<std::string, std::map<std::string, std::string>> conditions;
};

HeaderText scan_header(const fs::path& path) {
    std::ifstream in(path);
    if (!in) fail(path, "cannot open Liberty file");

    static const std::regex group_re(R"(^\s*(\w+)\s*\(\s*(.*?)\s*\)\s*\{)");
    static const std::regex simple_re(R"(^\s*(\w+)\s*:\s*(.*?)\s*;?\s*$)");
    static const std::regex complex_re(R"(^\s*(\w+)\s*\((.*)\)\s*;?\s*$)");
    static const std::regex cell_re(R"(^\s*cell\s*\()");

    HeaderText header;
    std::string line, group;
    int depth = 0;
    bool in_comment = false;
    while (std::getline(in, line)) {
        // Drop comments, which may span lines
        std::string code;
        for (std::size_t i = 0; i < line.size(); ++i) {
            if (in_comment) {
                if (line.compare(i, 2, "*/") == 0) in_comment = false, ++i;
            } else if (line.compare(i, 2, "/*") == 0) {
                in_comment = true, ++i;
            } else {
                code += line[i];
            }
        }
        if (trim(code).empty()) continue;

        // Stop at the first cell group, the header ends there
        if (std::regex_search(code, cell_re)) break;

        std::smatch match;
        const bool opens = std::regex_search(code, match, group_re);
        if (opens && depth == 0 && match[1] == "library") {
            header.library = true;
            header.library_name = unquote(match[2]);
        } else if (opens && depth == 1 && match[1] == "operating_conditions") {
            group = unquote(match[2]);
            header.conditions[group];
        } else if (depth == 1 && std::regex_match(code, match, simple_re)) {
            header.simple[match[1]] = unquote(match[2]);
        } else if (depth == 1 && std::regex_match(code, match, complex_re)) {
            header.complex[match[1]] = trim(match[2]);
        } else if (depth == 2 && !group.empty() && std::regex_match(code, match, simple_re)) {
            header.conditions[group][match[1]] = unquote(match[2]);
        }

        // Track group depth outside quoted text
        bool quoted = false;
        for (char c : code) {
            if (c == '"') quoted = !quoted;
            else if (!quoted && c == '{') ++depth;
            else if (!quoted && c == '}') {
                --depth;
                if (depth < 2) group.clear();
            }
        }
    }
    if (!header.library) fail(path, "no library group before the first cell");
    return header;
}

const std::string& require(const fs::path& path, const std::map<std::string, std::string>& fields,
                           const std::string& field) {
    auto found = fields.find(field);
    if (found == fields.end()) fail(path, "missing " + field);
    return found->second;
}

double require_number(const fs::path& path, const std::map<std::string, std::string>& fields,
                      const std::string& field) {
    const std::string& text = require(path, fields, field);
    double value = 0;
    if (!parse_number(text, value)) fail(path, field + " is not a number: '" + text + "'");
    return value;
}

double time_scale(const fs::path& path, const std::string& unit) {
    static const std::map<std::string, double> prefixes{
        {"s", 1}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
    static const std::regex unit_re(R"(^\s*([0-9.eE+-]+)\s*([a-z]+)\s*$)");
    std::smatch match;
    double value = 0;
    if (!std::regex_match(unit, match, unit_re) || !parse_number(match[1], value) || value <= 0 ||
        !prefixes.count(match[2]))
        fail(path, "time_unit is not a time: '" + unit + "'");
    return value * prefixes.at(match[2]);
}

double capacitance_scale(const fs::path& path, const std::string& unit) {
    static const std::map<std::string, double> prefixes{{"ff", 1e-15}, {"pf", 1e-12}, {"nf", 1e-9}};
    static const std::regex unit_re(R"re(^\s*([^,]+?)\s*,\s*"?(\w+)"?\s*$)re");
    std::smatch match;
    double value = 0;
    if (!std::regex_match(unit, match, unit_re) || !parse_number(match[1], value) || value <= 0 ||
        !prefixes.count(match[2]))
        fail(path, "capacitive_load_unit is not a capacitance: '" + unit + "'");
    return value * prefixes.at(match[2]);
}

// List fields whose values differ between two headers
std::vector<std::string> differences(const LibertyHeader& a, const LibertyHeader& b) {
    std::vector<std::string> names;
    const std::pair<const char*, double Thresholds::*> numbers[] = {
        {"input_threshold_pct_rise", &Thresholds::input_rise},
        {"input_threshold_pct_fall", &Thresholds::input_fall},
        {"output_threshold_pct_rise", &Thresholds::output_rise},
        {"output_threshold_pct_fall", &Thresholds::output_fall},
        {"slew_lower_threshold_pct_rise", &Thresholds::slew_lower_rise},
        {"slew_lower_threshold_pct_fall", &Thresholds::slew_lower_fall},
        {"slew_upper_threshold_pct_rise", &Thresholds::slew_upper_rise},
        {"slew_upper_threshold_pct_fall", &Thresholds::slew_upper_fall},
        {"slew_derate_from_library", &Thresholds::slew_derate}};
    for (const auto& [name, member] : numbers)
        if (a.thresholds.*member != b.thresholds.*member) names.push_back(name);

    const std::pair<const char*, std::string Units::*> units[] = {
        {"time_unit", &Units::time_unit},
        {"voltage_unit", &Units::voltage_unit},
        {"current_unit", &Units::current_unit},
        {"leakage_power_unit", &Units::leakage_power_unit},
        {"pulling_resistance_unit", &Units::pulling_resistance_unit},
        {"capacitive_load_unit", &Units::capacitive_load_unit}};
    for (const auto& [name, member] : units)
        if (a.units.*member != b.units.*member) names.push_back(name);
    return names;
}

// Corner limits of the 1.8 V devices
constexpr double highest_supply = 1.95;
constexpr double lowest_temperature = -40;
constexpr double highest_temperature = 125;
constexpr double same_value = 1e-9;

std::string number(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string describe(const Corner& corner) {
    return corner.process + ", " + number(corner.voltage) + " V, " + number(corner.temperature) + " C";
}

bool same_conditions(const Corner& a, const Corner& b) {
    return a.process == b.process && std::fabs(a.voltage - b.voltage) <= same_value &&
           std::fabs(a.temperature - b.temperature) <= same_value;
}

}  // namespace

bool Thresholds::operator==(const Thresholds& other) const {
    return input_rise == other.input_rise && input_fall == other.input_fall && output_rise == other.output_rise &&
           output_fall == other.output_fall && slew_lower_rise == other.slew_lower_rise &&
           slew_lower_fall == other.slew_lower_fall && slew_upper_rise == other.slew_upper_rise &&
           slew_upper_fall == other.slew_upper_fall && slew_derate == other.slew_derate;
}

bool Units::operator==(const Units& other) const {
    return time_unit == other.time_unit && voltage_unit == other.voltage_unit && current_unit == other.current_unit &&
           leakage_power_unit == other.leakage_power_unit &&
           pulling_resistance_unit == other.pulling_resistance_unit &&
           capacitive_load_unit == other.capacitive_load_unit && capacitance_scale == other.capacitance_scale &&
           time_scale == other.time_scale;
}

LibertyHeader read_liberty_header(const fs::path& path) {
    const HeaderText text = scan_header(path);
    LibertyHeader header;
    header.path = path;
    header.library_name = text.library_name;

    // Read the units
    Units& units = header.units;
    units.time_unit = require(path, text.simple, "time_unit");
    units.voltage_unit = require(path, text.simple, "voltage_unit");
    units.current_unit = require(path, text.simple, "current_unit");
    units.leakage_power_unit = require(path, text.simple, "leakage_power_unit");
    units.pulling_resistance_unit = require(path, text.simple, "pulling_resistance_unit");
    units.capacitive_load_unit = require(path, text.complex, "capacitive_load_unit");
    units.time_scale = time_scale(path, units.time_unit);
    units.capacitance_scale = capacitance_scale(path, units.capacitive_load_unit);

    // Read the thresholds and derate
    Thresholds& limits = header.thresholds;
    limits.input_rise = require_number(path, text.simple, "input_threshold_pct_rise");
    limits.input_fall = require_number(path, text.simple, "input_threshold_pct_fall");
    limits.output_rise = require_number(path, text.simple, "output_threshold_pct_rise");
    limits.output_fall = require_number(path, text.simple, "output_threshold_pct_fall");
    limits.slew_lower_rise = require_number(path, text.simple, "slew_lower_threshold_pct_rise");
    limits.slew_lower_fall = require_number(path, text.simple, "slew_lower_threshold_pct_fall");
    limits.slew_upper_rise = require_number(path, text.simple, "slew_upper_threshold_pct_rise");
    limits.slew_upper_fall = require_number(path, text.simple, "slew_upper_threshold_pct_fall");
    limits.slew_derate = require_number(path, text.simple, "slew_derate_from_library");

    // Check the ranges
    for (double percent : {limits.input_rise, limits.input_fall, limits.output_rise, limits.output_fall,
                           limits.slew_lower_rise, limits.slew_lower_fall, limits.slew_upper_rise,
                           limits.slew_upper_fall})
        if (percent < 0 || percent > 100) fail(path, "threshold outside 0 to 100 percent");
    if (limits.slew_lower_rise >= limits.slew_upper_rise)
        fail(path, "slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise");
    if (limits.slew_lower_fall >= limits.slew_upper_fall)
        fail(path, "slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall");
    if (limits.slew_derate <= 0) fail(path, "slew_derate_from_library is not positive");

    // Read the default operating conditions
    Corner& corner = header.corner;
    corner.name = require(path, text.simple, "default_operating_conditions");
    auto group = text.conditions.find(corner.name);
    if (group == text.conditions.end()) fail(path, "missing operating_conditions (\"" + corner.name + "\")");
    corner.voltage = require_number(path, group->second, "voltage");
    require_number(path, group->second, "process");
    corner.temperature = require_number(path, group->second, "temperature");
    corner.process = corner.name.substr(0, corner.name.find('_'));
    corner.shipped = true;
    corner.liberty = path;
    return header;
}

Corner parse_corner_name(const std::string& name) {
    static const std::regex name_re(R"(^([a-z]{2})_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$)");
    std::smatch match;
    if (!std::regex_match(name, match, name_re))
        throw KitError("corner name '" + name + "' is not of the form tt_025C_1v80");
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temperature = std::stod(match[3]) * (match[2].length() ? -1 : 1);
    corner.voltage = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

fs::path Kit::model_library() const { return root / "libs.tech" / "combined" / "sky130.lib.spice"; }
fs::path Kit::liberty_dir() const { return root / "libs.ref" / library / "lib"; }
fs::path Kit::lef() const { return root / "libs.ref" / library / "lef" / (library + ".lef"); }
fs::path Kit::spice() const { return root / "libs.ref" / library / "spice" / (library + ".spice"); }

const LibertyHeader* Kit::shipped(const std::string& corner) const {
    for (const auto& header : headers)
        if (header.corner.name == corner) return &header;
    return nullptr;
}

const LibertyHeader* Kit::shipped_at(const Corner& corner) const {
    for (const auto& header : headers)
        if (same_conditions(header.corner, corner)) return &header;
    return nullptr;
}

std::vector<std::string> model_sections(const fs::path& file) {
    std::ifstream in(file);
    if (!in) fail(file, "cannot open model library");

    std::vector<std::string> sections;
    std::string line, open;
    int line_number = 0, open_line = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::string at = "line " + std::to_string(line_number) + ": ";

        // Split into words, dropping comments
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) {
            if (word.front() == '$' || word.front() == ';' || (words.empty() && word.front() == '*')) break;
            words.push_back(word);
        }
        if (words.empty()) continue;
        std::string keyword = words.front();
        for (char& letter : keyword) letter = char(std::tolower(static_cast<unsigned char>(letter)));

        // Open a section on `.lib NAME` alone, because `.lib FILE NAME` includes one
        if (keyword == ".lib" && words.size() == 2) {
            if (!open.empty()) fail(file, at + "section " + words[1] + " opens inside section " + open);
            if (std::find(sections.begin(), sections.end(), words[1]) != sections.end())
                fail(file, at + "section " + words[1] + " is defined twice");
            open = words[1];
            open_line = line_number;
        } else if (keyword == ".endl") {
            if (open.empty()) fail(file, at + ".endl outside a section");
            if (words.size() > 1 && words[1] != open) fail(file, at + ".endl " + words[1] + " closes section " + open);
            sections.push_back(open);
            open.clear();
        }
    }
    if (!open.empty())
        fail(file, "section " + open + " opened on line " + std::to_string(open_line) + " is not closed by .endl");
    if (sections.empty()) fail(file, "no .lib section");
    return sections;
}

void check_corner(const Kit& kit, const Corner& configured, bool configured_new) {
    const std::string corner = "corner " + configured.name + ": ";

    // Check the supply and temperature limits
    if (!(configured.voltage > 0))
        throw KitError(corner + "supply " + number(configured.voltage) + " V is not above 0 V");
    if (configured.voltage > highest_supply)
        throw KitError(corner + "supply " + number(configured.voltage) + " V is above " + number(highest_supply) +
                       " V, the highest shipped supply of the 1.8 V devices");
    if (!(configured.temperature >= lowest_temperature && configured.temperature <= highest_temperature))
        throw KitError(corner + "temperature " + number(configured.temperature) + " C lies outside " +
                       number(lowest_temperature) + " to " + number(highest_temperature) + " C");

    // Find the process in the model library
    const auto sections = model_sections(kit.model_library());
    if (std::find(sections.begin(), sections.end(), configured.process) == sections.end())
        throw KitError(corner + "process " + configured.process + " is not a section of " +
                       kit.model_library().string());

    // Compare with the shipped corners by value and by name
    const LibertyHeader* same = kit.shipped_at(configured);
    const LibertyHeader* named = kit.shipped(configured.name);
    if (configured_new && same)
        throw KitError(corner + "configured as new, but the kit ships " + describe(configured) + " as " +
                       same->path.string());
    if (configured_new && named)
        throw KitError(corner + "configured as new, but the name belongs to the shipped " + named->path.string() +
                       " (" + describe(named->corner) + ")");
    if (!configured_new && !same && named)
        throw KitError(corner + "configured as shipped at " + describe(configured) + ", but the shipped " +
                       named->path.string() + " is at " + describe(named->corner));
    if (!configured_new && !same)
        throw KitError(corner + "configured as shipped, but no Liberty file in " + kit.liberty_dir().string() +
                       " is at " + describe(configured));
    if (!configured_new && same != named)
        throw KitError(corner + "configured as shipped, but the kit ships " + describe(configured) + " as " +
                       same->path.string() + " under the name " + same->corner.name);
}

std::string corner_status(const Kit& kit, const Corner& configured) {
    return kit.shipped_at(configured) ? "shipped" : "new";
}

Kit open_kit(const fs::path& pdk_root, const std::string& name, const std::string& library) {
    if (pdk_root.empty() || !fs::is_directory(pdk_root))
        throw KitError("PDK root '" + pdk_root.string() + "' is not a directory");
    Kit kit;
    kit.name = name;
    kit.library = library;
    kit.root = pdk_root / name;
    if (name.empty() || !fs::is_directory(kit.root))
        throw KitError("kit '" + name + "' not found under PDK root " + pdk_root.string());
    if (!fs::is_directory(kit.liberty_dir()))
        throw KitError("no Liberty directory " + kit.liberty_dir().string());

    // List one file per corner, a ccsnoise file only when the plain one is absent
    const std::string prefix = library + "__", plain = ".lib", noise = "_ccsnoise.lib";
    std::map<std::string, fs::path> files;
    for (const auto& entry : fs::directory_iterator(kit.liberty_dir())) {
        const std::string file = entry.path().filename().string();
        if (!entry.is_regular_file() || file.rfind(prefix, 0) != 0 || file.size() <= prefix.size() + plain.size() ||
            file.compare(file.size() - plain.size(), plain.size(), plain) != 0)
            continue;
        const bool is_noise =
            file.size() > prefix.size() + noise.size() && file.compare(file.size() - noise.size(), noise.size(), noise) == 0;
        const std::string corner =
            file.substr(prefix.size(), file.size() - prefix.size() - (is_noise ? noise : plain).size());
        if (!is_noise || !files.count(corner)) files[corner] = entry.path();
    }
    if (files.empty()) throw KitError("no Liberty file " + prefix + "*.lib in " + kit.liberty_dir().string());

    // Read every header, sorted by corner name
    for (const auto& [corner, path] : files) {
        kit.headers.push_back(read_liberty_header(path));
        if (kit.headers.back().corner.name != corner)
            fail(path, "default_operating_conditions '" + kit.headers.back().corner.name +
                           "' does not match the file name");
    }

    // Compare against the header most others agree with, so the odd file is the one named
    std::size_t reference = 0, most = 0;
    for (std::size_t i = 0; i < kit.headers.size(); ++i) {
        const auto agree = std::count_if(kit.headers.begin(), kit.headers.end(), [&](const LibertyHeader& other) {
            return differences(kit.headers[i], other).empty();
        });
        if (static_cast<std::size_t>(agree) > most) most = agree, reference = i;
    }
    const LibertyHeader& base = kit.headers[reference];
    for (const auto& header : kit.headers) {
        const auto names = differences(base, header);
        if (names.empty()) continue;
        std::string list;
        for (const auto& field : names) list += (list.empty() ? "" : ", ") + field;
        fail(header.path, list + " differs from " + base.path.string());
    }
    kit.thresholds = base.thresholds;
    kit.units = base.units;
    return kit;
}

}  // namespace opcorner::kit
