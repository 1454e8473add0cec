// Deck templates
#include "spice/deck.h"

#include <fstream>
#include <set>
#include <sstream>

#include "spice/session.h"

namespace opcorner::spice {

std::string render(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string out;
    std::set<std::string> used;
    for (std::size_t i = 0; i < text.size();) {
        if (text[i] != '{') {
            out += text[i++];
            continue;
        }
        std::size_t end = text.find('}', i);
        if (end == std::string::npos) throw SpiceError("unclosed placeholder in deck template");
        std::string name = text.substr(i + 1, end - i - 1);
        auto found = values.find(name);
        if (found == values.end()) throw SpiceError("deck template placeholder {" + name + "} has no value");
        out += found->second;
        used.insert(name);
        i = end + 1;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name)) throw SpiceError("deck template has no placeholder {" + name + "}");
    return out;
}

std::string render_file(const std::filesystem::path& path, const std::map<std::string, std::string>& values) {
    std::ifstream file(path);
    if (!file) throw SpiceError("deck template " + path.string() + " is missing");
    std::ostringstream text;
    text << file.rdbuf();
    return render(text.str(), values);
}

}  // namespace opcorner::spice
