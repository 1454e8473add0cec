// libngspice session
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace opcorner::spice {

struct SpiceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Waveforms {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> nodes;
    std::vector<double> stretch_ends;  // s, one per forced stretch, where its last watch passed its level
    const std::vector<double>& node(const std::string& name) const;  // throws SpiceError if absent
};

// A node that must pass a level (V) in the direction of its edge before a forced stretch ends
struct Watch {
    std::string node;
    double level = 0;
    bool rising = true;
};

// Time points forced across an edge: from start on, no step is longer than spacing until every
// watch has passed its level. A stretch that is still open at its deadline fails the transient,
// because the edge it covers had not settled before the next one began
struct Stretch {
    double start = 0, deadline = 0, spacing = 0;  // s
    std::vector<Watch> watches;
};

// Longest command line that is sent. ngspice 45 cuts a command of more than 1,026 characters and
// runs the rest, so a long PWL alter would silently lose its last points; a longer line is refused
constexpr std::size_t kCommandLimit = 1000;

// True when a transient's last time point lies within a thousandth of the maximum step of its stop
bool reached_stop(double last_time, double stop, double max_step);

// One circuit per process: libngspice slows down sharply when a second circuit is
// loaded into the same process, so a worker loads exactly one and alters it
class Session {
public:
    static Session& instance();

    void load(const std::string& deck);
    void command(const std::string& line);

    // Runs alter lines and one analysis, checks it, returns the saved vectors and frees the plot.
    // Every watched node must be among the saved vectors. With initial_conditions the analysis
    // starts from the deck's .ic values (uic) instead of an operating point
    Waveforms transient(const std::vector<std::string>& alters, double step, double stop, double max_step,
                        const std::vector<std::string>& vectors, const std::vector<Stretch>& stretches = {},
                        bool initial_conditions = false);
    // Runs an operating point and returns node voltages
    std::map<std::string, double> operating_point(const std::vector<std::string>& alters,
                                                  const std::vector<std::string>& nodes);

    const std::string& version() const { return version_; }
    const std::vector<std::string>& log() const { return log_; }

    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

private:
    Session();
    void check(const std::string& what, std::size_t first_line);
    void run(const std::string& line);

    bool loaded_ = false;
    std::string version_;
    std::vector<std::string> log_;
    bool exited_ = false;

    // Forced stretches of the running transient, with the latest value of each watched node
    struct Open {
        Stretch stretch;
        std::vector<int> columns;  // vector index of each watch, -1 until the plot names it
        std::vector<double> latest;
        std::vector<bool> passed;
        double end = -1;
    };
    std::vector<Open> open_;
    double stop_ = 0;
    double shorten(double time, double delta);

    friend int session_output(char*, int, void*);
    friend int session_exit(int, bool, bool, int, void*);
    friend int session_vectors(void*, int, void*);
    friend int session_values(void*, int, int, void*);
    friend int session_step(double, double*, double, int, int, int, void*);
};

}  // namespace opcorner::spice
