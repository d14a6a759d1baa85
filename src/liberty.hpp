// Liberty writer for one corner of the library
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise.hpp"

namespace hasp {

struct LibertyCell {
    const Stick* stick = nullptr;
    double area_um2 = 0;
    CellResult result;
    std::map<std::string, double> max_capacitance_pf;  // per output, over every corner characterised
};

// The power port of the Metal1 rail at the cell's top edge, which the row's rail joins
const char* const MAIN_RAIL = "VDD";

// A cell with an output on another supply than an input of its function is a level shifter.
// Its type at the corner is LH, HL or HL_LH, and empty for any other cell.
std::string level_shifter_type(const Stick& stick, const Corner& corner);

// Least and greatest voltage of the given supplies over the library's corners
std::pair<double, double> supply_range(const std::vector<std::string>& supplies, const std::vector<Corner>& corners);

// library_corners: every corner of the library, for the shifters' voltage ranges.
// comment: which run and which netlists made the figures.
std::string write_liberty(const Corner& corner, const std::vector<Corner>& library_corners, const TableAxes& axes,
                          const std::vector<LibertyCell>& cells, const std::string& comment);

// Worst input state's leakage, which is cell_leakage_power
double worst_leakage(const std::vector<LeakageState>& states);

}  // namespace hasp
