// Corner, cell and stage checks of the opcorner command
#include "scratch.h"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <iostream>
#include <vector>

namespace {

const std::string unknown_corner = "tt_999C_9v99";
const std::string unknown_cell = "sky130_fd_sc_hd__nand9_1";
const std::vector<std::string> configured_corners{"tt_025C_1v80", "tt_025C_1v40", "tt_125C_1v80"};

struct Outcome {
    int status = -1;
    std::string output;
};

// Runs opcorner with the repository's configuration and the given build folder
Outcome run(const fs::path& build, const std::string& arguments) {
    std::string command = std::string(OPCORNER_BINARY) + " --config " +
                          (fs::path(OPCORNER_SOURCE_DIR) / "config" / "opcorner.toml").string() + " --build " +
                          build.string() + " " + arguments + " 2>&1";
    std::cout << "running opcorner " << arguments << std::endl;
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start " + command);
    Outcome outcome;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe)) outcome.output += buffer;
    int status = ::pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    std::cout << outcome.output;
    return outcome;
}

// Every path below a folder, or nothing when it does not exist
std::vector<std::string> listing(const fs::path& folder) {
    std::vector<std::string> out;
    if (!fs::exists(folder)) return out;
    for (const auto& entry : fs::recursive_directory_iterator(folder)) out.push_back(entry.path().string());
    std::sort(out.begin(), out.end());
    return out;
}

// The command must fail with one line that holds every expected piece, and write nothing
void expect_refused(const fs::path& build, const std::string& arguments, const std::vector<std::string>& says) {
    auto before = listing(build);
    auto outcome = run(build, arguments);
    EXPECT_NE(outcome.status, 0) << arguments;
    EXPECT_EQ(std::count(outcome.output.begin(), outcome.output.end(), '\n'), 1) << arguments << ":\n" << outcome.output;
    for (const auto& piece : says)
        EXPECT_NE(outcome.output.find(piece), std::string::npos) << arguments << " does not say " << piece;
    EXPECT_EQ(listing(build), before) << arguments << " wrote below " << build.string();
}

}  // namespace

TEST(Commands, UnknownCornerRefusedAtOnce) {
    Scratch scratch("commands_corner");
    const auto build = scratch.path / "build";
    std::vector<std::string> says{"unknown corner '" + unknown_corner + "'"};
    says.insert(says.end(), configured_corners.begin(), configured_corners.end());
    for (const std::string& arguments :
         {"characterise --corner " + unknown_corner, "fit --corner " + unknown_corner, "validate --corner " + unknown_corner,
          "liberty --corner " + unknown_corner, "study --corner " + unknown_corner, "run --corner " + unknown_corner,
          "steps --corner " + unknown_corner + " --cell sky130_fd_sc_hd__inv_2",
          "characterise --corner tt_025C_1v80 --corner " + unknown_corner,
          "worker --corner " + unknown_corner + " --job reference --cell sky130_fd_sc_hd__inv_2",
          "drivers --corner " + unknown_corner + " --cell sky130_fd_sc_hd__inv_2 --pin A"})
        expect_refused(build, arguments, says);
    EXPECT_FALSE(fs::exists(build));
}

TEST(Commands, UnknownCellRefusedAtOnce) {
    Scratch scratch("commands_cell");
    const auto build = scratch.path / "build";
    const std::vector<std::string> says{"unknown cell '" + unknown_cell + "'", "sky130_fd_sc_hd__inv_2",
                                        "sky130_fd_sc_hd__xnor2_1"};
    for (const std::string& arguments : {"steps --corner tt_025C_1v80 --cell " + unknown_cell,
                                         "worker --corner tt_025C_1v80 --job pins --cell " + unknown_cell,
                                         "drivers --corner tt_025C_1v80 --cell " + unknown_cell + " --pin A"})
        expect_refused(build, arguments, says);
    EXPECT_FALSE(fs::exists(build));
}

TEST(Commands, UnknownPinRefusedAtOnce) {
    Scratch scratch("commands_pin");
    const auto build = scratch.path / "build";
    expect_refused(build, "drivers --corner tt_025C_1v80 --cell sky130_fd_sc_hd__nand3_1 --pin A --pin D",
                   {"sky130_fd_sc_hd__nand3_1 has no input pin 'D'"});
    EXPECT_FALSE(fs::exists(build));
}

TEST(Commands, StageBeforeItsInputNamesTheCommand) {
    Scratch scratch("commands_stage");
    const auto build = scratch.path / "build";
    const std::string corner = "tt_025C_1v80";
    expect_refused(build, "fit --corner " + corner, {"run `opcorner characterise --corner " + corner + "` first"});
    expect_refused(build, "validate --corner " + corner, {"run `opcorner fit --corner " + corner + "` first"});
    expect_refused(build, "liberty --corner " + corner, {"run `opcorner fit --corner " + corner + "` first"});
    EXPECT_FALSE(fs::exists(build));

    std::cout << "a model without a validation" << std::endl;
    scratch.write("build/model/" + corner + ".json", "{}\n");
    expect_refused(build, "liberty --corner " + corner, {"run `opcorner validate --corner " + corner + "` first"});

    std::cout << "a pins job without the rest" << std::endl;
    scratch.write("build/run/" + corner + "/sky130_fd_sc_hd__inv_2/pins/cell.json", "{}\n");
    expect_refused(build, "fit --corner " + corner, {"run `opcorner characterise --corner " + corner + "` first"});
}

TEST(Commands, PendingComparisonSkippedOnlyByRun) {
    Scratch scratch("commands_pending");
    const auto build = scratch.path / "build";
    std::cout << "run takes --no-pending and still checks its corner first" << std::endl;
    expect_refused(build, "run --no-pending --corner " + unknown_corner, {"unknown corner '" + unknown_corner + "'"});

    std::cout << "validate, which CI holds to signoff/pending, refuses it" << std::endl;
    auto outcome = run(build, "validate --corner tt_025C_1v80 --no-pending");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("not expected: --no-pending"), std::string::npos);
    EXPECT_FALSE(fs::exists(build));
}
