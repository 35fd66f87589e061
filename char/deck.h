// Run folders for ngspice: deck text, the kit's start-up file and the netlists that decks include.
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace deck {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string lower(std::string text);

// %.6g, the way every deck and table prints a number
std::string number(double value);

std::string read_text(const std::filesystem::path& path);
void write_text(const std::filesystem::path& path, const std::string& text);

// the port order of the cell's .subckt line, continuation lines included
std::vector<std::string> ports(const std::string& netlist, const std::string& cell, const std::string& where);

// width times height of a macro's SIZE line in a LEF file
double lef_area(const std::filesystem::path& path, const std::string& macro);

// the kit's compiled models, one ngspice thread and no model check
std::string spiceinit(const std::filesystem::path& kit);

// a reader's message, with the file in front unless it names it already
std::string located(const std::string& message, const std::string& where);

// Writes run.sp and .spiceinit into the folder and removes an old out.raw, so that a run that
// dies never leaves the last run's results to be read.
void prepare(const std::filesystem::path& folder, const std::string& deck, const std::string& init);

}  // namespace deck
