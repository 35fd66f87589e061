// ovgen: draws the ovadder cells and writes their GDS and LEF.
#include <cstdio>
#include <filesystem>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "../template/slice.h"
#include "cells/cells.h"
#include "gds.h"
#include "lef.h"
#include "output.h"

namespace fs = std::filesystem;

namespace {

const char* usage = "usage: ovgen [--out DIR] all | CELL... ; ovgen --list ; ovgen --template";

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void print_template() {
    auto line = [](const char* name, int64_t nm) {
        std::printf("%s_um = %s\n", name, geom::um_text(nm).c_str());
    };
    line("height", slice::height);
    line("m1_track_pitch", slice::m1_track_pitch);
    std::printf("m1_tracks = %d\n", slice::m1_tracks);
    line("site_width", slice::site_width);
    line("m2_lef_pitch", slice::m2_lef_pitch);
    line("m2_router_pitch", slice::m2_router_pitch);
    line("bit_pitch", slice::bit_pitch);
    line("array_x_step", slice::array_x_step);
    line("rail_width", slice::rail_width);
    line("vss_rail_y", slice::vss_rail_y);
    line("vdd_rail_y", slice::vdd_rail_y);
    line("nwell_bottom", slice::nwell_bottom);
    line("nwell_top_overhang", slice::nwell_top_overhang);
    line("nwell_row_side_overhang", slice::nwell_row_side_overhang);
    line("psd_pmos_bottom", slice::psd_pmos_bottom);
    line("psd_pmos_top", slice::psd_pmos_top);
    line("tap_width", slice::tap_width);
    line("tap_spacing_max", slice::tap_spacing_max);
    line("carry_y", slice::carry_y);
    line("pin_a_x", slice::pin_a_x);
    line("pin_b_x", slice::pin_b_x);
    line("pin_s_x", slice::pin_s_x);
}

int run(const std::vector<std::string>& args) {
    fs::path out = "build";
    std::vector<std::string> names;
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg == "--out") {
            if (i + 1 >= args.size() || args[i + 1].empty()) throw Failure("--out needs a folder");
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

    output::Files files;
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
    } catch (const output::Error& failure) {
        std::fprintf(stderr, "ovgen: %s\n", failure.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ovgen: internal error: %s\n", error.what());
        return 3;
    }
}
