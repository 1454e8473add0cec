// libngspice session
#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace opcorner::spice {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// ngspice reports most failures only as text on stderr, with a zero return code
bool is_failure(const std::string& line) {
    const std::string text = lower(line);
    if (text.rfind("stderr", 0) != 0) return text.find("error:") != std::string::npos;
    for (const char* word : {"error", "too small", "singular", "abort", "fail", "no such", "not found",
                             "cannot", "can't", "unknown", "warning: singular"})
        if (text.find(word) != std::string::npos) return true;
    return false;
}

std::string format(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

}  // namespace

int session_output(char* text, int, void* user) {
    auto* session = static_cast<Session*>(user);
    session->log_.emplace_back(text ? text : "");
    return 0;
}

int session_exit(int, bool, bool, int, void* user) {
    static_cast<Session*>(user)->exited_ = true;
    return 0;
}

// Name a watch by its vector: "y1" and "v(y1)" are the same node
std::string vector_node(const std::string& name) {
    auto text = lower(name);
    if (text.size() > 3 && text.compare(0, 2, "v(") == 0 && text.back() == ')') return text.substr(2, text.size() - 3);
    return text;
}

int session_vectors(void* data, int, void* user) {
    auto* session = static_cast<Session*>(user);
    auto* all = static_cast<pvecinfoall>(data);
    for (auto& open : session->open_)
        for (std::size_t i = 0; i < open.stretch.watches.size(); ++i)
            for (int k = 0; k < all->veccount; ++k)
                if (vector_node(all->vecs[k]->vecname) == vector_node(open.stretch.watches[i].node)) open.columns[i] = k;
    return 0;
}

int session_values(void* data, int, int, void* user) {
    auto* session = static_cast<Session*>(user);
    auto* all = static_cast<pvecvaluesall>(data);
    for (auto& open : session->open_)
        for (std::size_t i = 0; i < open.columns.size(); ++i)
            if (open.columns[i] >= 0 && open.columns[i] < all->veccount)
                open.latest[i] = all->vecsa[open.columns[i]]->creal;
    return 0;
}

// ngspice calls this before every step (location 0) with the step it is about to take, which
// may only be shortened here
int session_step(double time, double* delta, double, int, int, int location, void* user) {
    if (location == 0) *delta = static_cast<Session*>(user)->shorten(time, *delta);
    return 0;
}

namespace {
int on_output(char* text, int id, void* user) { return session_output(text, id, user); }
int on_status(char*, int, void*) { return 0; }
int on_exit(int status, NG_BOOL unload, NG_BOOL quit, int id, void* user) {
    return session_exit(status, unload, quit, id, user);
}
int on_vectors(pvecinfoall all, int id, void* user) { return session_vectors(all, id, user); }
int on_values(pvecvaluesall all, int count, int id, void* user) { return session_values(all, count, id, user); }
int on_step(double time, double* delta, double old_delta, int redo, int id, int location, void* user) {
    return session_step(time, delta, old_delta, redo, id, location, user);
}
}  // namespace

bool reached_stop(double last_time, double stop, double max_step) {
    return last_time >= stop - 1e-3 * max_step;
}

const std::vector<double>& Waveforms::node(const std::string& name) const {
    auto found = nodes.find(name);
    if (found == nodes.end()) throw SpiceError("vector " + name + " was not saved");
    return found->second;
}

Session& Session::instance() {
    static Session session;
    return session;
}

Session::Session() {
    if (ngSpice_Init(on_output, on_status, on_exit, on_values, on_vectors, nullptr, this) != 0)
        throw SpiceError("ngSpice_Init failed");
    int ident = 0;
    if (ngSpice_Init_Sync(nullptr, nullptr, on_step, &ident, this) != 0) throw SpiceError("ngSpice_Init_Sync failed");

    // Set the kit's compatibility mode, one thread and a fixed seed
    for (const char* line : {"set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set rndseed=1"})
        run(line);

    std::size_t first = log_.size();
    run("version -s");
    for (std::size_t i = first; i < log_.size(); ++i)
        if (log_[i].find("ngspice") != std::string::npos) version_ += log_[i] + "\n";
    if (version_.empty()) throw SpiceError("ngspice printed no version");
}

void Session::run(const std::string& line) {
    if (line.size() > kCommandLimit)
        throw SpiceError("a command of " + std::to_string(line.size()) + " characters is longer than the " +
                         std::to_string(kCommandLimit) + " that are sent to ngspice: '" + line.substr(0, 60) + "...'");
    std::string copy = line;
    std::size_t first = log_.size();
    if (ngSpice_Command(copy.data()) != 0) throw SpiceError("ngspice rejected '" + line + "'");
    check(line, first);
}

void Session::check(const std::string& what, std::size_t first_line) {
    std::ostringstream failures;
    for (std::size_t i = first_line; i < log_.size(); ++i)
        if (is_failure(log_[i])) failures << "\n  " << log_[i];
    if (exited_) failures << "\n  ngspice asked to exit";
    if (!failures.str().empty()) throw SpiceError("ngspice failed on '" + what + "':" + failures.str());
}

void Session::load(const std::string& deck) {
    if (loaded_) throw SpiceError("a session holds one circuit; a second load was refused");
    std::vector<std::string> lines;
    std::istringstream stream(deck);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);
    if (lines.empty() || lower(lines.back()) != ".end") lines.push_back(".end");

    std::vector<char*> pointers;
    for (auto& line : lines) pointers.push_back(line.data());
    pointers.push_back(nullptr);

    std::size_t first = log_.size();
    if (ngSpice_Circ(pointers.data()) != 0) throw SpiceError("ngSpice_Circ refused the deck");
    check("circuit load", first);
    loaded_ = true;
}

