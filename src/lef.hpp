// LEF abstracts of cells and the site
#pragma once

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

// Micrometres as LEF writes them: at most three decimals, no trailing zeros
std::string lef_number(Coord value);

}  // namespace hasp
