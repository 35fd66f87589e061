#include "raw.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>

namespace raw {

namespace {

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text) {
    size_t begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    size_t end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

long count(const std::string& value, const std::string& what, const std::string& where) {
    std::string text = trim(value);
    if (text.empty() || text.find_first_not_of("0123456789") != std::string::npos)
        throw Error(where + ": '" + what + "' is not a count: '" + text + "'");
    return std::stol(text);
}

}  // namespace

const std::vector<double>& Plot::operator[](const std::string& name) const {
    auto found = std::find(names.begin(), names.end(), lower(name));
    if (found == names.end()) throw Error("no vector " + name + " in the raw file");
    return data[static_cast<size_t>(found - names.begin())];
}

Plot parse(const std::string& bytes, const std::string& where) {
    if (bytes.empty()) throw Error(where + ": empty raw file");

    // one plot a file: every deck writes its raw file once
    if (bytes.compare(0, 6, "Title:") != 0) throw Error(where + ": no 'Title:' line, not an ngspice raw file");
    size_t marker = bytes.find("Binary:\n");
    if (marker == std::string::npos) throw Error(where + ": no 'Binary:' section");
    std::istringstream header(bytes.substr(0, marker));

    long variables = -1, points = -1;
    bool real = false, listing = false;
    Plot plot;
    for (std::string line; std::getline(header, line);) {
        if (listing) {
            std::istringstream words(line);
            std::string index, name, kind;
            if (!(words >> index >> name >> kind) || index != std::to_string(plot.names.size()))
                throw Error(where + ": variable line not understood: '" + trim(line) + "'");
            plot.names.push_back(lower(name));
            continue;
        }
        size_t colon = line.find(':');
        if (colon == std::string::npos) throw Error(where + ": header line not understood: '" + trim(line) + "'");
        std::string key = line.substr(0, colon), value = line.substr(colon + 1);
        if (key == "Flags") real = trim(value) == "real";
        else if (key == "No. Variables") variables = count(value, key, where);
        else if (key == "No. Points") points = count(value, key, where);
        else if (key == "Variables") listing = true;
    }
    if (!real) throw Error(where + ": only real plots are read");
    if (variables < 1 || points < 1) throw Error(where + ": no variables or no points");
    if (static_cast<long>(plot.names.size()) != variables)
        throw Error(where + ": " + std::to_string(plot.names.size()) + " variables listed, " +
                    std::to_string(variables) + " announced");

    size_t body = marker + std::strlen("Binary:\n");
    size_t wanted = static_cast<size_t>(variables) * static_cast<size_t>(points) * sizeof(double);
    if (bytes.size() - body != wanted)
        throw Error(where + ": " + std::to_string(bytes.size() - body) + " bytes of data, " + std::to_string(wanted) +
                    " expected");

    plot.data.assign(static_cast<size_t>(variables), std::vector<double>(static_cast<size_t>(points)));
    const char* cursor = bytes.data() + body;
    for (long point = 0; point < points; ++point) {
        for (long variable = 0; variable < variables; ++variable, cursor += sizeof(double)) {
            double value;
            std::memcpy(&value, cursor, sizeof(double));
            if (!std::isfinite(value)) throw Error(where + ": a value that is not finite, in " + plot.names[variable]);
            plot.data[variable][point] = value;
        }
    }
    if (plot.names[0] == "time") {
        const auto& time = plot.data[0];
        for (size_t k = 1; k < time.size(); ++k)
            if (!(time[k] > time[k - 1])) throw Error(where + ": time does not increase at point " + std::to_string(k));
    }
    return plot;
}

Plot read(const std::filesystem::path& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) throw Error(path.string() + ": missing");
    std::ostringstream bytes;
    bytes << file.rdbuf();
    return parse(bytes.str(), path.string());
}

}  // namespace raw
