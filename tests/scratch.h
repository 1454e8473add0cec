// Scratch folders for tests
#pragma once

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <system_error>

namespace fs = std::filesystem;

// Unique folder under the system temp dir, removed at the end of the test
struct Scratch {
    fs::path path;

    explicit Scratch(const std::string& tag) {
        std::string name = (fs::temp_directory_path() / ("opcorner_" + tag + "_XXXXXX")).string();
        if (!mkdtemp(name.data())) throw std::runtime_error("cannot create a scratch folder");
        path = name;
    }

    ~Scratch() {
        std::error_code ignored;
        fs::remove_all(path, ignored);
    }

    Scratch(const Scratch&) = delete;
    Scratch& operator=(const Scratch&) = delete;

    // Write a file below the folder, creating its parents
    fs::path write(const std::string& name, const std::string& text) const {
        const fs::path file = path / name;
        fs::create_directories(file.parent_path());
        std::ofstream out(file);
        out << text;
        out.close();
        if (!out) throw std::runtime_error("cannot write " + file.string());
        return file;
    }
};

// Configuration under config/ of a scratch folder whose paths/ links to the repository's, so that
// the chain files it names resolve as in the repository
inline fs::path write_config(const Scratch& scratch, const std::string& name, const std::string& text) {
    if (!fs::exists(scratch.path / "paths"))
        fs::create_directory_symlink(fs::path(OPCORNER_SOURCE_DIR) / "paths", scratch.path / "paths");
    return scratch.write("config/" + name, text);
}

// Whole text of a file; throws when it cannot be read
inline std::string read_text(const fs::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}
