#include "template.hpp"

#include <cmath>
#include <sstream>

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

namespace {

std::string microns(Coord value) {
    std::ostringstream text;
    text << um(value);
    return text.str() + " um";
}

}  // namespace

std::optional<std::string> length_fault(double length, Coord step, const std::string& reason) {
    if (!std::isfinite(length) || std::abs(length) > LONGEST_UM) return "more than " + microns(nm(LONGEST_UM)) + " long";
    double units = length * 1000;
    if (std::abs(units - std::round(units)) > 1e-6 || std::lround(units) % step != 0)
        return "off the " + microns(step) + " grid" + reason;
    return std::nullopt;
}

Coord Template::inset(const std::string& layer) const {
    auto found = side_insets.find(layer);
    if (found == side_insets.end()) throw InputError("template has no side inset for " + layer);
    return found->second;
}

namespace {

struct Value {
    double number;
    std::string text;  // as the file gives it
};

Value value(const pt::ptree& tree, const std::string& key, const std::string& path) {
    auto child = tree.get_child_optional(pt::ptree::path_type(key, '/'));
    if (!child) throw InputError(path + ": missing key '" + key + "'");
    auto number = parse_number(child->data());
    if (!number) throw InputError(path + ": key '" + key + "' is not a number");
    return {*number, child->data()};
}

}  // namespace

Template read_template(const std::string& path, Coord grid) {
    pt::ptree tree;
    try {
        pt::read_json(path, tree);
    } catch (const pt::json_parser_error& error) {
        if (error.line() == 0) throw InputError(path + ": cannot read the file");
        throw InputError(path + ":" + std::to_string(error.line()) + ": not valid JSON (" + error.message() + ")");
    }

    // Lengths: sizes must be positive, margins may be zero, heights lie inside the cell. A width
    // centred on a track or on y = 0 needs its half on the grid as well.
    enum Kind { Size, CentredSize, Margin, Height };
    auto fault = [&](const std::string& key, const Value& found, const std::string& cause) {
        return InputError(path + ": " + key + " is " + found.text + " um, " + cause);
    };
    Coord height = 0;
    auto length = [&](const std::string& key, Kind kind) {
        Value found = value(tree, key, path);
        bool centred = kind == CentredSize;
        auto problem = length_fault(found.number, centred ? 2 * grid : grid, centred ? ", which a width centred on a track needs" : "");
        if (problem) throw fault(key, found, *problem);
        Coord result = nm(found.number);
        if ((kind == Size || kind == CentredSize) && result <= 0) throw fault(key, found, "not a positive length");
        if (kind == Margin && result < 0) throw fault(key, found, "a negative length");
        if (kind == Height && (result < 0 || result > height))
            throw fault(key, found, "outside the cell, which is " + microns(height) + " tall");
        return result;
    };

    // The height is fixed at 18 tracks, so a mirrored row's VDDH strip lands on a track
    Template result;
    result.m1_pitch = length("m1_pitch", Size);
    Value tall = value(tree, "height", path);
    if (std::abs(tall.number * 1000 - TRACKS * result.m1_pitch) > 1e-6)
        throw fault("height", tall, "not " + std::to_string(TRACKS) + " tracks of m1_pitch (" + microns(TRACKS * result.m1_pitch) + ")");
    height = result.height = TRACKS * result.m1_pitch;

    result.site = length("site", Size);
    result.m2_offset = length("m2_offset", Margin);
    result.rail_width = length("rail_width", CentredSize);
    Value track = value(tree, "vddh_track", path);
    if (track.number != std::floor(track.number))
        throw InputError(path + ": vddh_track is " + track.text + ", not a whole track number");
    if (track.number <= 1 || track.number >= TRACKS - 1)
        throw InputError(path + ": vddh_track must lie between the rails' neighbouring tracks, 2 to " + std::to_string(TRACKS - 2));
    result.vddh_track = static_cast<int>(track.number);
    result.vddh_width = length("vddh_width", CentredSize);
    result.nwell_bottom = length("nwell_bottom", Height);
    result.nwell_overhang = length("nwell_overhang", Margin);
    result.nwell_side_overhang = length("nwell_side_overhang", Margin);
    result.psd_bottom = length("psd_bottom", Height);
    result.psd_top = length("psd_top", Height);
    result.psd_side_overhang = length("psd_side_overhang", Margin);
    result.nmos_bottom = length("nmos_bottom", Height);
    result.pmos_bottom = length("pmos_bottom", Height);
    result.island_top = length("island_top", Height);
    result.island_bottom = length("island_bottom", Height);
    result.tgo_bottom_inset = length("tgo_bottom_inset", Margin);
    result.tgo_top_inset = length("tgo_top_inset", Margin);
    result.hv_nmos_bottom = length("hv_nmos_bottom", Height);
    result.hv_pmos_bottom = length("hv_pmos_bottom", Height);
    result.pin_height = length("pin_height", CentredSize);
    result.tie_height = length("tie_height", CentredSize);
    result.tap_pitch = length("tap_pitch", Size);

    for (const char* layer : {"Activ", "GatPoly", "ThickGateOx", "island_NWell", "Metal1"})
        result.side_insets[layer] = length(std::string("side_insets/") + layer, Margin);

    if (result.psd_bottom >= result.psd_top) throw InputError(path + ": psd_bottom must lie below psd_top");
    if (result.island_bottom >= result.island_top) throw InputError(path + ": island_bottom must lie below island_top");
    return result;
}

}  // namespace hasp
