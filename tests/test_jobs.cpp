// Worker process tests
#include "bench/jobs.h"
#include "scratch.h"

#include <gtest/gtest.h>
#include <sched.h>

#include <chrono>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;
using namespace opcorner::bench;

namespace {

const std::string idle_stats = R"({"transients": 0, "cached": 0, "transient_s": 0, "model_load_s": 0})";

// Scratch folder that holds one folder per job
struct JobScratch : Scratch {
    JobScratch() : Scratch("jobs") {}

    // Job that writes no stats file unless its script does
    JobSpec bare(const std::string& label, const std::string& script) const {
        JobSpec spec;
        spec.label = label;
        spec.argv = {"/bin/sh", "-c", script};
        spec.log = path / label / "job.log";
        spec.stats = path / label / "stats.json";
        return spec;
    }

    // Job whose script ends by writing `stats`, when it gets that far
    JobSpec job(const std::string& label, const std::string& script, const std::string& stats = idle_stats) const {
        return bare(label, script + "\nprintf '%s' '" + stats + "' > stats.json");
    }

    // Job that appends its label to the shared order file
    JobSpec marker(const std::string& label, double cost, std::vector<std::string> needs = {}) const {
        auto spec = job(label, "echo " + label + " >> '" + (path / "order.txt").string() + "'");
        spec.cost = cost;
        spec.needs = std::move(needs);
        return spec;
    }

    std::vector<std::string> order() const {
        std::istringstream text(read_text(path / "order.txt"));
        std::vector<std::string> labels;
        for (std::string line; std::getline(text, line);) labels.push_back(line);
        fs::remove(path / "order.txt");
        return labels;
    }
};

// Message of the error that run_jobs throws, or empty when it returns
std::string failure(const std::vector<JobSpec>& jobs, int parallel) {
    try {
        run_jobs(jobs, parallel);
    } catch (const std::runtime_error& error) {
        std::cout << "  error: " << error.what() << std::endl;
        return error.what();
    }
    return "";
}

std::string first_line(const fs::path& path) {
    std::istringstream text(read_text(path));
    std::string line;
    std::getline(text, line);
    return line;
}

std::string joined(const std::vector<std::string>& labels) {
    std::string text;
    for (const auto& label : labels) text += (text.empty() ? "" : " ") + label;
    return text;
}

// Fields of the table row that starts with `first`
std::vector<std::string> table_row(const std::string& table, const std::string& first) {
    std::istringstream lines(table);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (!fields.empty() && fields[0] == first) return fields;
    }
    return {};
}

JobCost sample_cost(const std::string& label, long transients, double transient_s, double peak_mb) {
    JobCost cost;
    cost.label = label;
    cost.wall_s = 2.0;
    cost.cpu_s = 1.5;
    cost.transients = transients;
    cost.transient_s = transient_s;
    cost.model_load_s = 0.25;
    cost.peak_mb = peak_mb;
    return cost;
}

}  // namespace

TEST(Jobs, SuccessfulJobsReturn) {
    JobScratch scratch;
    std::vector<JobSpec> jobs{scratch.job("first", "echo ok"), scratch.job("second", "pwd -P")};
    std::cout << "two jobs, one printing ok and one its folder" << std::endl;
    EXPECT_NO_THROW(run_jobs(jobs, 2));
    EXPECT_EQ(first_line(scratch.path / "first" / "job.log"), "ok");
    EXPECT_EQ(first_line(scratch.path / "second" / "job.log"), fs::canonical(scratch.path / "second").string());

    std::cout << "one at a time" << std::endl;
    EXPECT_NO_THROW(run_jobs(jobs, 1));
}

TEST(Jobs, ExitCodeThrowsWithLogTail) {
    JobScratch scratch;
    std::vector<JobSpec> jobs{scratch.job("good", "echo ok"),
                              scratch.job("bad", "echo starting; echo convergence lost at 2.5 ns >&2; exit 3")};
    std::cout << "a job that exits 3" << std::endl;
    auto message = failure(jobs, 2);
    ASSERT_FALSE(message.empty());
    EXPECT_NE(message.find("bad"), std::string::npos);
    EXPECT_NE(message.find("3"), std::string::npos);
    EXPECT_NE(message.find("convergence lost at 2.5 ns"), std::string::npos);
}

