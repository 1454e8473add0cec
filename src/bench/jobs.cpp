// Worker processes
#include "bench/jobs.h"

#include <fcntl.h>
#include <sched.h>
#include <signal.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <deque>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <thread>

namespace opcorner::bench {

namespace {

using Clock = std::chrono::steady_clock;

enum class State { waiting, ready, running, done };

struct Running {
    std::size_t index;
    Clock::time_point started;
};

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

double seconds_since(Clock::time_point start) {
    return std::chrono::duration<double>(Clock::now() - start).count();
}

double seconds(const timeval& time) {
    return double(time.tv_sec) + double(time.tv_usec) * 1e-6;
}

std::string fixed(double value, int decimals) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(decimals) << value;
    return text.str();
}

std::string per_transient(double transient_s, long transients) {
    return transients > 0 ? fixed(transient_s / double(transients), 3) : "-";
}

std::filesystem::path stats_path(const JobSpec& job) {
    if (job.stats.empty() || job.stats.is_absolute()) return job.stats;
    return job.log.parent_path() / job.stats;
}

pid_t start(const JobSpec& job) {
    std::filesystem::create_directories(job.log.parent_path());

    // Remove the stats of an earlier run first, so a worker that writes none cannot pass on them
    if (auto stats = stats_path(job); !stats.empty()) std::filesystem::remove(stats);

    pid_t pid = fork();
    if (pid < 0) throw std::runtime_error("fork failed");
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

// Read the worker's counts from its stats file, throwing with the reason
void read_stats(const std::filesystem::path& path, JobCost& cost) {
    if (path.empty()) throw std::runtime_error("names no stats file");
    std::ifstream file(path);
    if (!file) throw std::runtime_error("left no stats file " + path.string());

    nlohmann::json stats;
    try {
        stats = nlohmann::json::parse(file);
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error("left a garbled stats file " + path.string() + " (" + error.what() + ")");
    }
    auto garbled = [&](const std::string& why) {
        return std::runtime_error("left a garbled stats file " + path.string() + " (" + why + ")");
    };
    if (!stats.is_object()) throw garbled("not an object");

    auto count = [&](const char* key) {
        auto found = stats.find(key);
        if (found == stats.end()) throw garbled(std::string("no ") + key);
        if (!found->is_number_integer() || found->get<long long>() < 0)
            throw garbled(std::string(key) + " is not a count");
        return long(found->get<long long>());
    };
    auto time = [&](const char* key) {
        auto found = stats.find(key);
        if (found == stats.end()) throw garbled(std::string("no ") + key);
        if (!found->is_number() || !(found->get<double>() >= 0))
            throw garbled(std::string(key) + " is not a time in seconds");
        return found->get<double>();
    };
    cost.transients = count("transients");
    cost.cached = count("cached");
    cost.transient_s = time("transient_s");
    cost.model_load_s = time("model_load_s");
}

// Map each label to its index, rejecting repeats and missing costs
std::map<std::string, std::size_t> index_labels(const std::vector<JobSpec>& jobs) {
    std::map<std::string, std::size_t> index;
    for (std::size_t i = 0; i < jobs.size(); ++i) {
        if (!index.emplace(jobs[i].label, i).second) throw std::runtime_error("job " + jobs[i].label + " is listed twice");
        if (std::isnan(jobs[i].cost)) throw std::runtime_error("job " + jobs[i].label + " has no cost estimate");
    }
    return index;
}

// Throw when some jobs wait on each other, before anything is started
void check_cycles(const std::vector<JobSpec>& jobs, const std::vector<std::vector<std::size_t>>& dependents,
                  std::vector<int> pending) {
    std::vector<std::size_t> free;
    for (std::size_t i = 0; i < jobs.size(); ++i)
        if (pending[i] == 0) free.push_back(i);
    std::size_t reached = 0;
    while (!free.empty()) {
        auto index = free.back();
        free.pop_back();
        ++reached;
        for (auto dependent : dependents[index])
            if (--pending[dependent] == 0) free.push_back(dependent);
    }
    if (reached == jobs.size()) return;

    std::string stuck;
    for (std::size_t i = 0; i < jobs.size(); ++i)
        if (pending[i] > 0) stuck += (stuck.empty() ? "" : ", ") + jobs[i].label;
    throw std::runtime_error("these jobs can never start because their needs form a cycle: " + stuck);
}

void print_done(const JobCost& cost) {
    if (cost.from_cache) {
        std::cout << "  done " << cost.label << " from the cache" << std::endl;
        return;
    }
    std::cout << "  done " << cost.label << " in " << fixed(cost.wall_s, 1) << " s (cpu " << fixed(cost.cpu_s, 1)
              << " s, " << cost.transients << " transients, " << per_transient(cost.transient_s, cost.transients)
              << " s each, models " << fixed(cost.model_load_s, 1) << " s, peak " << fixed(cost.peak_mb, 0)
              << " MB)" << std::endl;
}

}  // namespace

std::vector<JobCost> run_jobs(const std::vector<JobSpec>& jobs, int parallel) {
    if (parallel < 1) throw std::runtime_error("at least one worker is needed");

    // Link each job to the ones that need it
    auto index = index_labels(jobs);
    std::vector<std::vector<std::size_t>> dependents(jobs.size());
    std::vector<int> pending(jobs.size(), 0);
    std::vector<bool> needed(jobs.size(), false);
    for (std::size_t i = 0; i < jobs.size(); ++i) {
        std::vector<std::size_t> needs;
        for (const auto& label : jobs[i].needs)
            if (auto found = index.find(label); found != index.end()) needs.push_back(found->second);
        std::sort(needs.begin(), needs.end());
        needs.erase(std::unique(needs.begin(), needs.end()), needs.end());
        for (auto need : needs) {
            dependents[need].push_back(i);
            if (need != i) needed[need] = true;
        }
        pending[i] = int(needs.size());
    }
    check_cycles(jobs, dependents, pending);

    std::vector<State> state(jobs.size(), State::waiting);
    std::map<pid_t, Running> running;
    std::vector<JobCost> costs;
    std::string failure;

    // Pick a job in `wanted` state with no pending needs, preferring needed jobs, then costly ones
    auto pick = [&](State wanted) -> std::optional<std::size_t> {
        std::optional<std::size_t> best;
        for (std::size_t i = 0; i < jobs.size(); ++i) {
            if (state[i] != wanted || pending[i] > 0) continue;
            if (!best || needed[i] > needed[*best] ||
                (needed[i] == needed[*best] && jobs[i].cost > jobs[*best].cost))
                best = i;
        }
        return best;
    };
    auto finish = [&](std::size_t done, JobCost cost) {
        state[done] = State::done;
        for (auto dependent : dependents[done]) --pending[dependent];
        print_done(cost);
        costs.push_back(std::move(cost));
    };
    auto fail = [&](const std::string& message) {
        if (!failure.empty()) return;
        failure = message;

        // Stop the others so the run ends promptly
        for (const auto& [pid, entry] : running) kill(pid, SIGTERM);
    };

    while (true) {
        // Answer ready jobs from the cache
        while (failure.empty()) {
            auto ready = pick(State::waiting);
            if (!ready) break;
            const auto& job = jobs[*ready];
            state[*ready] = State::ready;
            if (!job.from_cache) continue;

            auto begin = Clock::now();
            bool answered = false;
            try {
                answered = job.from_cache();
            } catch (const std::exception& error) {
                fail(job.label + " could not be looked up in the cache: " + error.what());
            } catch (...) {
                fail(job.label + " could not be looked up in the cache");
            }
            if (!answered) continue;
            JobCost cost;
            cost.label = job.label;
            cost.wall_s = seconds_since(begin);
            cost.from_cache = true;
            finish(*ready, std::move(cost));
        }

        // Start the most wanted ready jobs
        while (failure.empty() && int(running.size()) < parallel) {
            auto ready = pick(State::ready);
            if (!ready) break;
            try {
                running[start(jobs[*ready])] = {*ready, Clock::now()};
                state[*ready] = State::running;
            } catch (const std::exception& error) {
                fail(jobs[*ready].label + " could not be started: " + error.what());
            }
        }
        if (running.empty()) break;

        // Reap the next worker to end
        int status = 0;
        struct rusage usage {};
        pid_t pid = wait4(-1, &status, 0, &usage);
        if (pid < 0 && errno == EINTR) continue;
        if (pid < 0) throw std::runtime_error("wait4 failed");
        auto found = running.find(pid);
        if (found == running.end()) continue;
        auto done = found->second.index;
        const JobSpec& job = jobs[done];
        double wall = seconds_since(found->second.started);
        running.erase(found);

        std::string how;
        JobCost cost;
        if (WIFEXITED(status) && WEXITSTATUS(status) == 0) {
            cost.label = job.label;
            cost.wall_s = wall;
            cost.cpu_s = seconds(usage.ru_utime) + seconds(usage.ru_stime);
            cost.peak_mb = double(usage.ru_maxrss) / 1024;
            try {
                read_stats(stats_path(job), cost);
            } catch (const std::runtime_error& error) {
                how = "exited 0 but " + std::string(error.what());
            }
            if (how.empty()) {
                finish(done, std::move(cost));
                continue;
            }
        } else {
            how = WIFSIGNALED(status) ? "was killed by signal " + std::to_string(WTERMSIG(status))
                                      : "exited with " + std::to_string(WEXITSTATUS(status));
        }
        fail(job.label + " " + how + "; end of " + job.log.string() + ":\n" + tail(job.log, 15));
    }
    if (!failure.empty()) throw std::runtime_error(failure);
    return costs;
}

void print_costs(std::ostream& out, const std::vector<JobCost>& costs) {
    const std::string cache_mark = " (cache)";
    std::size_t width = 5;
    for (const auto& cost : costs)
        width = std::max(width, cost.label.size() + (cost.from_cache ? cache_mark.size() : 0));

    auto row = [&](const std::string& job, const std::string& wall, const std::string& cpu,
                   const std::string& transients, const std::string& each, const std::string& models,
                   const std::string& peak) {
        out << std::left << std::setw(int(width)) << job << std::right << std::setw(10) << wall << std::setw(10)
            << cpu << std::setw(12) << transients << std::setw(16) << each << std::setw(16) << models
            << std::setw(10) << peak << "\n";
    };

    // Print the header and one row per job
    row("job", "wall s", "cpu s", "transients", "s/transient", "model load s", "peak MB");
    JobCost total;
    for (const auto& cost : costs) {
        row(cost.label + (cost.from_cache ? cache_mark : ""), fixed(cost.wall_s, 1), fixed(cost.cpu_s, 1),
            std::to_string(cost.transients), per_transient(cost.transient_s, cost.transients),
            fixed(cost.model_load_s, 1), fixed(cost.peak_mb, 0));
        total.wall_s += cost.wall_s;
        total.cpu_s += cost.cpu_s;
        total.transients += cost.transients;
        total.transient_s += cost.transient_s;
        total.model_load_s += cost.model_load_s;
        total.peak_mb = std::max(total.peak_mb, cost.peak_mb);
    }

    // Print the sums, the mean per transient and the largest peak
    row("total", fixed(total.wall_s, 1), fixed(total.cpu_s, 1), std::to_string(total.transients),
        per_transient(total.transient_s, total.transients), fixed(total.model_load_s, 1), fixed(total.peak_mb, 0));
    out.flush();
}

int available_cores() {
    // Grow the mask until it covers every CPU the kernel knows, because CPU_SETSIZE stops at 1024
    for (int size = CPU_SETSIZE; size <= 1 << 20; size *= 2) {
        cpu_set_t* mask = CPU_ALLOC(size);
        if (!mask) break;
        std::size_t bytes = CPU_ALLOC_SIZE(size);
        CPU_ZERO_S(bytes, mask);
        int result = sched_getaffinity(0, bytes, mask);
        int count = result == 0 ? CPU_COUNT_S(bytes, mask) : 0;
        int error = errno;
        CPU_FREE(mask);
        if (result == 0) return std::max(1, count);
        if (error != EINVAL) break;
    }
    return int(std::max(1u, std::thread::hardware_concurrency()));
}

}  // namespace opcorner::bench
