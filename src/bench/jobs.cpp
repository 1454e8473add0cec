// Worker processes
#include "bench/jobs.h"

#include <fcntl.h>
#include <signal.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <chrono>
#include <deque>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>

namespace opcorner::bench {

namespace {

std::string tail(const std::filesystem::path& log, int lines) {
    std::ifstream file(log);
    std::deque<std::string> kept;
    for (std::string line; std::getline(file, line);) {
        kept.push_back(line);
        if (int(kept.size()) > lines) kept.pop_front();
    }
    std::string out;
    for (const auto& line : kept) out += "    " + line + "\n";
    return out;
}

pid_t start(const JobSpec& job) {
    std::filesystem::create_directories(job.log.parent_path());
    pid_t pid = fork();
    if (pid < 0) throw std::runtime_error("fork failed for " + job.label);
    if (pid == 0) {
        int fd = open(job.log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd >= 0) {
            dup2(fd, 1);
            dup2(fd, 2);
            close(fd);
        }
        // Run in the job's own folder with HOME there too, so no user .spiceinit is read
        auto folder = job.log.parent_path();
        if (chdir(folder.c_str()) != 0) _exit(126);
        setenv("HOME", folder.c_str(), 1);
        std::vector<char*> args;
        for (const auto& arg : job.argv) args.push_back(const_cast<char*>(arg.c_str()));
        args.push_back(nullptr);
        execv(args[0], args.data());
        _exit(127);
    }
    return pid;
}

}  // namespace

void run_jobs(const std::vector<JobSpec>& jobs, int parallel) {
    if (parallel < 1) throw std::runtime_error("at least one worker is needed");
    using clock = std::chrono::steady_clock;
    std::map<pid_t, std::pair<const JobSpec*, clock::time_point>> running;
    std::size_t next = 0;
    std::string failure;

    while (next < jobs.size() || !running.empty()) {
        while (failure.empty() && next < jobs.size() && int(running.size()) < parallel) {
            const auto& job = jobs[next++];
            running[start(job)] = {&job, clock::now()};
        }
        if (running.empty()) break;

        int status = 0;
        struct rusage usage {};
        pid_t pid = wait4(-1, &status, 0, &usage);
        if (pid < 0) throw std::runtime_error("wait4 failed");
        auto found = running.find(pid);
        if (found == running.end()) continue;
        const JobSpec& job = *found->second.first;
        double seconds = std::chrono::duration<double>(clock::now() - found->second.second).count();
        running.erase(found);

        if (WIFEXITED(status) && WEXITSTATUS(status) == 0) {
            std::cout << "  done " << job.label << " in " << int(seconds + 0.5) << " s, peak "
                      << usage.ru_maxrss / 1024 << " MB" << std::endl;
            continue;
        }
        std::string how = WIFSIGNALED(status) ? "was killed by signal " + std::to_string(WTERMSIG(status))
                                              : "exited with " + std::to_string(WEXITSTATUS(status));
        if (failure.empty()) failure = job.label + " " + how + "; end of " + job.log.string() + ":\n" + tail(job.log, 15);

        // Stop the others so the run ends promptly
        for (const auto& [other, entry] : running) kill(other, SIGTERM);
    }
    if (!failure.empty()) throw std::runtime_error(failure);
}

}  // namespace opcorner::bench