TEST(Jobs, KilledJobThrows) {
    JobScratch scratch;
    std::cout << "a job that sends itself SIGKILL" << std::endl;
    auto message = failure({scratch.job("victim", "echo about to die; kill -9 $$")}, 1);
    ASSERT_FALSE(message.empty());
    EXPECT_NE(message.find("victim"), std::string::npos);
    EXPECT_NE(message.find("killed"), std::string::npos);
    EXPECT_NE(message.find("about to die"), std::string::npos);
}

TEST(Jobs, ZeroParallelThrows) {
    JobScratch scratch;
    std::cout << "parallel = 0" << std::endl;
    EXPECT_THROW(run_jobs({scratch.job("idle", "echo ok")}, 0), std::runtime_error);
}

TEST(Jobs, NeededJobFinishesFirst) {
    JobScratch scratch;
    auto shared = (scratch.path / "shared.txt").string();

    // List the reader first, so only its need holds it back
    auto reader = scratch.job("reader", "test -f '" + shared + "' || exit 1\necho reader >> '" + shared + "'");
    reader.needs = {"writer"};
    auto writer = scratch.job("writer", "sleep 0.3\necho writer > '" + shared + "'");
    std::cout << "reader needs writer, which sleeps 0.3 s before writing, on two workers" << std::endl;
    auto costs = run_jobs({reader, writer}, 2);
    EXPECT_EQ(read_text(shared), "writer\nreader\n");
    ASSERT_EQ(costs.size(), 2u);
    EXPECT_EQ(costs[0].label, "writer");
    EXPECT_EQ(costs[1].label, "reader");

    // Check that the reader also waits for the slower of two needs
    auto quick = (scratch.path / "quick.txt").string(), slow = (scratch.path / "slow.txt").string();
    auto both = scratch.job("both", "test -f '" + quick + "' && test -f '" + slow + "'");
    both.needs = {"quick", "slow"};
    std::cout << "both needs quick and slow, slow sleeping 0.3 s, on three workers" << std::endl;
    costs = run_jobs({both, scratch.job("quick", "touch '" + quick + "'"),
                      scratch.job("slow", "sleep 0.3\ntouch '" + slow + "'")},
                     3);
    ASSERT_EQ(costs.size(), 3u);
    EXPECT_EQ(costs[2].label, "both");
}

TEST(Jobs, NeededThenCostlyJobsStartFirst) {
    JobScratch scratch;

    // Delta costs the most, so it goes next once gamma has freed it
    std::cout << "alpha costs 1, beta 5, gamma 0.5 and delta 9 needs gamma" << std::endl;
    run_jobs({scratch.marker("alpha", 1), scratch.marker("beta", 5), scratch.marker("gamma", 0.5),
              scratch.marker("delta", 9, {"gamma"})},
             1);
    EXPECT_EQ(joined(scratch.order()), "gamma delta beta alpha");

    std::cout << "the same with gamma listed first and the costs of alpha and beta swapped" << std::endl;
    run_jobs({scratch.marker("gamma", 0.5), scratch.marker("alpha", 5), scratch.marker("beta", 1),
              scratch.marker("delta", 9, {"gamma"})},
             1);
    EXPECT_EQ(joined(scratch.order()), "gamma delta alpha beta");

    std::cout << "equal costs keep the list order" << std::endl;
    run_jobs({scratch.marker("beta", 2), scratch.marker("alpha", 2), scratch.marker("gamma", 2)}, 1);
    EXPECT_EQ(joined(scratch.order()), "beta alpha gamma");
}

TEST(Jobs, CycleThrows) {
    JobScratch scratch;
    auto first = scratch.marker("first", 1, {"second"});
    auto second = scratch.marker("second", 1, {"first"});
    auto free = scratch.marker("free", 1);
    std::cout << "first and second need each other, free needs nothing" << std::endl;
    auto message = failure({first, second, free}, 2);
    EXPECT_NE(message.find("cycle"), std::string::npos);
    EXPECT_NE(message.find("first"), std::string::npos);
    EXPECT_NE(message.find("second"), std::string::npos);
    EXPECT_FALSE(fs::exists(scratch.path / "order.txt")) << "nothing should start before the cycle is found";

    std::cout << "a job that needs itself" << std::endl;
    EXPECT_NE(failure({scratch.marker("selfish", 1, {"selfish"})}, 1).find("cycle"), std::string::npos);
}

TEST(Jobs, NeedOutsideTheListIsMet) {
    JobScratch scratch;
    std::cout << "a job that needs tt/reference, answered by an earlier run" << std::endl;
    auto costs = run_jobs({scratch.marker("capacitor", 1, {"tt/reference"})}, 1);
    EXPECT_EQ(joined(scratch.order()), "capacitor");
    ASSERT_EQ(costs.size(), 1u);
    EXPECT_EQ(costs[0].label, "capacitor");
}

