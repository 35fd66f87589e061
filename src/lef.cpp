#include "lef.h"

#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "../template/slice.h"
#include "boolean.h"

namespace lef {

namespace {

const char* header = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";

std::string um(int64_t nm) { return geom::um_text(nm); }

const char* direction(cells::Direction d) {
    switch (d) {
        case cells::Direction::input: return "INPUT";
        case cells::Direction::output: return "OUTPUT";
        default: return "INOUT";
    }
}

const char* use(cells::Use u) {
    switch (u) {
        case cells::Use::power: return "POWER";
        case cells::Use::ground: return "GROUND";
        default: return "SIGNAL";
    }
}

void write_layer(std::ostringstream& out, const std::string& indent, const std::string& layer,
                 const std::vector<geom::Polygon>& shapes) {
    if (shapes.empty()) return;
    out << indent << "LAYER " << layer << " ;\n";
    for (const auto& r : boolean::rectangles(shapes)) {
        out << indent << "  RECT " << um(r.x0) << " " << um(r.y0) << " " << um(r.x1) << " "
            << um(r.y1) << " ;\n";
    }
}

}  // namespace

std::string site() {
    std::ostringstream out;
    out << header;
    out << "SITE ovSite\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(slice::site_width) << " BY "
        << um(slice::height) << " ;\nEND ovSite\n\nEND LIBRARY\n";
    return out.str();
}

std::string macro(const cells::View& view) {
    const geom::Cell& cell = *view.cell;
    const std::vector<sg13g2::Layer> metals{sg13g2::Metal1, sg13g2::Metal2};

    // metal of each net, and what belongs to no port
    std::set<std::string> ports;
    for (const auto& port : view.ports) ports.insert(port.name);
    std::map<std::string, std::map<std::string, std::vector<geom::Polygon>>> pins;
    std::map<std::string, std::vector<geom::Polygon>> obstruction;
    for (const auto& layer : metals) {
        std::string name = sg13g2::lef_name(layer);
        for (const auto& shape : cell.flat(layer)) {
            if (ports.count(shape.net)) {
                pins[shape.net][name].push_back(shape.polygon);
            } else {
                obstruction[name].push_back(shape.polygon);
            }
        }
    }

    std::ostringstream out;
    out << header;
    out << "MACRO " << cell.name() << "\n";
    out << "  CLASS " << (view.row ? "CORE" : "BLOCK") << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name() << " 0 0 ;\n";
    out << "  SIZE " << um(view.width) << " BY " << um(slice::height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    if (view.row) out << "  SITE ovSite ;\n";
    for (const auto& port : view.ports) {
        if (pins[port.name].empty()) {
            throw std::runtime_error(cell.name() + ": port " + port.name + " has no metal");
        }
        out << "  PIN " << port.name << "\n";
        out << "    DIRECTION " << direction(port.direction) << " ;\n";
        out << "    USE " << use(port.use) << " ;\n";
        if (port.use != cells::Use::signal && view.row) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        for (const auto& layer : metals) {
            std::string name = sg13g2::lef_name(layer);
            write_layer(out, "      ", name, pins[port.name][name]);
        }
        out << "    END\n";
        out << "  END " << port.name << "\n";
    }
    bool any = false;
    for (const auto& [name, shapes] : obstruction) any = any || !shapes.empty();
    if (any) {
        out << "  OBS\n";
        for (const auto& layer : metals) {
            std::string name = sg13g2::lef_name(layer);
            write_layer(out, "    ", name, obstruction[name]);
        }
        out << "  END\n";
    }
    out << "END " << cell.name() << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace lef
