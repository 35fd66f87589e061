// ngspice raw files, binary and real, as `write` leaves them.
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace raw {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Plot {
    std::vector<std::string> names;        // in the file's order, lower case
    std::vector<std::vector<double>> data;  // one vector a variable

    const std::vector<double>& operator[](const std::string& name) const;
    size_t points() const { return data.empty() ? 0 : data[0].size(); }
};

// Reads the file's one plot. Throws raw::Error naming the file for anything missing, short,
// complex, padded or not finite, so a run that died half way never reads as a result.
Plot read(const std::filesystem::path& path);

// The same from the file's bytes; `where` names it in messages.
Plot parse(const std::string& bytes, const std::string& where);

}  // namespace raw
