#include "lef.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>

#include <boost/polygon/polygon.hpp>

namespace hasp {

namespace gtl = boost::polygon;

std::vector<Rect> merged(const std::vector<Rect>& rects) {
    gtl::polygon_90_set_data<Coord> set;
    for (const auto& r : rects) set.insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
    std::vector<gtl::rectangle_data<Coord>> pieces;
    set.get_rectangles(pieces);
    std::vector<Rect> result;
    for (const auto& piece : pieces)
        result.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    return result;
}

std::string lef_number(Coord value) {
    std::string sign = value < 0 ? "-" : "";
    Coord magnitude = value < 0 ? -value : value;
    std::string text = sign + std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction) {
        std::string digits = std::to_string(fraction);
        digits = std::string(3 - digits.size(), '0') + digits;
        while (digits.back() == '0') digits.pop_back();
        text += "." + digits;
    }
    return text;
}

std::string area_number(long long nm2) {
    // Rounded down, as a smaller gate or diffusion area only makes a router more careful
    long long units = nm2 / 100;
    std::string text = std::to_string(units / 10000);
    long long fraction = units % 10000;
    if (fraction) {
        std::string digits = std::to_string(fraction);
        digits = std::string(4 - digits.size(), '0') + digits;
        while (digits.back() == '0') digits.pop_back();
        text += "." + digits;
    }
    return text;
}

namespace {

using Set = gtl::polygon_90_set_data<Coord>;

Set set_of(const std::vector<Rect>& rects) {
    Set set;
    for (const auto& r : rects) set.insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
    return set;
}

std::vector<Rect> rectangles(const Set& set) {
    std::vector<gtl::rectangle_data<Coord>> pieces;
    set.get_rectangles(pieces);
    std::vector<Rect> result;
    for (const auto& piece : pieces) result.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    return result;
}

long long area_of(const Set& set) {
    long long total = 0;
    for (const auto& r : rectangles(set)) total += static_cast<long long>(r.width()) * r.height();
    return total;
}

// Connected regions of a layer, each as a set of its own
std::vector<Set> regions(const Set& set) {
    std::vector<gtl::polygon_90_with_holes_data<Coord>> polygons;
    set.get(polygons);
    std::vector<Set> found;
    for (const auto& polygon : polygons) {
        Set region;
        region.insert(polygon);
        found.push_back(region);
    }
    return found;
}

std::string corner_of(const Set& region) {
    gtl::rectangle_data<Coord> box;
    gtl::extents(box, region);
    std::ostringstream text;
    text << "(" << um(gtl::xl(box)) << ", " << um(gtl::yl(box)) << ") um";
    return text.str();
}

void rects(std::ostringstream& out, const std::string& indent, const std::vector<Rect>& list) {
    for (const auto& r : list)
        out << indent << "RECT " << lef_number(r.x0) << " " << lef_number(r.y0) << " " << lef_number(r.x1) << " "
            << lef_number(r.y1) << " ;\n";
}

}  // namespace

std::map<std::string, AntennaArea> antenna_areas(const Layout& layout) {
    using namespace boost::polygon::operators;
    std::vector<Rect> activ, poly;
    std::vector<std::pair<Rect, std::string>> contacts;
    for (const auto& shape : layout.shapes) {
        if (shape.layer == "Activ.drawing") activ.push_back(shape.rect);
        if (shape.layer == "GatPoly.drawing") poly.push_back(shape.rect);
    }

    // Each contact takes the net of the Metal1 over it
    for (const auto& cut : layout.shapes) {
        if (cut.layer != "Cont.drawing") continue;
        std::set<std::string> nets;
        for (const auto& shape : layout.shapes)
            if (shape.layer == "Metal1.drawing" && !shape.net.empty() && overlaps(shape.rect, cut.rect)) nets.insert(shape.net);
        Set where = set_of({cut.rect});
        if (nets.size() != 1)
            throw InputError(layout.name + ": the contact at " + corner_of(where) + " lies under " +
                             (nets.empty() ? "no Metal1 of a net" : "Metal1 of more than one net"));
        contacts.push_back({cut.rect, *nets.begin()});
    }
    auto nets_on = [&](const Set& region) {
        std::set<std::string> nets;
        for (const auto& r : rectangles(region))
            for (const auto& [cut, net] : contacts)
                if (overlaps(r, cut)) nets.insert(net);
        return nets;
    };

    std::map<std::string, AntennaArea> areas;
    Set active = set_of(activ);
    for (const auto& line : regions(set_of(poly))) {
        Set gate = line & active;
        long long area = area_of(gate);
        if (!area) continue;
        auto nets = nets_on(line);
        if (nets.size() != 1)
            throw InputError(layout.name + ": the gate poly at " + corner_of(line) + " holds " +
                             (nets.empty() ? "no contact" : "contacts of more than one net"));
        areas[*nets.begin()].gate += area;
    }

    // A diffusion without a contact is a node between two gates in series, on no port
    for (const auto& piece : regions(active - set_of(poly))) {
        auto nets = nets_on(piece);
        if (nets.empty()) continue;
        if (nets.size() > 1) throw InputError(layout.name + ": the diffusion at " + corner_of(piece) + " holds contacts of more than one net");
        areas[*nets.begin()].diffusion += area_of(piece);
    }
    return areas;
}

