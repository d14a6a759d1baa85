// Process corners from the sign-off limits file
#pragma once

#include <map>
#include <string>
#include <vector>

namespace hasp {

struct Corner {
    std::string name, process;
    double vdd = 0, temp = 0;
    std::map<std::string, double> params;  // vddh and any other .param

    double supply(const std::string& port) const;  // VDD, VDDH (from params) or VSS
};

// Reads every [[corner]] table of a sign-off TOML file. Each corner must give its name, process,
// vdd, temp and params with vddh; other keys are skipped. A key that is missing, repeated or
// cannot be read stops with the file and line.
std::vector<Corner> read_corners(const std::string& path);

const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name);

}  // namespace hasp
