#include "deck.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;

namespace deck {

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string read_text(const fs::path& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary);
    file << text;
    if (!file.flush()) throw Error("cannot write " + path.string());
}

std::vector<std::string> ports(const std::string& netlist, const std::string& cell, const std::string& where) {
    std::istringstream lines(netlist);
    std::vector<std::string> found;
    bool inside = false;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string word;
        if (inside) {
            if (!(words >> word) || word != "+") break;
        } else {
            std::string keyword, name;
            if (!(words >> keyword >> name) || lower(keyword) != ".subckt" || name != cell) continue;
            inside = true;
        }
        while (words >> word) found.push_back(word);
    }
    if (!inside) throw Error(where + " has no .subckt " + cell);
    return found;
}

double lef_area(const fs::path& path, const std::string& macro) {
    std::istringstream lines(read_text(path));
    bool inside = false;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword, name;
        if (!(words >> keyword)) continue;
        if (keyword == "MACRO") {
            inside = words >> name && name == macro;
            continue;
        }
        double width, height;
        std::string by;
        if (inside && keyword == "SIZE" && words >> width >> by >> height && by == "BY") return width * height;
    }
    throw Error(path.string() + " has no SIZE line for " + macro);
}

std::string spiceinit(const fs::path& kit) {
    std::string text;
    std::vector<fs::path> models;
    for (const auto& entry : fs::directory_iterator(kit / "libs.tech" / "ngspice" / "osdi"))
        if (entry.path().extension() == ".osdi") models.push_back(entry.path());
    std::sort(models.begin(), models.end());
    if (models.empty()) throw Error("no compiled models in " + (kit / "libs.tech/ngspice/osdi").string());
    for (const auto& model : models) text += "osdi '" + model.string() + "'\n";
    return text + "set num_threads=1\nset ng_nomodcheck\n";
}

std::string located(const std::string& message, const std::string& where) {
    return message.rfind(where, 0) == 0 ? message : where + ": " + message;
}

void prepare(const fs::path& folder, const std::string& deck, const std::string& init) {
    fs::create_directories(folder);
    write_text(folder / "run.sp", deck);
    write_text(folder / ".spiceinit", init);
    fs::remove(folder / "out.raw");
}

}  // namespace deck
