// GDSII stream writer
#pragma once

#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

#include "geometry.hpp"

namespace hasp {

struct GdsPolygon {
    int layer = 0, datatype = 0;
    std::vector<std::pair<Coord, Coord>> points;  // open ring, at least three points
};

struct GdsText {
    int layer = 0, texttype = 0;
    Coord x = 0, y = 0;
    std::string text;
};

struct GdsCell {
    std::string name;
    std::vector<GdsPolygon> polygons;
    std::vector<GdsText> texts;
};

// One library of flat cells, database unit 1 nm
void write_gds(std::ostream& out, const std::string& library, const std::vector<GdsCell>& cells);
void write_gds(const std::string& path, const std::string& library, const std::vector<GdsCell>& cells);
std::string gds_stream(const std::string& library, const std::vector<GdsCell>& cells);

}  // namespace hasp
