#include "corners.h"

#include <fstream>
#include <set>
#include <sstream>

namespace corners {

namespace {

std::string trim(const std::string& text) {
    size_t begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    size_t end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

double number(const std::string& value, const std::string& what) {
    size_t used = 0;
    double result = 0;
    try {
        result = std::stod(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != value.size()) throw Error(what + " is no number: '" + value + "'");
    return result;
}

std::string text(const std::string& value, const std::string& what) {
    if (value.size() < 2 || value.front() != '"' || value.back() != '"') throw Error(what + " is no string: " + value);
    return value.substr(1, value.size() - 2);
}

}  // namespace

std::vector<Corner> parse(const std::string& content, const std::string& where) {
    std::vector<Corner> found;
    std::vector<std::set<std::string>> keys;
    bool inside = false;
    std::istringstream lines(content);
    int number_of_line = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number_of_line;
        std::string at = where + " line " + std::to_string(number_of_line);
        // a comment starts at a # outside quotes
        bool quoted = false;
        for (size_t k = 0; k < line.size(); ++k) {
            if (line[k] == '"') quoted = !quoted;
            if (line[k] == '#' && !quoted) {
                line = line.substr(0, k);
                break;
            }
        }
        line = trim(line);
        if (line.empty()) continue;
        if (line.front() == '[') {
            inside = line == "[[corner]]";
            if (inside) {
                found.emplace_back();
                keys.emplace_back();
            }
            continue;
        }
        if (!inside) continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos) throw Error(at + ": not a key = value line");
        std::string key = trim(line.substr(0, equals)), value = trim(line.substr(equals + 1));
        Corner& corner = found.back();
        if (!keys.back().insert(key).second) throw Error(at + ": " + key + " given twice");
        if (key == "name") corner.name = text(value, at + ": name");
        else if (key == "process") corner.process = text(value, at + ": process");
        else if (key == "res") corner.res = text(value, at + ": res");
        else if (key == "cap") corner.cap = text(value, at + ": cap");
        else if (key == "vdd") corner.vdd = number(value, at + ": vdd");
        else if (key == "temp") corner.temp = number(value, at + ": temp");
        else throw Error(at + ": a corner has no key " + key + " that ovchar knows");
    }
    for (size_t k = 0; k < found.size(); ++k) {
        for (const char* key : {"name", "process", "vdd", "temp"})
            if (!keys[k].count(key)) throw Error(where + ": corner " + std::to_string(k + 1) + " has no " + key);
        if (!(found[k].vdd > 0)) throw Error(where + ": corner " + found[k].name + " has no positive vdd");
        for (const auto* part : {&found[k].res, &found[k].cap})
            if (*part != "typ" && *part != "bcs" && *part != "wcs")
                throw Error(where + ": corner " + found[k].name + ": res and cap are typ, bcs or wcs");
    }
    for (size_t k = 0; k < found.size(); ++k)
        for (size_t other = 0; other < k; ++other)
            if (found[k].name == found[other].name) throw Error(where + ": two corners named " + found[k].name);
    if (found.empty()) throw Error(where + ": no [[corner]]");
    return found;
}

std::vector<Corner> read(const std::filesystem::path& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot read " + path.string());
    std::ostringstream content;
    content << file.rdbuf();
    return parse(content.str(), path.string());
}

std::string models(const Corner& corner, const std::filesystem::path& kit) {
    std::string folder = (kit / "libs.tech" / "ngspice" / "models").string();
    return ".lib " + folder + "/cornerMOSlv.lib mos_" + corner.process + "\n" +
           ".lib " + folder + "/cornerRES.lib res_" + corner.res + "\n" +
           ".lib " + folder + "/cornerCAP.lib cap_" + corner.cap + "\n";
}

}  // namespace corners
