// Worker process tests
#include "bench/jobs.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <fstream>
#include <iostream>
#include <sstream>

namespace fs = std::filesystem;
using namespace opcorner::bench;

namespace {

// Scratch folder that holds one log per job
struct JobScratch : Scratch {
    JobScratch() : Scratch("jobs") {}
    JobSpec job(const std::string& label, const std::string& script) const {
        return {label, {"/bin/sh", "-c", script}, path / label / "job.log"};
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
