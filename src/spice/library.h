// Device models of a library section
#pragma once

#include <filesystem>
#include <set>
#include <string>

namespace opcorner::spice {

// Text of a .lib section of a model library with every .param, .option and .func statement in
// the order that ngspice reads them, and of the subcircuits only those named in devices. Loading
// it gives the same devices as the whole section at a small part of the parse time. Throws
// SpiceError on a missing file or section, an unknown statement, and a device that is not
// defined exactly once
std::string device_library(const std::filesystem::path& library, const std::string& section,
                           const std::set<std::string>& devices);

// Kit device names (sky130_fd_pr__...) that a netlist text refers to
std::set<std::string> kit_devices(const std::string& netlist);

}  // namespace opcorner::spice
