#include "corner.hpp"

#include <algorithm>
#include <cctype>
#include <iterator>
#include <map>
#include <fstream>
#include <sstream>

#include "template.hpp"

namespace hasp {

double Corner::supply(const std::string& port) const {
    if (port == "VSS") return 0;
    if (port == "VDD") return vdd;
    std::string key;
    for (char c : port) key += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    auto found = params.find(key);
    if (found == params.end()) throw InputError("corner " + name + " gives no voltage for " + port);
    return found->second;
}

namespace {

std::string trim(const std::string& text) {
    size_t begin = text.find_first_not_of(" \t\r");
    size_t end = text.find_last_not_of(" \t\r");
    return begin == std::string::npos ? "" : text.substr(begin, end - begin + 1);
}

struct LineReader {
    std::string path;
    int line = 0;

    [[noreturn]] void fail(const std::string& message) const {
        throw InputError(path + ":" + std::to_string(line) + ": " + message);
    }

    double number(const std::string& text) const {
        if (auto value = parse_number(text)) return *value;
        fail("expected a number, found '" + text + "'");
    }

    std::string string(const std::string& text) const {
        if (text.size() < 2 || text.front() != '"' || text.back() != '"') fail("expected a quoted string, found '" + text + "'");
        return text.substr(1, text.size() - 2);
    }
};

}  // namespace

std::vector<Corner> read_corners(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw InputError(path + ": cannot read the file");
    LineReader reader{path};
    std::vector<Corner> corners;
    std::vector<int> starts;                        // line of each [[corner]]
    std::vector<std::map<std::string, int>> given;  // line of each key, by corner
    bool inside = false;
    std::string text;

    while (std::getline(input, text)) {
        ++reader.line;
        if (auto hash = text.find('#'); hash != std::string::npos && text.find('"') > hash) text.erase(hash);
        text = trim(text);
        if (text.empty()) continue;
        if (text.front() == '[') {
            inside = text == "[[corner]]";
            if (inside) {
                corners.push_back({});
                starts.push_back(reader.line);
                given.push_back({});
            }
            continue;
        }
        if (!inside) continue;

        auto equals = text.find('=');
        if (equals == std::string::npos) reader.fail("expected key = value");
        std::string key = trim(text.substr(0, equals)), value = trim(text.substr(equals + 1));
        if (auto [first, added] = given.back().emplace(key, reader.line); !added)
            reader.fail(key + " is given twice in one corner (first on line " + std::to_string(first->second) + ")");
        Corner& corner = corners.back();
        if (key == "name") {
            corner.name = reader.string(value);
            if (corner.name.empty()) reader.fail("the corner's name is empty");
        } else if (key == "process") corner.process = reader.string(value);
        else if (key == "vdd") corner.vdd = reader.number(value);
        else if (key == "temp") corner.temp = reader.number(value);
        else if (key == "params") {
            if (value.size() < 2 || value.front() != '{' || value.back() != '}') reader.fail("params takes an inline table");
            std::istringstream items(value.substr(1, value.size() - 2));
            for (std::string item; std::getline(items, item, ',');) {
                auto inner = item.find('=');
                if (inner == std::string::npos) reader.fail("expected name = number in params");
                std::string name = trim(item.substr(0, inner));
                if (corner.params.count(name)) reader.fail(name + " is given twice in params");
                corner.params[name] = reader.number(trim(item.substr(inner + 1)));
            }
        }
    }
    if (corners.empty()) throw InputError(path + ": no [[corner]] table");

    // Every key that the tools use, named with the corner's line. The kit's models have a section
    // for each of the five processes, and every cell of the library has VDDH.
    for (size_t k = 0; k < corners.size(); ++k) {
        const Corner& corner = corners[k];
        auto at = [&](int line) { return path + ":" + std::to_string(line) + ": corner " + (corner.name.empty() ? "" : corner.name + " "); };
        for (const char* key : {"name", "process", "vdd", "temp", "params"})
            if (!given[k].count(key)) throw InputError(at(starts[k]) + "has no " + key);
        const std::string processes[] = {"tt", "ss", "ff", "sf", "fs"};
        if (std::find(std::begin(processes), std::end(processes), corner.process) == std::end(processes))
            throw InputError(at(given[k]["process"]) + "has process '" + corner.process + "', not one of tt, ss, ff, sf and fs");
        if (corner.vdd <= 0) throw InputError(at(given[k]["vdd"]) + "has a vdd that is not positive");
        auto vddh = corner.params.find("vddh");
        if (vddh == corner.params.end()) throw InputError(at(given[k]["params"]) + "has no vddh in its params");
        if (vddh->second <= 0) throw InputError(at(given[k]["params"]) + "has a vddh that is not positive");
        for (size_t other = 0; other < k; ++other)
            if (corners[other].name == corner.name)
                throw InputError(path + ":" + std::to_string(given[k]["name"]) + ": a second corner named " + corner.name +
                                 " (the first is at line " + std::to_string(starts[other]) + ")");
    }
    return corners;
}

const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name) {
    for (const auto& corner : corners)
        if (corner.name == name) return corner;
    throw InputError("no corner named " + name);
}

}  // namespace hasp
