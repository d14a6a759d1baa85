#include "gds.hpp"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <ostream>
#include <sstream>
#include <stdexcept>

namespace hasp {

namespace {

enum Record : std::uint16_t {
    HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
    BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, TEXT = 0x0C00,
    LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100, TEXTTYPE = 0x1602,
    PRESENTATION = 0x1701, STRING = 0x1906,
};

class Stream {
public:
    explicit Stream(std::ostream& out) : out_(out) {}

    void record(Record type, const std::vector<std::uint8_t>& body = {}) {
        std::size_t length = body.size() + 4;
        if (length > 0xFFFF) throw std::runtime_error("GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        out_.write(reinterpret_cast<const char*>(body.data()), static_cast<std::streamsize>(body.size()));
    }

    void shorts(Record type, const std::vector<std::int16_t>& values) {
        std::vector<std::uint8_t> body;
        for (auto value : values) append16(body, static_cast<std::uint16_t>(value));
        record(type, body);
    }

    void longs(Record type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> body;
        for (auto value : values) {
            auto bits = static_cast<std::uint32_t>(value);
            for (int shift = 24; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(bits >> shift));
        }
        record(type, body);
    }

    void text(Record type, const std::string& value) {
        std::vector<std::uint8_t> body(value.begin(), value.end());
        if (body.size() % 2) body.push_back(0);
        record(type, body);
    }

    void reals(Record type, const std::vector<double>& values) {
        std::vector<std::uint8_t> body;
        for (double value : values) {
            auto bits = real8(value);
            for (int shift = 56; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(bits >> shift));
        }
        record(type, body);
    }

private:
    // Excess-64 base-16 floating point
    static std::uint64_t real8(double value) {
        if (value == 0) return 0;
        std::uint64_t sign = value < 0 ? 0x8000000000000000ULL : 0;
        value = std::fabs(value);
        int exponent = 0;
        while (value >= 1.0) value /= 16.0, ++exponent;
        while (value < 1.0 / 16.0) value *= 16.0, --exponent;
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * std::pow(2.0, 56)));
        if (mantissa >> 56) mantissa >>= 4, ++exponent;
        return sign | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
    }

    static void append16(std::vector<std::uint8_t>& body, std::uint16_t value) {
        body.push_back(static_cast<std::uint8_t>(value >> 8));
        body.push_back(static_cast<std::uint8_t>(value & 0xFF));
    }

    void put16(std::uint16_t value) {
        char bytes[2] = {static_cast<char>(value >> 8), static_cast<char>(value & 0xFF)};
        out_.write(bytes, 2);
    }

    std::ostream& out_;
};

}  // namespace

void write_gds(std::ostream& out, const std::string& library, const std::vector<GdsCell>& cells) {
    Stream gds(out);
    // Time stamps stay zero so that a rebuild gives the same bytes
    const std::vector<std::int16_t> no_time(12, 0);
    gds.shorts(HEADER, {600});
    gds.shorts(BGNLIB, no_time);
    gds.text(LIBNAME, library);
    gds.reals(UNITS, {1e-3, 1e-9});

    for (const auto& cell : cells) {
        gds.shorts(BGNSTR, no_time);
        gds.text(STRNAME, cell.name);
        for (const auto& polygon : cell.polygons) {
            if (polygon.points.size() < 3 || polygon.points.size() > 8190)
                throw std::runtime_error(cell.name + ": a polygon needs 3 to 8190 points");
            gds.record(BOUNDARY);
            gds.shorts(LAYER, {static_cast<std::int16_t>(polygon.layer)});
            gds.shorts(DATATYPE, {static_cast<std::int16_t>(polygon.datatype)});
            std::vector<std::int32_t> xy;
            for (const auto& [x, y] : polygon.points) xy.push_back(x), xy.push_back(y);
            xy.push_back(polygon.points.front().first);
            xy.push_back(polygon.points.front().second);
            gds.longs(XY, xy);
            gds.record(ENDEL);
        }
        for (const auto& label : cell.texts) {
            gds.record(TEXT);
            gds.shorts(LAYER, {static_cast<std::int16_t>(label.layer)});
            gds.shorts(TEXTTYPE, {static_cast<std::int16_t>(label.texttype)});
            gds.shorts(PRESENTATION, {0x0005});  // centred both ways
            gds.longs(XY, {label.x, label.y});
            gds.text(STRING, label.text);
            gds.record(ENDEL);
        }
        gds.record(ENDSTR);
    }
    gds.record(ENDLIB);
}

void write_gds(const std::string& path, const std::string& library, const std::vector<GdsCell>& cells) {
    std::string stream = gds_stream(library, cells);
    std::ofstream out(path, std::ios::binary);
    out << stream;
    if (!out) throw std::runtime_error(path + ": cannot write");
}

std::string gds_stream(const std::string& library, const std::vector<GdsCell>& cells) {
    std::ostringstream out;
    write_gds(out, library, cells);
    return out.str();
}

}  // namespace hasp