TEST(Jobs, CacheAnswerStartsNoProcess) {
    JobScratch scratch;
    int calls = 0;
    auto cached = scratch.marker("cached", 1);
    cached.from_cache = [&] {
        ++calls;
        return true;
    };
    auto after = scratch.marker("after", 1, {"cached"});
    std::cout << "cached is answered by the cache and after needs it" << std::endl;
    auto costs = run_jobs({cached, after}, 2);
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(joined(scratch.order()), "after");
    EXPECT_FALSE(fs::exists(scratch.path / "cached" / "job.log"));
    ASSERT_EQ(costs.size(), 2u);
    EXPECT_EQ(costs[0].label, "cached");
    EXPECT_TRUE(costs[0].from_cache);
    EXPECT_GE(costs[0].wall_s, 0.0);
    EXPECT_EQ(costs[0].cpu_s, 0.0);
    EXPECT_EQ(costs[0].transients, 0);
    EXPECT_EQ(costs[0].peak_mb, 0.0);
    EXPECT_FALSE(costs[1].from_cache);
}

TEST(Jobs, CacheMissStartsTheProcess) {
    JobScratch scratch;
    int calls = 0;
    auto missed = scratch.marker("missed", 1);
    missed.from_cache = [&] {
        ++calls;
        return false;
    };
    std::cout << "the cache has no answer for missed" << std::endl;
    auto costs = run_jobs({missed}, 1);
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(joined(scratch.order()), "missed");
    ASSERT_EQ(costs.size(), 1u);
    EXPECT_FALSE(costs[0].from_cache);
}

TEST(Jobs, CacheErrorFailsTheRun) {
    JobScratch scratch;
    auto quick = scratch.marker("quick", 1);
    auto slow = scratch.job("slow", "sleep 5\ntouch '" + (scratch.path / "slow.done").string() + "'");
    auto broken = scratch.marker("broken", 1, {"quick"});
    broken.from_cache = []() -> bool { throw std::runtime_error("cache entry unreadable"); };
    std::cout << "broken's cache lookup throws after quick ends, while slow sleeps 5 s" << std::endl;
    auto begin = std::chrono::steady_clock::now();
    auto message = failure({quick, slow, broken}, 3);
    double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
    EXPECT_NE(message.find("broken"), std::string::npos);
    EXPECT_NE(message.find("cache entry unreadable"), std::string::npos);
    EXPECT_LT(elapsed, 4.0) << "slow should have been stopped";
    EXPECT_FALSE(fs::exists(scratch.path / "slow.done"));
    EXPECT_EQ(joined(scratch.order()), "quick");
}

TEST(Jobs, MissingStatsFails) {
    JobScratch scratch;
    std::cout << "a job that exits 0 without writing stats" << std::endl;
    auto message = failure({scratch.bare("silent", "echo finished")}, 1);
    EXPECT_NE(message.find("silent"), std::string::npos);
    EXPECT_NE(message.find("stats"), std::string::npos);
    EXPECT_NE(message.find("finished"), std::string::npos);

    std::cout << "the same with a stats file left by an earlier run" << std::endl;
    scratch.write("silent/stats.json", idle_stats);
    EXPECT_NE(failure({scratch.bare("silent", "echo finished")}, 1).find("stats"), std::string::npos);

    std::cout << "a job that names no stats file" << std::endl;
    auto unnamed = scratch.job("unnamed", "echo finished");
    unnamed.stats.clear();
    EXPECT_NE(failure({unnamed}, 1).find("stats"), std::string::npos);
}

TEST(Jobs, GarbledStatsFail) {
    JobScratch scratch;
    const std::vector<std::string> garbled{
        R"({"transients": 4, "cached": 0, "transient_s": 1.5)",
        R"({"transients": 4, "cached": 0, "transient_s": 1.5})",
        R"({"transients": "four", "cached": 0, "transient_s": 1.5, "model_load_s": 0.5})",
        R"({"transients": -4, "cached": 0, "transient_s": 1.5, "model_load_s": 0.5})",
        R"({"transients": 4, "cached": 0, "transient_s": 1.5, "model_load_s": "slow"})",
        R"([4, 0, 1.5, 0.5])",
        "",
    };
    for (const auto& stats : garbled) {
        std::cout << "stats file: " << stats << std::endl;
        auto message = failure({scratch.job("garbled", "echo ok", stats)}, 1);
        EXPECT_NE(message.find("garbled"), std::string::npos) << stats;
        EXPECT_NE(message.find("stats"), std::string::npos) << stats;
    }
}

