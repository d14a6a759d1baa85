#include "template.hpp"

#include <cmath>

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>

namespace hasp {

namespace pt = boost::property_tree;

std::optional<double> parse_number(const std::string& text) {
    try {
        size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size() && std::isfinite(value)) return value;
    } catch (const std::exception&) {
    }
    return std::nullopt;
}

double positive_number(const std::string& text, const std::string& what) {
    auto value = parse_number(text);
    if (!value || *value <= 0) throw InputError(what + " is '" + text + "', not a positive number");
    return *value;
}

Coord Template::inset(const std::string& layer) const {
    auto found = side_insets.find(layer);
    if (found == side_insets.end()) throw InputError("template has no side inset for " + layer);
    return found->second;
}

namespace {

double number(const pt::ptree& tree, const std::string& key, const std::string& path) {
    auto child = tree.get_child_optional(pt::ptree::path_type(key, '/'));
    if (!child) throw InputError(path + ": missing key '" + key + "'");
    try {
        return child->get_value<double>();
    } catch (const pt::ptree_bad_data&) {
        throw InputError(path + ": key '" + key + "' is not a number");
    }
}

}  // namespace

Template read_template(const std::string& path) {
    pt::ptree tree;
    try {
        pt::read_json(path, tree);
    } catch (const pt::json_parser_error& error) {
        if (error.line() == 0) throw InputError(path + ": cannot read the file");
        throw InputError(path + ":" + std::to_string(error.line()) + ": not valid JSON (" + error.message() + ")");
    }

    auto length = [&](const std::string& key) { return nm(number(tree, key, path)); };
    Template result;
    result.height = length("height");
    result.m1_pitch = length("m1_pitch");
    result.site = length("site");
    result.m2_offset = length("m2_offset");
    result.rail_width = length("rail_width");
    result.vddh_track = static_cast<int>(number(tree, "vddh_track", path));
    result.vddh_width = length("vddh_width");
    result.nwell_bottom = length("nwell_bottom");
    result.nwell_overhang = length("nwell_overhang");
    result.nwell_side_overhang = length("nwell_side_overhang");
    result.psd_bottom = length("psd_bottom");
    result.psd_top = length("psd_top");
    result.psd_side_overhang = length("psd_side_overhang");
    result.nmos_bottom = length("nmos_bottom");
    result.pmos_bottom = length("pmos_bottom");
    result.island_top = length("island_top");
    result.island_bottom = length("island_bottom");
    result.tgo_bottom_inset = length("tgo_bottom_inset");
    result.tgo_top_inset = length("tgo_top_inset");
    result.hv_nmos_bottom = length("hv_nmos_bottom");
    result.hv_pmos_bottom = length("hv_pmos_bottom");
    result.pin_height = length("pin_height");
    result.tie_height = length("tie_height");
    result.tap_pitch = length("tap_pitch");

    for (const char* layer : {"Activ", "GatPoly", "ThickGateOx", "island_NWell", "Metal1"})
        result.side_insets[layer] = length(std::string("side_insets/") + layer);

    // The grid must close on itself: 18 whole tracks and a VDDH track that is no rail
    if (result.m1_pitch <= 0 || result.site <= 0)
        throw InputError(path + ": m1_pitch and site must be positive");
    if (result.height % result.m1_pitch != 0)
        throw InputError(path + ": height is not a whole number of m1_pitch");
    if (result.vddh_track <= 1 || result.vddh_track >= result.tracks() - 1)
        throw InputError(path + ": vddh_track must lie between the rails' neighbouring tracks");
    return result;
}

}  // namespace hasp
