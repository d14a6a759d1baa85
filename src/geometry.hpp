// Rectangles in database units (1 nm)
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <string>
#include <vector>

namespace hasp {

using Coord = int;

inline Coord nm(double um) { return static_cast<Coord>(std::lround(um * 1000.0)); }
inline double um(Coord value) { return value / 1000.0; }

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

inline Rect around(Coord x, Coord y, Coord half_width, Coord half_height) {
    return {x - half_width, y - half_height, x + half_width, y + half_height};
}

// Euclidean gap between two rectangles, 0 when they touch or overlap
inline double gap(const Rect& a, const Rect& b) {
    double dx = std::max({0, a.x0 - b.x1, b.x0 - a.x1});
    double dy = std::max({0, a.y0 - b.y1, b.y0 - a.y1});
    return std::sqrt(dx * dx + dy * dy);
}

inline bool overlaps(const Rect& a, const Rect& b) {
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

struct Shape {
    std::string layer;  // kit name, e.g. "Metal1.drawing"
    Rect rect;
    std::string net;    // empty for shapes that carry no net
};

struct Label {
    std::string layer;
    std::string text;
    Coord x = 0, y = 0;
};

struct Layout {
    std::string name;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
};

}  // namespace hasp
