#include "kit.hpp"

#include <filesystem>
#include <functional>
#include <regex>
#include <sstream>

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>
#include <boost/property_tree/xml_parser.hpp>

#include "template.hpp"

namespace hasp {

namespace pt = boost::property_tree;

namespace {

std::string text(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

}  // namespace

std::pair<int, int> Kit::layer(const std::string& name) const {
    auto found = layers.find(name);
    if (found == layers.end()) throw InputError(root + ": the kit's layer map has no layer " + name);
    return found->second;
}

Coord Kit::rule(const std::string& name) const {
    auto found = rules.find(name);
    if (found == rules.end()) throw InputError(table + ": the kit's rule table has no rule " + name);
    if (auto fault = length_fault(found->second, grid))
        throw InputError(table + ": the kit's rule " + name + " is " + text(found->second) + " um, " + *fault);
    return nm(found->second);
}

Coord Kit::size(const std::string& name) const {
    Coord value = rule(name);
    if (value <= 0) throw InputError(table + ": the kit's rule " + name + " is 0 um, but it sets the size of a shape");
    if (auto fault = length_fault(um(value), 2 * grid, ", which a shape centred on a grid point needs"))
        throw InputError(table + ": the kit's rule " + name + " is " + text(um(value)) + " um, " + *fault);
    return value;
}

Kit read_kit(const std::string& pdk_root, const std::string& kit) {
    namespace fs = std::filesystem;
    Kit result;
    result.root = pdk_root + "/" + kit;
    if (pdk_root.empty()) throw InputError("PDK_ROOT is not set");
    if (!fs::is_directory(result.root)) throw InputError(result.root + ": no such process kit");

    // Layer map from the KLayout layer properties
    std::string properties = result.root + "/libs.tech/klayout/tech/sg13g2.lyp";
    pt::ptree tree;
    try {
        pt::read_xml(properties, tree);
    } catch (const pt::xml_parser_error& error) {
        throw InputError(properties + ": cannot read the layer map (" + error.message() + ")");
    }
    static const std::regex source(R"(\s*(\d+)/(\d+)(@\d+)?\s*)");
    std::function<void(const pt::ptree&)> walk = [&](const pt::ptree& node) {
        for (const auto& [key, child] : node) {
            auto name = child.get_optional<std::string>("name");
            auto where = child.get_optional<std::string>("source");
            std::smatch match;
            if (name && where && std::regex_match(*where, match, source))
                result.layers.emplace(*name, std::make_pair(std::stoi(match[1]), std::stoi(match[2])));
            walk(child);
        }
    };
    walk(tree);
    if (result.layers.empty()) throw InputError(properties + ": no layers found");

    // Rule values from the DRC deck's own table
    std::string& table = result.table = result.root + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
    pt::ptree rules;
    try {
        pt::read_json(table, rules);
    } catch (const pt::json_parser_error& error) {
        throw InputError(table + ": cannot read the rule table (" + error.message() + ")");
    }
    auto table_rules = rules.get_child_optional("drc_rules");
    if (!table_rules) throw InputError(table + ": no drc_rules found");
    for (const auto& [name, value] : *table_rules) {
        // A few entries are text, such as 'No value'
        auto number = parse_number(value.data());
        if (!number) continue;
        if (*number < 0) throw InputError(table + ": the kit's rule " + name + " is " + value.data() + ", but no rule may be negative");
        result.rules[name] = *number;
    }
    if (result.rules.empty()) throw InputError(table + ": no drc_rules found");

    // The grid comes first, because every other length is checked against it
    auto grid = result.rules.find("grid");
    if (grid == result.rules.end()) throw InputError(table + ": the kit's rule table has no rule grid");
    result.grid = grid->second <= 1 ? nm(grid->second) : 0;
    if (result.grid <= 0 || std::abs(grid->second * 1000 - result.grid) > 1e-6)
        throw InputError(table + ": the kit's rule grid is " + text(grid->second) + " um, not a whole number of nm up to 1 um");
    return result;
}

}  // namespace hasp
