// Grid router on the Metal1/Metal2 track grid
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace hasp {

enum class Plane { Metal1, Metal2, Via1 };

struct Piece {
    Plane plane;
    Rect rect;
    std::string net;
};

// A Metal1 grid point: any x, a track index
struct Node {
    Coord x;
    int track;
};

struct NetRequest {
    std::string name;
    std::vector<std::vector<Node>> terminals;  // each terminal is one or more nodes already joined in metal
};

struct Grid {
    std::vector<Coord> columns;  // x of the vertical Metal2 tracks
    std::vector<Coord> tracks;   // y of the horizontal Metal1 tracks, by index
};

struct RouteRules {
    Coord m1_space, m1_wide_space, m1_wide_width;
    Coord m2_space, via_space;
    Coord m1_width;         // vertical Metal1 runs
    Coord wire_height;      // horizontal Metal1 runs, centred on a track
    Coord via_size;
    Coord m1_via_end;       // Metal1 endcap around Via1
    Coord m2_width;
    Coord m2_via_end;       // Metal2 endcap around Via1
};

struct RouteError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Nets are routed in the order given, each as a Steiner tree by successive shortest paths.
// Obstacles carry their nets; a piece may touch only obstacles of its own net.
std::vector<Piece> route(const std::string& cell, const Grid& grid, const RouteRules& rules,
                         const std::vector<Piece>& obstacles, const std::vector<NetRequest>& nets);

}  // namespace hasp
