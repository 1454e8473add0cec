// External tools
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace opcorner::flow {

// Finished run of a tool. status is the exit status, or 128 + the signal that ended it
struct ToolRun {
    int status = -1;
    std::string log;
};

// Whole text of a file, and a file written whole; throw std::runtime_error naming the file
std::string read_text_file(const std::filesystem::path& path);
void write_text_file(const std::filesystem::path& path, const std::string& text);

// Full path of an executable on PATH, or empty
std::filesystem::path find_on_path(const std::string& tool);

// Runs argv (argv[0] a full path) in folder with the environment added, writing stdout and
// stderr to log. Throws std::runtime_error when the tool cannot be started or waited for, or
// when the log cannot be read
ToolRun run_tool(const std::vector<std::string>& argv, const std::filesystem::path& folder,
                 const std::filesystem::path& log, const std::map<std::string, std::string>& environment);

}  // namespace opcorner::flow
