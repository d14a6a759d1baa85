// Cell template, read from template/hs_template.json
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>

#include "geometry.hpp"

namespace hasp {

struct Template {
    Coord height, m1_pitch, site, m2_offset, rail_width;
    int vddh_track;
    Coord vddh_width;
    Coord nwell_bottom, nwell_overhang, nwell_side_overhang;
    Coord psd_bottom, psd_top, psd_side_overhang;
    Coord nmos_bottom, pmos_bottom;
    Coord island_top, island_bottom, tgo_bottom_inset, tgo_top_inset;
    Coord hv_nmos_bottom, hv_pmos_bottom;
    std::map<std::string, Coord> side_insets;
    Coord pin_height, tie_height, tap_pitch;

    int tracks() const { return height / m1_pitch; }
    Coord track_y(int track) const { return track * m1_pitch; }
    Coord column_x(int column) const { return m2_offset + column * site; }
    Coord inset(const std::string& layer) const;
};

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char* const DEFAULT_TEMPLATE = "template/hs_template.json";

// Every cell is 18 Metal1 tracks tall
const int TRACKS = 18;

// No length of a template, stick or kit rule may exceed this, which keeps every coordinate well
// inside the 32-bit database units of GDS
const double LONGEST_UM = 1000;

// Why a length in um cannot be drawn on a grid of step nm ("off the 0.005 um grid" and the reason
// given for that step), or nothing
std::optional<std::string> length_fault(double length, Coord step, const std::string& reason = "");

// The whole text as a finite number, or nothing
std::optional<double> parse_number(const std::string& text);

// The whole text as a positive number; what names it in the error
double positive_number(const std::string& text, const std::string& what);

// grid: the kit's drawing grid in nm, which every length must be a whole multiple of
Template read_template(const std::string& path, Coord grid);

}  // namespace hasp