std::string cell_lef(const Layout& layout, const Stick& stick) {
    std::map<std::string, std::vector<Rect>> metal1, metal2, bars;
    std::vector<Rect> hidden1, hidden2;
    for (const auto& shape : layout.shapes) {
        bool port = stick.port(shape.net) != nullptr;
        if (shape.layer == "Metal1.drawing") (port ? metal1[shape.net] : hidden1).push_back(shape.rect);
        if (shape.layer == "Metal1.pin") bars[shape.net].push_back(shape.rect);
        if (shape.layer == "Metal2.drawing") (port ? metal2[shape.net] : hidden2).push_back(shape.rect);
    }

    auto antenna = antenna_areas(layout);

    std::ostringstream out;
    bool tap = stick.rows.empty() && !stick.ties.empty();
    std::string subclass = stick.filler() ? " SPACER" : tap ? " WELLTAP" : "";
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << layout.name << "\n";
    out << "  CLASS CORE" << subclass << " ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << layout.name << " 0 0 ;\n";
    out << "  SIZE " << lef_number(layout.width) << " BY " << lef_number(layout.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << SITE_NAME << " ;\n";
    for (const auto& port : stick.ports) {
        static const std::map<std::string, std::pair<const char*, const char*>> kinds{
            {"input", {"INPUT", "SIGNAL"}}, {"output", {"OUTPUT", "SIGNAL"}},
            {"power", {"INOUT", "POWER"}}, {"ground", {"INOUT", "GROUND"}}};
        auto [direction, use] = kinds.at(port.use);
        bool signal = std::string(use) == "SIGNAL";
        out << "  PIN " << port.name << "\n";
        out << "    DIRECTION " << direction << " ;\n";
        out << "    USE " << use << " ;\n";
        if (!signal) out << "    SHAPE ABUTMENT ;\n";

        // Thick and thin gates alike go under OXIDE1, the only model in the kit's technology LEF. The
        // kit's antenna deck also counts every GatPoly over Activ as gate, whatever its oxide.
        if (signal) {
            const AntennaArea& area = antenna[port.name];
            if (area.diffusion) out << "    ANTENNADIFFAREA " << area_number(area.diffusion) << " LAYER Metal1 ;\n";
            if (area.gate)
                out << "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA " << area_number(area.gate) << " LAYER Metal1 ;\n";
        }
        out << "    PORT\n      LAYER Metal1 ;\n";
        // The pin bars come first, then the rest of the net's Metal1
        std::vector<Rect> rest;
        for (const auto& r : merged(metal1[port.name]))
            if (std::find(bars[port.name].begin(), bars[port.name].end(), r) == bars[port.name].end()) rest.push_back(r);
        rects(out, "        ", bars[port.name]);
        rects(out, "        ", rest);

        // A port's own bridges belong to it, so a router may land next to them
        if (!metal2[port.name].empty()) {
            out << "      LAYER Metal2 ;\n";
            rects(out, "        ", merged(metal2[port.name]));
        }
        out << "    END\n";
        out << "  END " << port.name << "\n";
    }
    if (!hidden1.empty() || !hidden2.empty()) {
        out << "  OBS\n";
        if (!hidden1.empty()) {
            out << "    LAYER Metal1 ;\n";
            rects(out, "      ", merged(hidden1));
        }
        if (!hidden2.empty()) {
            out << "    LAYER Metal2 ;\n";
            rects(out, "      ", merged(hidden2));
        }
        out << "  END\n";
    }
    out << "END " << layout.name << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string site_lef(const Template& grid) {
    std::ostringstream out;
    out << "VERSION 5.8 ;\n\n";
    out << "SITE " << SITE_NAME << "\n";
    out << "  CLASS CORE ;\n";
    out << "  SYMMETRY Y ;\n";
    out << "  SIZE " << lef_number(grid.site) << " BY " << lef_number(grid.height) << " ;\n";
    out << "END " << SITE_NAME << "\n\nEND LIBRARY\n";
    return out.str();
}

}  // namespace hasp
