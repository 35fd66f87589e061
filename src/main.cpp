// ovgen: draws the ovadder cells and writes their GDS and LEF.
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "../template/slice.h"
#include "cells/cells.h"
#include "gds.h"
#include "lef.h"

namespace fs = std::filesystem;

namespace {

const char* usage = "usage: ovgen [--out DIR] all | CELL... ; ovgen --list ; ovgen --template";

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print_template() {
    auto um = [](int64_t nm) { return static_cast<double>(nm) / slice::dbu_per_um; };
    std::printf("height_um = %g\n", um(slice::height));
    std::printf("m1_track_pitch_um = %g\n", um(slice::m1_track_pitch));
    std::printf("m1_tracks = %d\n", slice::m1_tracks);
    std::printf("site_width_um = %g\n", um(slice::site_width));
    std::printf("m2_lef_pitch_um = %g\n", um(slice::m2_lef_pitch));
    std::printf("m2_router_pitch_um = %g\n", um(slice::m2_router_pitch));
    std::printf("bit_pitch_um = %g\n", um(slice::bit_pitch));
    std::printf("array_x_step_um = %g\n", um(slice::array_x_step));
    std::printf("rail_width_um = %g\n", um(slice::rail_width));
    std::printf("vss_rail_y_um = %g\n", um(slice::vss_rail_y));
    std::printf("vdd_rail_y_um = %g\n", um(slice::vdd_rail_y));
    std::printf("nwell_bottom_um = %g\n", um(slice::nwell_bottom));
    std::printf("nwell_top_overhang_um = %g\n", um(slice::nwell_top_overhang));
    std::printf("nwell_row_side_overhang_um = %g\n", um(slice::nwell_row_side_overhang));
    std::printf("psd_pmos_bottom_um = %g\n", um(slice::psd_pmos_bottom));
    std::printf("psd_pmos_top_um = %g\n", um(slice::psd_pmos_top));
    std::printf("tap_width_um = %g\n", um(slice::tap_width));
    std::printf("tap_spacing_max_um = %g\n", um(slice::tap_spacing_max));
    std::printf("carry_y_um = %g\n", um(slice::carry_y));
    std::printf("pin_a_x_um = %g\n", um(slice::pin_a_x));
    std::printf("pin_b_x_um = %g\n", um(slice::pin_b_x));
    std::printf("pin_s_x_um = %g\n", um(slice::pin_s_x));
}

// Writes into a hidden temporary beside the target; commit() renames them all at the end.
class Output {
public:
    void add(const fs::path& target, const std::string& text) {
        fs::path temporary = hidden(target);
        std::ofstream file(temporary, std::ios::binary | std::ios::trunc);
        if (!file) throw Failure("cannot write " + target.string());
        pending_.push_back({temporary, target});
        file << text;
        file.close();
        if (!file) throw Failure("cannot write " + target.string());
    }
    fs::path reserve(const fs::path& target) {
        fs::path temporary = hidden(target);
        pending_.push_back({temporary, target});
        return temporary;
    }
    void commit() {
        for (const auto& [temporary, target] : pending_) fs::rename(temporary, target);
        pending_.clear();
    }
    ~Output() {
        std::error_code ignored;
        for (const auto& [temporary, target] : pending_) fs::remove(temporary, ignored);
    }

private:
    static fs::path hidden(const fs::path& target) {
        return target.parent_path() / ("." + target.filename().string() + ".part");
    }
    std::vector<std::pair<fs::path, fs::path>> pending_;
};

int run(const std::vector<std::string>& args) {
    fs::path out = "build";
    std::vector<std::string> names;
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg == "--out") {
            if (i + 1 >= args.size()) throw Failure("--out needs a folder");
            out = args[++i];
        } else if (arg == "--list") {
            for (const auto& [name, builder] : cells::registry()) std::printf("%s\n", name.c_str());
            return 0;
        } else if (arg == "--template") {
            print_template();
            return 0;
        } else if (arg == "--help" || arg == "-h") {
            std::printf("%s\n", usage);
            return 0;
        } else if (!arg.empty() && arg[0] == '-') {
            throw Failure("unknown option '" + arg + "'");
        } else {
            names.push_back(arg);
        }
    }
    if (names.empty()) throw Failure("no cell named; " + std::string(usage));

    // every name is checked before anything is drawn or written
    std::set<std::string> known;
    for (const auto& [name, builder] : cells::registry()) known.insert(name);
    std::vector<std::string> wanted;
    for (const auto& name : names) {
        if (name == "all") {
            for (const auto& [cell, builder] : cells::registry()) wanted.push_back(cell);
        } else if (!known.count(name)) {
            throw Failure("unknown cell '" + name + "'");
        } else {
            wanted.push_back(name);
        }
    }

    std::vector<cells::View> views;
    for (const auto& name : wanted) {
        for (const auto& [cell, builder] : cells::registry()) {
            if (cell == name) views.push_back(builder());
        }
    }

    std::error_code error;
    fs::create_directories(out / "gds", error);
    if (!error) fs::create_directories(out / "lef", error);
    if (error) throw Failure("cannot create " + out.string() + ": " + error.message());

    Output files;
    files.add(out / "lef" / "ovSite.lef", lef::site());
    for (const auto& view : views) {
        const std::string& name = view.cell->name();
        files.add(out / "lef" / (name + ".lef"), lef::macro(view));
        fs::path gds_file = files.reserve(out / "gds" / (name + ".gds"));
        try {
            gds::write(gds_file.string(), "ovadder", {view.cell.get()});
        } catch (const std::runtime_error&) {
            throw Failure("cannot write " + (out / "gds" / (name + ".gds")).string());
        }
    }
    files.commit();
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const Failure& failure) {
        std::fprintf(stderr, "ovgen: %s\n", failure.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ovgen: internal error: %s\n", error.what());
        return 3;
    }
}
