#include <cstdio>
#include <stdexcept>

#include "devices.h"
#include "gds.h"

namespace {

void print_rect(const char* what, int index, const geom::Rect& r) {
    std::printf("%s %d %lld %lld %lld %lld\n", what, index, static_cast<long long>(r.x0),
                static_cast<long long>(r.y0), static_cast<long long>(r.x1), static_cast<long long>(r.y1));
}

void try_width(int64_t w) {
    geom::Cell scratch("scratch");
    devices::Mos mos{w, 130, 1, {0, 0}, {}, {"S", "D"}, "G", {}, {}};
    try {
        devices::draw_mos(scratch, mos);
        std::printf("width %lld accepted\n", static_cast<long long>(w));
    } catch (const std::logic_error&) {
        std::printf("width %lld refused\n", static_cast<long long>(w));
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: mos_sample FILE.gds\n");
        return 2;
    }

    // three fingers: contacted end, uncontacted shared, contacted shared, contacted end
    geom::Cell cell("mos");
    devices::Mos mos{1000, 150, 3, {1000, 2000}, {true, false, true, true}, {"S", "X", "D", "S"}, "G", {}, {}};
    std::printf("length %lld\n", static_cast<long long>(devices::mos_length(mos)));
    auto placed = devices::draw_mos(cell, mos);
    print_rect("active", 0, placed.active);
    for (size_t i = 0; i < placed.gates.size(); ++i) print_rect("gate", static_cast<int>(i), placed.gates[i]);
    for (size_t i = 0; i < placed.diffusion_metal.size(); ++i) {
        print_rect("metal", static_cast<int>(i), placed.diffusion_metal[i]);
    }
    gds::write(argv[1], "sample", {&cell});

    // narrowest contacted device, and one nm under it
    try_width(300);
    try_width(299);

    // one net short of the diffusions
    geom::Cell scratch("scratch");
    try {
        devices::draw_mos(scratch, devices::Mos{500, 130, 2, {0, 0}, {}, {"S", "D"}, "G", {}, {}});
        std::printf("nets accepted\n");
    } catch (const std::logic_error&) {
        std::printf("nets refused\n");
    }
    std::printf("done\n");
    return 0;
}