void Session::command(const std::string& line) { run(line); }

double Session::shorten(double time, double delta) {
    // End the last step a few rounding errors short of the stop, which ngspice takes as the stop.
    // With a step callback installed, ngspice aims the last steps 1.1 delmin short of the stop and
    // then takes that sliver alone, which a real circuit can reject down to "timestep too small"
    if (time + delta >= stop_ * (1 - 1e-9)) {
        double target = stop_;
        for (int i = 0; i < 4; ++i) target = std::nextafter(target, 0.0);
        delta = target - time;
        while (time + delta > target) delta = std::nextafter(delta, 0.0);
        return delta;
    }

    for (auto& open : open_) {
        const auto& stretch = open.stretch;
        if (open.end >= 0) continue;

        // Close the stretch once every watch has passed its level since the start
        double limit = stretch.start + stretch.spacing - time;
        if (time >= stretch.start) {
            bool all = true;
            for (std::size_t i = 0; i < stretch.watches.size(); ++i) {
                const auto& watch = stretch.watches[i];
                if (!open.passed[i] && open.columns[i] >= 0)
                    open.passed[i] = watch.rising ? open.latest[i] >= watch.level : open.latest[i] <= watch.level;
                all = all && open.passed[i];
            }
            if (all) {
                open.end = time;
                continue;
            }
            limit = stretch.spacing;
        }

        // Split the step evenly, so that a step aimed at a breakpoint still ends on it
        if (delta > limit) delta /= std::ceil(delta / limit);
    }
    return delta;
}

Waveforms Session::transient(const std::vector<std::string>& alters, double step, double stop, double max_step,
                             const std::vector<std::string>& vectors, const std::vector<Stretch>& stretches,
                             bool initial_conditions) {
    if (!loaded_) throw SpiceError("no circuit loaded");
    for (const auto& line : alters) run(line);
    for (const auto& stretch : stretches) {
        if (!(stretch.spacing > 0) || !(stretch.deadline > stretch.start))
            throw SpiceError("a forced stretch needs a positive spacing and a deadline after its start");
        std::size_t count = stretch.watches.size();
        open_.push_back({stretch, std::vector<int>(count, -1), std::vector<double>(count, 0),
                         std::vector<bool>(count, false), -1});
    }

    // Take the stop time as the command line rounds it
    stop_ = std::stod(format(stop));
    try {
        run("tran " + format(step) + " " + format(stop) + " 0 " + format(max_step) + (initial_conditions ? " uic" : ""));
    } catch (...) {
        open_.clear();
        throw;
    }
    auto opened = std::move(open_);
    open_.clear();

    // Read the saved vectors before freeing the plot
    Waveforms result;
    auto read = [](const std::string& name) {
        std::string copy = name;
        pvector_info info = ngGet_Vec_Info(copy.data());
        if (!info || !info->v_realdata || info->v_length < 2) throw SpiceError("no vector " + name + " after tran");
        return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
    };
    result.time = read("time");
    for (const auto& name : vectors) result.nodes[name] = read(name);
    run("destroy all");

    // Require every forced stretch to close before its deadline
    for (const auto& open : opened) {
        for (std::size_t i = 0; i < open.columns.size(); ++i)
            if (open.columns[i] < 0)
                throw SpiceError("the forced stretch at " + format(open.stretch.start) + " s watches " +
                                 open.stretch.watches[i].node + ", which is not saved");
        if (open.end < 0 || open.end > open.stretch.deadline) {
            std::string late = open.end >= 0 ? " closed at " + format(open.end) + " s" : "";
            for (std::size_t i = 0; i < open.passed.size(); ++i)
                if (!open.passed[i]) late += " " + open.stretch.watches[i].node + " not past " +
                                             format(open.stretch.watches[i].level) + " V";
            throw SpiceError("the edge at " + format(open.stretch.start) + " s had not settled by the next edge at " +
                             format(open.stretch.deadline) + " s: its forced stretch" + late);
        }
        result.stretch_ends.push_back(open.end);
    }

    // Check the stop time was reached; ngspice may end a fraction of its smallest step short
    if (!reached_stop(result.time.back(), stop, max_step))
        throw SpiceError("tran stopped at " + format(result.time.back()) + " s, " +
                         format(stop - result.time.back()) + " s before " + format(stop) + " s");
    for (const auto& [name, values] : result.nodes)
        for (double value : values)
            if (!std::isfinite(value)) throw SpiceError("non-finite value in " + name);
    return result;
}

std::map<std::string, double> Session::operating_point(const std::vector<std::string>& alters,
                                                       const std::vector<std::string>& nodes) {
    if (!loaded_) throw SpiceError("no circuit loaded");
    for (const auto& line : alters) run(line);
    run("op");
    std::map<std::string, double> result;
    for (const auto& name : nodes) {
        std::string copy = name;
        pvector_info info = ngGet_Vec_Info(copy.data());
        if (!info || !info->v_realdata || info->v_length < 1) throw SpiceError("no vector " + name + " after op");
        result[name] = info->v_realdata[0];
        if (!std::isfinite(result[name])) throw SpiceError("non-finite operating point at " + name);
    }
    run("destroy all");
    return result;
}

}  // namespace opcorner::spice
