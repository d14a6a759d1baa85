// LEF abstracts of cells and the site
#pragma once

#include <map>
#include <string>

#include "geometry.hpp"
#include "stick.hpp"
#include "template.hpp"

namespace hasp {

const char* const SITE_NAME = "hs_site";

std::string cell_lef(const Layout& layout, const Stick& stick);
std::string site_lef(const Template& grid);

// Layer shapes merged into non-overlapping rectangles
std::vector<Rect> merged(const std::vector<Rect>& rects);

// Gate area (GatPoly over Activ) and diffusion area (Activ beside the gates) of one net, in nm2
struct AntennaArea {
    long long gate = 0, diffusion = 0;
};

// Areas of every net, traced from the drawn Activ, GatPoly and Cont to the nets of the Metal1 over the contacts
std::map<std::string, AntennaArea> antenna_areas(const Layout& layout);

// Square micrometres to four decimals, rounded down, without trailing zeros
std::string area_number(long long nm2);

// Micrometres as LEF writes them: at most three decimals, no trailing zeros
std::string lef_number(Coord value);

}  // namespace hasp
