// Layer numbers and design rules of the process kit, read at run time
#pragma once

#include <map>
#include <string>
#include <utility>

#include "geometry.hpp"

namespace hasp {

struct Kit {
    std::string root;                                   // $PDK_ROOT/<kit>
    std::string table;                                  // the DRC deck's rule table
    std::map<std::string, std::pair<int, int>> layers;  // "Metal1.drawing" -> (8, 0)
    std::map<std::string, double> rules;                // "M1_b" -> 0.18 (um)
    Coord grid = 0;                                     // drawing grid (nm)

    std::pair<int, int> layer(const std::string& name) const;

    // A length rule, on the grid and never negative
    Coord rule(const std::string& name) const;

    // A length rule that sets the size of a shape, which is drawn centred, so it must be positive
    // and a whole multiple of twice the grid
    Coord size(const std::string& name) const;
};

const char* const DEFAULT_KIT = "ihp-sg13g2";

// kit is a folder name under pdk_root, such as ihp-sg13g2
Kit read_kit(const std::string& pdk_root, const std::string& kit);

}  // namespace hasp
