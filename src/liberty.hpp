// Liberty writer for one corner of the library
#pragma once

#include <string>
#include <vector>

#include "characterise.hpp"

namespace hasp {

struct LibertyCell {
    const Stick* stick = nullptr;
    double area_um2 = 0;
    CellResult result;
};

// comment: which run and which netlists made the figures
std::string write_liberty(const Corner& corner, const TableAxes& axes, const std::vector<LibertyCell>& cells,
                          const std::string& comment);

// Worst input state's leakage, which is cell_leakage_power
double worst_leakage(const std::vector<LeakageState>& states);

}  // namespace hasp
