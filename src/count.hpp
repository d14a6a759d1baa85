// Whole-number counts from options and input files
#pragma once

#include <algorithm>
#include <cctype>
#include <string>

#include "template.hpp"

namespace hasp {

// Each job is a thread and an ngspice process of its own, so more than 1024 at once cannot be
// meant on any machine we build on. The bound stays well above nproc, which the Makefile passes.
constexpr int MOST_JOBS = 1024;

// A count written in plain digits, from least to most. A fraction, a sign or an exponent (1e3) is
// refused rather than rounded, since none of them is how a count is meant. what names the count in
// the error.
inline int count(const std::string& text, const std::string& what, int least, int most) {
    bool digits = !text.empty() && std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); });
    if (!digits) throw InputError(what + " is '" + text + "', not a whole number");
    std::string value = text.substr(std::min(text.find_first_not_of('0'), text.size() - 1));
    std::string top = std::to_string(most);
    if (value.size() > top.size() || (value.size() == top.size() && value > top))
        throw InputError(what + " is " + value + ", more than " + top);
    int number = std::stoi(value);
    if (number < least) throw InputError(what + " is " + value + ", less than " + std::to_string(least));
    return number;
}

}  // namespace hasp
