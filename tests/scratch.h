// Scratch folders for tests
#pragma once

#include <sys/wait.h>

#include <cstdio>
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

// Output, stdout and stderr together, and exit status of a shell command (-1 when it did not exit)
struct CommandRun {
    int status = -1;
    std::string output;
};
inline CommandRun run_command(const std::string& command) {
    FILE* pipe = ::popen((command + " 2>&1").c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start " + command);
    CommandRun run;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe)) run.output += buffer;
    int status = ::pclose(pipe);
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return run;
}

// Whole text of a file; throws when it cannot be read
inline std::string read_text(const fs::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}
