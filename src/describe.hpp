// A cell's ports, functions and size as JSON, for the view generators
#pragma once

#include <string>

#include "cell.hpp"

namespace hasp {

std::string describe_json(const Stick& stick, const Layout& layout);

}  // namespace hasp
