#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "gds.h"
#include "geom.h"

using geom::Cell;
using geom::Orient;
using geom::Point;
using geom::Polygon;

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: gds_sample FILE.gds\n");
        return 2;
    }

    // An L with unequal arms has no symmetry, so each orientation gives another shape.
    Cell leaf("leaf");
    leaf.add(sg13g2::Metal1,
             Polygon{{{0, 0}, {3000, 0}, {3000, 1000}, {1000, 1000}, {1000, 2000}, {0, 2000}}});
    leaf.add(sg13g2::Metal2Pin, geom::Rect{2000, 1500, 2600, 1900});
    leaf.add(sg13g2::Layer{63, 5}, geom::Rect{-400, -300, -100, 700});
    leaf.add_path(sg13g2::Metal2, geom::Path{{{500, 500}, {500, 2500}, {2500, 2500}}, 200});
    leaf.add_label(sg13g2::Metal1Text, "L1", {2500, 500});
    leaf.add_label(sg13g2::Metal2Text, "L2", {500, 2500});
    leaf.add_label(sg13g2::Layer{63, 7}, "odd", {-250, 0});

    // top: the leaf in every orientation, each at its own offset
    Cell top("top");
    int index = 0;
    for (Orient orient : geom::all_orients()) {
        Point offset{10000 * index, 7000 * (index % 3)};
        top.place(leaf, geom::Transform{orient, offset});
        std::printf("place %s %lld %lld\n", geom::orient_name(orient).c_str(),
                    static_cast<long long>(offset.x), static_cast<long long>(offset.y));
        ++index;
    }

    gds::write(argv[1], "sample", {&top});

    // GDSII reals
    const std::vector<std::pair<std::string, double>> reals{
        {"0", 0.0}, {"1", 1.0}, {"0.001", 0.001}, {"1e-9", 1e-9}, {"90", 90.0},
        {"180", 180.0}, {"270", 270.0}, {"-90", -90.0}, {"-0.5", -0.5}, {"0.0625", 0.0625},
        {"16", 16.0}, {"1e20", 1e20}, {"3.14159", 3.14159}};
    for (const auto& [text, value] : reals) {
        std::string bytes = gds::real8(value);
        std::printf("real8 %s ", text.c_str());
        for (char byte : bytes) std::printf("%02x", static_cast<unsigned char>(byte));
        std::printf("\n");
    }
    // values the format cannot hold must be refused
    const std::vector<std::pair<std::string, double>> outside{
        {"1e76", 1e76}, {"-1e76", -1e76}, {"1e-80", 1e-80}, {"inf", HUGE_VAL}, {"nan", std::nan("")}};
    for (const auto& [text, value] : outside) {
        try {
            gds::real8(value);
            std::printf("real8_accepted %s\n", text.c_str());
        } catch (const std::range_error&) {
            std::printf("real8_refused %s\n", text.c_str());
        }
    }
    std::printf("done\n");
    return 0;
}
