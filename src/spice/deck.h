// Deck templates
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace opcorner::spice {

// Replaces every {name} in the template; throws SpiceError for a placeholder with no value
// or a value that the template never uses
std::string render(const std::string& text, const std::map<std::string, std::string>& values);
std::string render_file(const std::filesystem::path& path, const std::map<std::string, std::string>& values);

}  // namespace opcorner::spice
