#include "fill.h"

#include <cctype>
#include <set>
#include <stdexcept>

namespace fill {

std::string apply(const std::string& text, const std::map<std::string, std::string>& values) {
    std::string out;
    std::set<std::string> used;
    size_t at = 0;
    while (true) {
        size_t open = text.find('@', at);
        if (open == std::string::npos) {
            out += text.substr(at);
            break;
        }
        size_t close = text.find('@', open + 1);
        if (close == std::string::npos) throw std::runtime_error("unpaired @ in the template");
        std::string name = text.substr(open + 1, close - open - 1);
        bool word = !name.empty();
        for (char c : name) word = word && (std::isupper(static_cast<unsigned char>(c)) || c == '_');
        if (!word) throw std::runtime_error("'@" + name + "@' is no placeholder name");
        auto found = values.find(name);
        if (found == values.end()) throw std::runtime_error("no value for @" + name + "@");
        out += text.substr(at, open - at) + found->second;
        used.insert(name);
        at = close + 1;
    }
    for (const auto& [name, value] : values) {
        if (!used.count(name)) throw std::runtime_error("the template has no @" + name + "@");
    }
    return out;
}

}  // namespace fill
