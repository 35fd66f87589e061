// The [[corner]] tables of a limits file.
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace corners {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name, process, res = "typ", cap = "typ";
    double vdd = 0, temp = 0;
};

// Reads every [[corner]] of a TOML file: name, process, vdd, temp and the optional res and cap.
// Other tables are passed over. Throws for a corner that lacks a key or has one it can't read.
std::vector<Corner> parse(const std::string& text, const std::string& where);
std::vector<Corner> read(const std::filesystem::path& path);

// the lines that load the kit's models of a corner
std::string models(const Corner& corner, const std::filesystem::path& kit);

}  // namespace corners
