// External tools
#include "flow/tool.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

namespace opcorner::flow {

namespace fs = std::filesystem;

std::string read_text_file(const fs::path& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text_file(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

fs::path find_on_path(const std::string& tool) {
    const char* path = std::getenv("PATH");
    if (!path) return {};
    std::istringstream folders(path);
    for (std::string folder; std::getline(folders, folder, ':');) {
        auto candidate = fs::path(folder.empty() ? "." : folder) / tool;
        if (fs::is_regular_file(candidate) && ::access(candidate.c_str(), X_OK) == 0) return fs::absolute(candidate);
    }
    return {};
}

ToolRun run_tool(const std::vector<std::string>& argv, const fs::path& folder, const fs::path& log,
                 const std::map<std::string, std::string>& environment) {
    if (argv.empty()) throw std::runtime_error("no tool to run");
    auto log_file = fs::absolute(log);

    pid_t pid = fork();
    if (pid < 0) throw std::runtime_error("cannot fork to start " + argv[0]);
    if (pid == 0) {
        // Send both streams to the log and read nothing
        int out = open(log_file.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0) _exit(126);
        dup2(out, 1);
        dup2(out, 2);
        close(out);
        int in = open("/dev/null", O_RDONLY);
        if (in >= 0) {
            dup2(in, 0);
            close(in);
        }
        if (chdir(folder.c_str()) != 0) _exit(126);
        for (const auto& [name, value] : environment) setenv(name.c_str(), value.c_str(), 1);
        std::vector<char*> args;
        for (const auto& arg : argv) args.push_back(const_cast<char*>(arg.c_str()));
        args.push_back(nullptr);
        execv(args[0], args.data());
        _exit(127);
    }
    int status = 0;
    if (waitpid(pid, &status, 0) != pid) throw std::runtime_error("lost the process " + std::to_string(pid) + " of " + argv[0]);

    ToolRun run;
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
    if (run.status == 126 || run.status == 127)
        throw std::runtime_error("cannot run " + argv[0] + " in " + folder.string() + " (status " +
                                 std::to_string(run.status) + ")");
    run.log = read_text_file(log_file);
    return run;
}

}  // namespace opcorner::flow