TEST(Jobs, CostsAreReadBack) {
    JobScratch scratch;
    auto sleeper = scratch.job("sleeper", "sleep 0.2",
                               R"({"transients": 4, "cached": 2, "transient_s": 1.5, "model_load_s": 0.75})");
    auto busy = scratch.job("busy", "i=0; while [ $i -lt 100000 ]; do i=$((i + 1)); done",
                            R"({"transients": 1, "cached": 0, "transient_s": 0.5, "model_load_s": 0})");
    busy.stats = "stats.json";
    std::cout << "sleeper sleeps 0.2 s and busy spins, with a stats path relative to its folder" << std::endl;
    testing::internal::CaptureStdout();
    auto costs = run_jobs({sleeper, busy}, 2);
    auto printed = testing::internal::GetCapturedStdout();
    std::cout << printed;

    ASSERT_EQ(costs.size(), 2u);
    auto& slept = costs[0].label == "sleeper" ? costs[0] : costs[1];
    auto& spun = costs[0].label == "busy" ? costs[0] : costs[1];
    EXPECT_EQ(slept.transients, 4);
    EXPECT_EQ(slept.cached, 2);
    EXPECT_DOUBLE_EQ(slept.transient_s, 1.5);
    EXPECT_DOUBLE_EQ(slept.model_load_s, 0.75);
    EXPECT_GE(slept.wall_s, 0.2);
    EXPECT_GE(slept.cpu_s, 0.0);
    EXPECT_GT(slept.peak_mb, 0.0);
    EXPECT_FALSE(slept.from_cache);
    EXPECT_EQ(spun.transients, 1);
    EXPECT_GT(spun.cpu_s, 0.02);
    EXPECT_NE(printed.find("  done sleeper in "), std::string::npos);
    EXPECT_NE(printed.find("4 transients, 0.375 s each, models 0.8 s"), std::string::npos);
}

TEST(Jobs, CostTableTotals) {
    std::vector<JobCost> costs{sample_cost("ss/inv/capacitor", 4, 2.0, 120), sample_cost("ss/nand2/capacitor", 6, 9.0, 310)};
    JobCost cached;
    cached.label = "ss/reference";
    cached.wall_s = 0.5;
    cached.from_cache = true;
    costs.push_back(cached);

    for (int pass = 0; pass < 2; ++pass) {
        std::cout << (pass == 0 ? "larger peak second" : "larger peak first") << std::endl;
        std::ostringstream table;
        print_costs(table, costs);
        std::cout << table.str();
        auto header = table_row(table.str(), "job");
        EXPECT_FALSE(header.empty());
        auto total = table_row(table.str(), "total");
        ASSERT_EQ(total.size(), 7u);
        EXPECT_DOUBLE_EQ(std::stod(total[1]), 4.5);
        EXPECT_DOUBLE_EQ(std::stod(total[2]), 3.0);
        EXPECT_EQ(total[3], "10");
        EXPECT_DOUBLE_EQ(std::stod(total[4]), 1.1);
        EXPECT_DOUBLE_EQ(std::stod(total[5]), 0.5);
        EXPECT_EQ(total[6], "310");
        std::swap(costs[0], costs[1]);
    }
}

TEST(Jobs, AvailableCores) {
    int cores = available_cores();
    unsigned hardware = std::thread::hardware_concurrency();
    std::cout << "available cores " << cores << " of " << hardware << std::endl;
    EXPECT_GE(cores, 1);
    if (hardware > 0) {
        EXPECT_LE(unsigned(cores), hardware);
    }

    // Narrow the mask on a thread of its own, so the other tests keep every CPU
    int narrowed = -1, wanted = 0;
    std::thread([&] {
        cpu_set_t mask;
        CPU_ZERO(&mask);
        if (sched_getaffinity(0, sizeof mask, &mask) != 0) return;
        cpu_set_t two;
        CPU_ZERO(&two);
        for (int cpu = 0; cpu < CPU_SETSIZE && wanted < 2; ++cpu)
            if (CPU_ISSET(cpu, &mask)) {
                CPU_SET(cpu, &two);
                ++wanted;
            }
        if (sched_setaffinity(0, sizeof two, &two) == 0) narrowed = available_cores();
    }).join();
    std::cout << "with the mask narrowed to " << wanted << " CPUs: " << narrowed << std::endl;
    EXPECT_EQ(narrowed, wanted);
}
