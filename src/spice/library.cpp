// Device models of a library section
#include "spice/library.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <regex>
#include <vector>

#include "spice/session.h"

namespace opcorner::spice {

namespace fs = std::filesystem;

namespace {

struct Statement {
    std::vector<std::string> lines;
    std::string head() const { return lines.front(); }
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string trim(const std::string& text) {
    auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    return text.substr(begin, text.find_last_not_of(" \t\r") + 1 - begin);
}

bool starts_with(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

std::vector<std::string> words(const std::string& text) {
    std::vector<std::string> out;
    std::string word;
    for (char c : text) {
        if (std::isspace(static_cast<unsigned char>(c))) {
            if (!word.empty()) out.push_back(word);
            word.clear();
        } else {
            word += c;
        }
    }
    if (!word.empty()) out.push_back(word);
    return out;
}

std::string unquote(std::string text) {
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'')) text = text.substr(1, text.size() - 2);
    return text;
}

// Join continuation lines; comment lines may stand between them, as ngspice drops them first
std::vector<Statement> read_statements(const fs::path& file) {
    std::ifstream stream(file);
    if (!stream) throw SpiceError("model file " + file.string() + " is missing");
    std::vector<Statement> out;
    for (std::string line; std::getline(stream, line);) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        auto text = trim(line);
        if (text.empty() || text.front() == '*') continue;
        if (line.front() == '+') {
            if (out.empty()) throw SpiceError(file.string() + " begins with a continuation line");
            out.back().lines.push_back(line);
            continue;
        }
        out.push_back({{line}});
    }
    return out;
}

struct Reduction {
    const std::set<std::string>& devices;
    std::string text;
    std::map<std::string, std::vector<std::string>> found;  // device, files
    std::set<std::string> visited;

    void walk(const fs::path& file, const std::string& section);
};

void Reduction::walk(const fs::path& file, const std::string& section) {
    if (!visited.insert(file.string() + "|" + section).second) return;
    auto statements = read_statements(file);
    bool inside = section.empty(), seen_section = section.empty();
    std::string subckt;
    std::vector<std::string> body;

    for (const auto& statement : statements) {
        auto head = trim(statement.head());
        auto low = lower(head);
        auto fields = words(head);

        // Keep a wanted subcircuit whole
        if (!subckt.empty()) {
            body.insert(body.end(), statement.lines.begin(), statement.lines.end());
            if (starts_with(low, ".ends")) {
                if (devices.count(subckt)) {
                    found[subckt].push_back(file.string());
                    for (const auto& line : body) text += line + "\n";
                }
                subckt.clear();
                body.clear();
            }
            continue;
        }

        // Enter and leave the wanted section
        if (!section.empty() && low.size() > 4 && starts_with(low, ".lib") && std::isspace(static_cast<unsigned char>(low[4])) &&
            fields.size() == 2) {
            inside = fields[1] == section;
            seen_section = seen_section || inside;
            continue;
        }
        if (!section.empty() && starts_with(low, ".endl")) {
            inside = false;
            continue;
        }
        if (!inside) continue;

        if (starts_with(low, ".subckt")) {
            if (fields.size() < 2) throw SpiceError(file.string() + ": a .subckt line without a name");
            subckt = fields[1];
            body = statement.lines;
        } else if (starts_with(low, ".lib") && fields.size() == 3) {
            walk(file.parent_path() / unquote(fields[1]), fields[2]);
        } else if (starts_with(low, ".include") && fields.size() == 2) {
            walk(file.parent_path() / unquote(fields[1]), "");
        } else if (starts_with(low, ".param") || starts_with(low, ".option") || starts_with(low, ".func")) {
            for (const auto& line : statement.lines) text += line + "\n";
        } else if (starts_with(low, ".model")) {
            if (fields.size() >= 2 && devices.count(fields[1]))
                throw SpiceError(file.string() + ": device " + fields[1] + " is a .model card, not a subcircuit");
        } else {
            throw SpiceError(file.string() + ": unknown statement in a model library: " + head.substr(0, 60));
        }
    }
    if (!subckt.empty()) throw SpiceError(file.string() + ": subcircuit " + subckt + " has no .ends");
    if (!seen_section) throw SpiceError(file.string() + " has no section " + section);
}

}  // namespace

std::string device_library(const fs::path& library, const std::string& section, const std::set<std::string>& devices) {
    if (devices.empty()) throw SpiceError("no device asked of " + library.string());
    Reduction reduction{devices, "", {}, {}};
    reduction.walk(library, section);
    for (const auto& device : devices) {
        const auto& files = reduction.found[device];
        if (files.empty()) throw SpiceError(library.string() + " section " + section + " does not define " + device);
        if (files.size() > 1)
            throw SpiceError(library.string() + " section " + section + " defines " + device + " " +
                             std::to_string(files.size()) + " times");
    }
    return reduction.text;
}

std::set<std::string> kit_devices(const std::string& netlist) {
    static const std::regex device(R"(\bsky130_fd_pr__\w+)");
    std::set<std::string> out;
    for (auto it = std::sregex_iterator(netlist.begin(), netlist.end(), device); it != std::sregex_iterator(); ++it)
        out.insert(it->str());
    return out;
}

}  // namespace opcorner::spice
