// Simulation result cache
#include "spice/cache.h"

#include <openssl/evp.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <regex>
#include <set>
#include <sstream>

#include "spice/session.h"

namespace opcorner::spice {

std::string sha256_hex(const std::string& data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr) != 1)
        throw SpiceError("SHA-256 failed");
    std::ostringstream hex;
    for (unsigned int i = 0; i < length; ++i) hex << std::hex << std::setw(2) << std::setfill('0') << int(digest[i]);
    return hex.str();
}

std::string sha256_file(const std::filesystem::path& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw SpiceError("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return sha256_hex(text.str());
}

namespace {

std::string unquote(std::string text) {
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'')) text = text.substr(1, text.size() - 2);
    return text;
}

void collect(const std::filesystem::path& file, const std::string& section, std::vector<std::filesystem::path>& out,
             std::set<std::string>& seen) {
    std::string key = file.string() + "|" + section;
    if (!seen.insert(key).second) return;
    std::ifstream stream(file);
    if (!stream) throw SpiceError("model file " + file.string() + " is missing");
    if (std::find(out.begin(), out.end(), file) == out.end()) out.push_back(file);

    static const std::regex include(R"(^\s*\.include\s+(\S+))", std::regex::icase);
    static const std::regex library(R"(^\s*\.lib\s+(\S+)\s+(\S+))", std::regex::icase);
    static const std::regex open_section(R"(^\s*\.lib\s+(\S+)\s*$)", std::regex::icase);
    static const std::regex close_section(R"(^\s*\.endl)", std::regex::icase);

    // Follow includes only inside the wanted section, or everywhere when no section is asked
    bool inside = section.empty();
    for (std::string line; std::getline(stream, line);) {
        std::smatch match;
        if (!section.empty() && std::regex_search(line, match, open_section)) {
            inside = match[1].str() == section;
            continue;
        }
        if (!section.empty() && std::regex_search(line, close_section)) {
            inside = false;
            continue;
        }
        if (!inside) continue;
        if (std::regex_search(line, match, library))
            collect(file.parent_path() / unquote(match[1].str()), match[2].str(), out, seen);
        else if (std::regex_search(line, match, include))
            collect(file.parent_path() / unquote(match[1].str()), "", out, seen);
    }
}

}  // namespace

std::vector<std::filesystem::path> model_files(const std::filesystem::path& library, const std::string& section) {
    std::vector<std::filesystem::path> out;
    std::set<std::string> seen;
    collect(library, section, out, seen);
    return out;
}

std::string point_key(const std::string& deck, const std::string& commands, const std::string& models_hash,
                      const std::string& version) {
    return sha256_hex(sha256_hex(deck) + "\n" + commands + "\n" + models_hash + "\n" + version);
}

Cache::Cache(std::filesystem::path folder) : folder_(std::move(folder)) {
    std::filesystem::create_directories(folder_);
}

std::optional<std::map<std::string, double>> Cache::find(const std::string& key) const {
    std::ifstream file(folder_ / key.substr(0, 2) / key);
    if (!file) return std::nullopt;
    // Treat any line that is not exactly "name number" as a damaged entry, and miss
    std::map<std::string, double> figures;
    for (std::string line; std::getline(file, line);) {
        std::istringstream fields(line);
        std::string name, number, extra;
        if (!(fields >> name >> number) || (fields >> extra)) return std::nullopt;
        try {
            std::size_t used = 0;
            double value = std::stod(number, &used);
            if (used != number.size() || !std::isfinite(value)) return std::nullopt;
            figures[name] = value;
        } catch (const std::exception&) {
            return std::nullopt;
        }
    }
    if (figures.empty()) return std::nullopt;
    return figures;
}

void Cache::store(const std::string& key, const std::map<std::string, double>& figures) const {
    auto folder = folder_ / key.substr(0, 2);
    std::filesystem::create_directories(folder);

    // Write beside and rename, so a killed worker never leaves half an entry
    auto temporary = folder / (key + ".part");
    {
        std::ofstream file(temporary);
        file << std::setprecision(17);
        for (const auto& [name, value] : figures) file << name << " " << value << "\n";
        if (!file) throw SpiceError("cannot write cache entry " + key);
    }
    std::filesystem::rename(temporary, folder / key);
}

}  // namespace opcorner::spice
