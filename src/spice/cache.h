// Simulation result cache
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace opcorner::spice {

std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::filesystem::path& path);  // throws SpiceError when unreadable

// Files that a .lib section of a model library loads, following .include and .lib lines
std::vector<std::filesystem::path> model_files(const std::filesystem::path& library, const std::string& section);

// Key of one simulated point: deck text, the point's commands, model files and ngspice version
std::string point_key(const std::string& deck, const std::string& commands, const std::string& models_hash,
                      const std::string& version);

// Measured figures of completed runs, one small file per key under the folder
class Cache {
public:
    explicit Cache(std::filesystem::path folder);
    std::optional<std::map<std::string, double>> find(const std::string& key) const;
    void store(const std::string& key, const std::map<std::string, double>& figures) const;

private:
    std::filesystem::path folder_;
};

}  // namespace opcorner::spice
