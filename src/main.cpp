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
#include "measure.h"
#include "output.h"

namespace fs = std::filesystem;

namespace {

const char* usage =
    "usage: ovgen [--out DIR] all | CELL... ; ovgen --measure all | CELL... ; ovgen --list ; ovgen --template";

const char* measure_help =
    "--measure prints each cell's core_width_um and device_width_um and writes no files. The core width runs from the\n"
    "left edge of the leftmost to the right edge of the rightmost shape on Activ, GatPoly, Cont,\n"
    "Metal1, Via1 and Metal2. The VDD and VSS rails (Metal1 across the whole cell) are left out. An\n"
    "adder slice also leaves out every shape wholly inside its tap column (x from 0 to tap_width),\n"
    "Metal1 of CI that touches its left edge and Metal1 of CO that touches its right edge. A cell\n"
    "with no other shape (a filler) measures 0. The device width is the length along x covered by\n"
    "Activ that GatPoly overlaps, gaps between strips left out.";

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
    bool out_given = false;
    bool measuring = false;
    std::vector<std::string> names;
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& arg = args[i];
        if (arg == "--out") {
            if (i + 1 >= args.size() || args[i + 1].empty()) throw Failure("--out needs a folder");
            out = args[++i];
            out_given = true;
        } else if (arg == "--measure") {
            measuring = true;
        } else if (arg == "--list") {
            for (const auto& [name, builder] : cells::registry()) std::printf("%s\n", name.c_str());
            return 0;
        } else if (arg == "--template") {
            print_template();
            return 0;
        } else if (arg == "--help" || arg == "-h") {
            std::printf("%s\n%s\n", usage, measure_help);
            return 0;
        } else if (!arg.empty() && arg[0] == '-') {
            throw Failure("unknown option '" + arg + "'");
        } else {
            names.push_back(arg);
        }
    }
    if (names.empty()) throw Failure("no cell named; " + std::string(usage));
    if (measuring && out_given) throw Failure("--measure writes no files, so it takes no --out");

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

    // every cell is measured before the first line is printed
    if (measuring) {
        std::vector<std::pair<int64_t, int64_t>> widths;
        for (const auto& view : views)
            widths.push_back({measure::core_width(*view.cell, !view.row), measure::device_width(*view.cell)});
        for (size_t i = 0; i < views.size(); ++i) {
            std::printf("%s core_width_um = %s device_width_um = %s\n", views[i].cell->name().c_str(),
                        geom::um_text(widths[i].first).c_str(), geom::um_text(widths[i].second).c_str());
        }
        return 0;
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
