// Stick diagram to layout
#pragma once

#include "geometry.hpp"
#include "kit.hpp"
#include "route.hpp"
#include "stick.hpp"
#include "template.hpp"

namespace hasp {

RouteRules route_rules(const Template& grid, const Kit& kit);

Layout compile(const Stick& stick, const Template& grid, const Kit& kit);

}  // namespace hasp
