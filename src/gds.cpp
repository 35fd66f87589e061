#include "gds.h"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>

namespace gds {

namespace {

enum Record : uint16_t {
    HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
    BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, PATH = 0x0900,
    SREF = 0x0A00, TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, WIDTH = 0x0F03,
    XY = 0x1003, ENDEL = 0x1100, SNAME = 0x1206, TEXTTYPE = 0x1602, PRESENTATION = 0x1701,
    STRING = 0x1906, STRANS = 0x1A01, ANGLE = 0x1C05, PATHTYPE = 0x2102,
};

class Stream {
public:
    void record(Record type, const std::string& payload = "") {
        size_t length = 4 + payload.size();
        if (length > 0xFFFF) throw std::runtime_error("GDSII record too long");
        put16(static_cast<uint16_t>(length));
        put16(type);
        data_ += payload;
    }
    void shorts(Record type, const std::vector<int16_t>& values) {
        std::string payload;
        for (int16_t v : values) append16(payload, static_cast<uint16_t>(v));
        record(type, payload);
    }
    void ints(Record type, const std::vector<int64_t>& values) {
        std::string payload;
        for (int64_t v : values) {
            if (v > INT32_MAX || v < INT32_MIN) throw std::runtime_error("coordinate out of range");
            auto u = static_cast<uint32_t>(static_cast<int32_t>(v));
            append16(payload, static_cast<uint16_t>(u >> 16));
            append16(payload, static_cast<uint16_t>(u & 0xFFFF));
        }
        record(type, payload);
    }
    void text(Record type, std::string value) {
        if (value.size() % 2) value.push_back('\0');
        record(type, value);
    }
    void points(const std::vector<geom::Point>& list, bool close) {
        std::vector<int64_t> values;
        for (const auto& p : list) {
            values.push_back(p.x);
            values.push_back(p.y);
        }
        if (close) {
            values.push_back(list.front().x);
            values.push_back(list.front().y);
        }
        ints(XY, values);
    }
    const std::string& data() const { return data_; }

private:
    static void append16(std::string& out, uint16_t v) {
        out.push_back(static_cast<char>(v >> 8));
        out.push_back(static_cast<char>(v & 0xFF));
    }
    void put16(uint16_t v) { append16(data_, v); }
    std::string data_;
};

// Fixed stamps keep the stream the same from build to build.
const std::vector<int16_t> stamp{1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

void write_cell(Stream& out, const geom::Cell& cell) {
    out.shorts(BGNSTR, stamp);
    out.text(STRNAME, cell.name());

    for (const auto& [layer, list] : cell.shapes()) {
        for (const auto& shape : list) {
            out.record(BOUNDARY);
            out.shorts(LAYER, {layer.layer});
            out.shorts(DATATYPE, {layer.datatype});
            out.points(shape.polygon.points, true);
            out.record(ENDEL);
        }
    }
    for (const auto& [layer, list] : cell.paths()) {
        for (const auto& path : list) {
            out.record(PATH);
            out.shorts(LAYER, {layer.layer});
            out.shorts(DATATYPE, {layer.datatype});
            out.shorts(PATHTYPE, {0});
            out.ints(WIDTH, {path.width});
            out.points(path.points, false);
            out.record(ENDEL);
        }
    }
    if (!cell.boundary().empty()) {
        out.record(BOUNDARY);
        out.shorts(LAYER, {sg13g2::prBoundary.layer});
        out.shorts(DATATYPE, {sg13g2::prBoundary.datatype});
        out.points(geom::to_polygon(cell.boundary()).points, true);
        out.record(ENDEL);
    }
    for (const auto& [layer, list] : cell.labels()) {
        for (const auto& label : list) {
            out.record(TEXT);
            out.shorts(LAYER, {layer.layer});
            out.shorts(TEXTTYPE, {layer.datatype});
            out.shorts(PRESENTATION, {0x0005});  // centred both ways
            out.points({label.at}, false);
            out.text(STRING, label.text);
            out.record(ENDEL);
        }
    }
    for (const auto& instance : cell.instances()) {
        const geom::Transform& t = instance.transform;
        out.record(SREF);
        out.text(SNAME, instance.cell->name());
        if (t.orient != geom::Orient::R0) {
            out.shorts(STRANS, {static_cast<int16_t>(geom::reflected(t.orient) ? 0x8000 : 0)});
            if (geom::angle(t.orient) != 0) out.record(ANGLE, real8(geom::angle(t.orient)));
        }
        out.points({t.offset}, false);
        out.record(ENDEL);
    }
    out.record(ENDSTR);
}

}  // namespace

std::string real8(double value) {
    std::string out(8, '\0');
    if (value == 0) return out;
    // excess-64 base-16 holds magnitudes from 16^-65 up to just under 16^63
    if (!std::isfinite(value) || std::fabs(value) >= std::pow(16.0, 63) ||
        std::fabs(value) < std::pow(16.0, -65)) {
        throw std::range_error("value out of the GDSII real range");
    }
    bool negative = value < 0;
    value = std::fabs(value);
    int exponent = 0;
    while (value >= 1) {
        value /= 16;
        ++exponent;
    }
    while (value < 1.0 / 16) {
        value *= 16;
        --exponent;
    }
    auto mantissa = static_cast<uint64_t>(std::llround(std::ldexp(value, 56)));
    if (mantissa >> 56) {  // rounded up to 1.0
        mantissa >>= 4;
        ++exponent;
    }
    if (exponent + 64 > 127) throw std::range_error("value out of the GDSII real range");
    out[0] = static_cast<char>((negative ? 0x80 : 0) | (exponent + 64));
    for (int i = 1; i < 8; ++i) {
        out[i] = static_cast<char>((mantissa >> (8 * (7 - i))) & 0xFF);
    }
    return out;
}

void write(const std::string& filename, const std::string& library,
           const std::vector<const geom::Cell*>& tops) {
    Stream out;
    out.shorts(HEADER, {600});
    out.shorts(BGNLIB, stamp);
    out.text(LIBNAME, library);
    out.record(UNITS, real8(1e-3) + real8(1e-9));
    for (const geom::Cell* cell : geom::hierarchy(tops)) write_cell(out, *cell);
    out.record(ENDLIB);

    std::ofstream file(filename, std::ios::binary | std::ios::trunc);
    if (!file) throw std::runtime_error("cannot write " + filename);
    file.write(out.data().data(), static_cast<std::streamsize>(out.data().size()));
    file.close();
    if (!file) throw std::runtime_error("cannot write " + filename);
}

}  // namespace gds
