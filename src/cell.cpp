#include "cell.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include <boost/polygon/polygon.hpp>

namespace hasp {

namespace {

const char* const ACTIV = "Activ.drawing";
const char* const POLY = "GatPoly.drawing";
const char* const CONT = "Cont.drawing";
const char* const PSD = "pSD.drawing";
const char* const NWELL = "NWell.drawing";
const char* const THICK_OXIDE = "ThickGateOx.drawing";
const char* const METAL1 = "Metal1.drawing";
const char* const METAL1_PIN = "Metal1.pin";
const char* const METAL1_TEXT = "Metal1.text";
const char* const VIA1 = "Via1.drawing";
const char* const SUBSTRATE_TEXT = "Substrate.text";
const char* const METAL2 = "Metal2.drawing";
const char* const BOUNDARY = "prBoundary.boundary";

bool supply(const std::string& net) { return net == "VDD" || net == "VSS" || net == "VDDH"; }

std::string microns(Coord value) {
    std::ostringstream text;
    text << um(value);
    return text.str() + " um";
}

struct Rules {
    Coord contact, contact_space, activ_around_contact, poly_around_contact, poly_contact_to_activ, contact_to_gate;
    Coord poly_space, thick_poly_space, poly_end, m1_end, m1_space, psd_around_activ, psd_around_tie;
    Coord activ_space, tgo_over_activ, tgo_to_activ, tgo_over_gate;
    Coord nwell_around_thick_p, nwell_to_thin_n, nwell_to_thick_n, nwell_around_thick_tie;
    Coord psd_to_well_tie, psd_around_thick_gate;
    Coord thin_length, hv_nmos_length, hv_pmos_length;
    Coord grid;

    explicit Rules(const Kit& kit)
        : contact(kit.size("Cnt_a")), contact_space(kit.rule("Cnt_b")), activ_around_contact(kit.rule("Cnt_c")),
          poly_around_contact(kit.rule("Cnt_d")), poly_contact_to_activ(kit.rule("Cnt_e")),
          contact_to_gate(kit.rule("Cnt_f")), poly_space(kit.rule("Gat_b")), thick_poly_space(kit.rule("Gat_b1")),
          poly_end(kit.rule("Gat_c")), m1_end(kit.rule("M1_c1")), m1_space(kit.rule("M1_b")),
          psd_around_activ(kit.rule("pSD_c")), psd_around_tie(kit.rule("pSD_c1")), activ_space(kit.rule("Act_b")),
          tgo_over_activ(kit.rule("TGO_a")), tgo_to_activ(kit.rule("TGO_b")), tgo_over_gate(kit.rule("TGO_c")),
          nwell_around_thick_p(kit.rule("NW_c1")), nwell_to_thin_n(kit.rule("NW_d")),
          nwell_to_thick_n(kit.rule("NW_d1")), nwell_around_thick_tie(kit.rule("NW_e1")),
          psd_to_well_tie(kit.rule("pSD_d1")), psd_around_thick_gate(kit.rule("pSD_i1")),
          thin_length(kit.size("Gat_a")), hv_nmos_length(kit.size("Gat_a3")), hv_pmos_length(kit.size("Gat_a4")),
          grid(kit.grid) {}

    Coord pad() const { return contact + 2 * poly_around_contact; }
    Coord tie_width() const { return contact + 2 * activ_around_contact; }
};

// What an Activ region is, for the spacing to its neighbours in x
enum class Body { ThinN, ThickN, IslandP, IslandTie, ThinP, ThickP };

Body body_of(const DeviceRow& row) {
    if (row.kind == 'i') return Body::IslandP;
    if (row.kind == 'n') return row.thick ? Body::ThickN : Body::ThinN;
    return row.thick ? Body::ThickP : Body::ThinP;
}

bool thick(Body body) { return body != Body::ThinN && body != Body::ThinP; }
bool in_island(Body body) { return body == Body::IslandP || body == Body::IslandTie; }

// Least Activ-to-Activ distance between neighbours in x
Coord clearance(const Rules& rules, Body left, Body right) {
    if (left == right) return rules.activ_space;
    if (in_island(left) && in_island(right)) return std::max(rules.activ_space, rules.psd_around_activ + rules.psd_to_well_tie);
    if (in_island(left) || in_island(right)) {
        Body island = in_island(left) ? left : right;
        Body other = in_island(left) ? right : left;
        Coord inside = island == Body::IslandP ? rules.nwell_around_thick_p : rules.nwell_around_thick_tie;
        Coord outside = other == Body::ThickN ? rules.nwell_to_thick_n : rules.nwell_to_thin_n;
        return std::max(inside + outside, rules.tgo_over_activ + rules.tgo_to_activ);
    }
    // Thin beside thick in one half: the thin Activ keeps TGO.b from the thick device's oxide
    return rules.tgo_over_activ + rules.tgo_to_activ;
}

// Contacts spread evenly along [low, high] of a diffusion, as many as fit. Where the slack is an odd
// number of grid steps the column sits one half step low, so that every contact stays on the grid.
std::vector<Coord> contact_centres(const Rules& rules, Coord low, Coord high) {
    Coord room = high - low - 2 * rules.activ_around_contact;
    int count = static_cast<int>((room + rules.contact_space) / (rules.contact + rules.contact_space));
    if (count < 1) return {};
    Coord span = count * rules.contact + (count - 1) * rules.contact_space;
    Coord below = (high - low - span) / 2;
    Coord first = low + below - below % rules.grid + rules.contact / 2;
    std::vector<Coord> centres;
    for (int i = 0; i < count; ++i) centres.push_back(first + i * (rules.contact + rules.contact_space));
    return centres;
}

// Rectangles centred on one gate column, redrawn as slabs. A slab shorter than Gat.b between two
// wider ones is widened, because its two facing edges would form a notch (a row of the other gate
// length, or a contact pad, just past a line's end).
std::vector<Rect> fill_notches(Coord x, const std::vector<Rect>& pieces, Coord poly_space) {
    std::set<Coord> cuts;
    for (const auto& piece : pieces) cuts.insert({piece.y0, piece.y1});
    std::vector<Coord> ys(cuts.begin(), cuts.end());
    struct Slab {
        Coord y0, y1, half;
    };
    std::vector<Slab> slabs;
    for (size_t i = 0; i + 1 < ys.size(); ++i) {
        Coord half = 0;
        for (const auto& piece : pieces)
            if (piece.y0 <= ys[i] && piece.y1 >= ys[i + 1]) half = std::max(half, std::max(x - piece.x0, piece.x1 - x));
        if (!slabs.empty() && slabs.back().half == half) slabs.back().y1 = ys[i + 1];
        else slabs.push_back({ys[i], ys[i + 1], half});
    }
    for (bool changed = true; changed;) {
        changed = false;
        for (size_t i = 1; i + 1 < slabs.size(); ++i) {
            Slab& slab = slabs[i];
            Coord lower = slabs[i - 1].half, upper = slabs[i + 1].half;
            if (slab.half > 0 && slab.half < lower && slab.half < upper && slab.y1 - slab.y0 < poly_space) {
                slab.half = std::min(lower, upper);
                changed = true;
            }
        }
    }
    std::vector<Rect> drawn;
    for (const auto& slab : slabs)
        if (slab.half > 0) drawn.push_back({x - slab.half, slab.y0, x + slab.half, slab.y1});
    return drawn;
}

// Use count of every net, to tell contacted diffusion from a bare series node
std::map<std::string, int> net_uses(const Stick& stick) {
    std::map<std::string, int> uses;
    for (const auto& row : stick.rows)
        for (int i = 0; i <= row.gates(); ++i) ++uses[row.diffusion(i)];
    for (const auto& port : stick.ports) uses[port.name] += 2;
    return uses;
}

struct PlacedRow {
    const DeviceRow* row = nullptr;
    Body body = Body::ThinN;
    Rect activ;
    std::vector<Coord> diffusion_x;
    std::vector<bool> contacted;
};

struct PlacedGroup {
    int index = 0;
    std::vector<Coord> gate_x;
    std::vector<PlacedRow> rows;  // lower row first
};

// One element of a half's left-to-right sequence of Activ
struct Element {
    Body body;
    Rect activ;
    int line = 0;  // the stick line of its row; 0 for an island tie
};

class Compiler {
public:
    Compiler(const Stick& stick, const Template& grid, const Kit& kit) : stick(stick), grid(grid), kit(kit), rules(kit) {}

    Layout run() {
        layout.name = stick.name;
        layout.height = grid.height;
        check_tracks();
        place();
        wells_and_implants();
        devices();
        gates();
        strips();
        pins();
        route_nets();
        output();
        return layout;
    }

private:
    const Stick& stick;
    const Template& grid;
    const Kit& kit;
    Rules rules;
    Layout layout;
    std::vector<Piece> metal;                // fixed metal, with nets, for the router
    std::map<std::string, NetRequest> nets;  // terminals of every routed net
    std::vector<PlacedGroup> groups;
    std::vector<Element> lower, upper;       // Activ of each half, left to right, island ties included
    struct Strip {
        std::string net;
        Rect rect;
        int line;
        bool lower;
    };
    std::vector<Strip> signal_strips;        // drawn after the gate pads, which they must clear
    int sites = 0;

    Coord strip_y() const { return grid.track_y(grid.vddh_track); }

    void add(const char* layer, Rect rect, const std::string& net = "") {
        layout.shapes.push_back({layer, rect, net});
        if (std::string(layer) == METAL1) metal.push_back({Plane::Metal1, rect, net});
    }

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw InputError(stick.path + ":" + std::to_string(line) + ": " + message);
    }

    void terminal(const std::string& net, std::vector<Node> nodes) {
        auto& request = nets[net];
        request.name = net;
        request.terminals.push_back(std::move(nodes));
    }

    // The stick reader keeps contacts and pins off the rails, and the VDDH strip's track is the template's
    void check_tracks() const {
        auto check = [&](int track, int line) {
            if (track == grid.vddh_track) fail(line, "track " + std::to_string(track) + " is kept for the VDDH strip");
        };
        for (const auto& contact : stick.contacts) check(contact.track, contact.line);
        for (const auto& pin : stick.pins) check(pin.track, pin.line);
    }

    // Tracks whose Metal1 wire would lie wholly on [low, high]
    std::vector<int> tracks_on(Coord low, Coord high) const {
        std::vector<int> found;
        for (int t = 0; t <= grid.tracks(); ++t) {
            Coord y = grid.track_y(t);
            if (y - grid.pin_height / 2 >= low && y + grid.pin_height / 2 <= high) found.push_back(t);
        }
        return found;
    }

    Coord edge_inset(Body body) const {
        switch (body) {
            case Body::ThinN:
            case Body::ThinP:
                return grid.inset("Activ");
            case Body::ThickN:
            case Body::ThickP:
                return grid.inset("ThickGateOx") + rules.tgo_over_activ;
            case Body::IslandP:
                return grid.inset("island_NWell") + rules.nwell_around_thick_p;
            case Body::IslandTie:
                return grid.inset("island_NWell") + rules.nwell_around_thick_tie;
        }
        return 0;
    }

    // Activ bottom and top of a row, with the limits of its band
    std::pair<Coord, Coord> row_span(const DeviceRow& row) const {
        Coord width = nm(row.width);
        Coord least = !row.thick ? rules.thin_length : row.kind == 'n' ? rules.hv_nmos_length : rules.hv_pmos_length;
        if (nm(row.length) < least)
            fail(row.line, "l is under the kit's least gate length for " + row.model + " (" + microns(least) + ")");
        Coord below_strip = strip_y() - grid.vddh_width / 2 - rules.m1_space;
        switch (body_of(row)) {
            case Body::ThinN:
            case Body::ThickN: {
                Coord bottom = row.thick ? grid.hv_nmos_bottom : grid.nmos_bottom;
                if (bottom + width > below_strip) fail(row.line, "the NMOS are too wide to fit below the VDDH strip");
                return {bottom, bottom + width};
            }
            case Body::ThinP:
                if (grid.pmos_bottom + width > grid.psd_top - rules.psd_around_activ)
                    fail(row.line, "the PMOS are too wide for the pSD band");
                return {grid.pmos_bottom, grid.pmos_bottom + width};
            case Body::ThickP: {
                Coord top = grid.height - grid.tgo_top_inset - rules.tgo_over_gate;
                if (grid.hv_pmos_bottom + width > top)
                    fail(row.line, "thick PMOS in the NWell band are at most " + microns(top - grid.hv_pmos_bottom) + " wide");
                return {grid.hv_pmos_bottom, grid.hv_pmos_bottom + width};
            }
            default: {
                // Island PMOS sit NW.c1 inside the island, centred on a track where they fit, so that
                // their contact strips block as few tracks as they can
                Coord low = grid.island_bottom + rules.nwell_around_thick_p;
                Coord high = grid.island_top - rules.nwell_around_thick_p;
                if (width > high - low)
                    fail(row.line, "island PMOS are at most " + microns(high - low) + " wide");
                int track = static_cast<int>((low + high) / 2 / grid.m1_pitch + 0.5);
                Coord bottom = grid.track_y(track) - width / 2;
                bottom -= bottom % rules.grid;
                if (bottom < low || bottom + width > high) bottom = low;
                return {bottom, bottom + width};
            }
        }
    }

    // Placement: columns inside each group, then groups packed from the left in both halves
    void place() {
        auto uses = net_uses(stick);
        std::set<std::string> contacted_gates;
        for (const auto& contact : stick.contacts) contacted_gates.insert(contact.net);

        std::map<bool, std::pair<Body, Coord>> last;  // per half (lower = true): body and Activ right edge
        auto place_tie = [&]() {
            Coord low = 0, high = 0;
            for (auto it = lower.rbegin(); it != lower.rend() && it->body == Body::IslandP; ++it) {
                low = low ? std::min(low, it->activ.y0) : it->activ.y0;
                high = std::max(high, it->activ.y1);
            }
            if (high - low < rules.tie_width()) high = low + rules.tie_width();
            Coord x = last[true].second + clearance(rules, Body::IslandP, Body::IslandTie);
            lower.push_back({Body::IslandTie, {x, low, x + rules.tie_width(), high}});
            last[true] = {Body::IslandTie, x + rules.tie_width()};
        };

        for (size_t g = 0; g < stick.groups.size(); ++g) {
            const Group& group = stick.groups[g];
            PlacedGroup placed;
            placed.index = static_cast<int>(g);
            for (int index : {group.lower, group.upper}) {
                if (index < 0) continue;
                PlacedRow row;
                row.row = &stick.rows[index];
                row.body = body_of(*row.row);
                auto [bottom, top] = row_span(*row.row);
                row.activ = {0, bottom, 0, top};
                placed.rows.push_back(row);
            }
            int gate_count = placed.rows.front().row->gates();
            bool any_thick = false;
            for (const auto& row : placed.rows) any_thick |= row.row->thick;
            Coord poly_space = any_thick ? std::max(rules.poly_space, rules.thick_poly_space) : rules.poly_space;

            // Columns from the group's own left Activ edge, every row sharing each gate's x
            for (auto& row : placed.rows) {
                row.diffusion_x.assign(gate_count + 1, 0);
                row.contacted.assign(gate_count + 1, false);
                for (int i = 0; i <= gate_count; ++i) {
                    row.contacted[i] = uses[row.row->diffusion(i)] > 1;
                    if (!row.contacted[i] && (i == 0 || i == gate_count))
                        fail(row.row->line, "the end diffusion " + row.row->diffusion(i) + " is used nowhere else");
                }
            }
            auto half_gate = [&](int gate) {
                Coord length = 0;
                bool pad = false;
                for (const auto& row : placed.rows) {
                    length = std::max(length, nm(row.row->length));
                    pad |= contacted_gates.count(row.row->gate(gate)) > 0;
                }
                return std::make_pair(length / 2, pad ? std::max(length, rules.pad()) / 2 : length / 2);
            };
            placed.gate_x.assign(gate_count, 0);
            Coord activ_right = 0;
            for (int gate = 0; gate <= gate_count; ++gate) {
                // Diffusion g sits left of gate g
                Coord least = 0;
                for (const auto& row : placed.rows) {
                    Coord x;
                    if (gate == 0) x = rules.activ_around_contact + rules.contact / 2;
                    else if (row.contacted[gate])
                        x = placed.gate_x[gate - 1] + half_gate(gate - 1).first + rules.contact_to_gate + rules.contact / 2;
                    else x = placed.gate_x[gate - 1] + half_gate(gate - 1).first;
                    least = std::max(least, x);
                }
                for (auto& row : placed.rows) row.diffusion_x[gate] = least;
                if (gate == gate_count) {
                    activ_right = least + rules.contact / 2 + rules.activ_around_contact;
                    break;
                }
                Coord x = 0;
                for (const auto& row : placed.rows) {
                    Coord from_diffusion = row.contacted[gate] ? least + rules.contact / 2 + rules.contact_to_gate + half_gate(gate).first
                                                               : least + poly_space + half_gate(gate).first;
                    x = std::max(x, from_diffusion);
                }
                if (gate > 0) x = std::max(x, placed.gate_x[gate - 1] + half_gate(gate - 1).second + poly_space + half_gate(gate).second);
                placed.gate_x[gate] = x;
            }

            // An island ends where the next row below the strip is no island row
            const PlacedRow* low_row = group.lower >= 0 ? &placed.rows.front() : nullptr;
            if (low_row && low_row->body != Body::IslandP && last.count(true) && last[true].first == Body::IslandP) place_tie();

            // Offset: every half the group uses keeps its distance to what stands left of it
            Coord offset = 0;
            for (const auto& row : placed.rows) {
                bool half = row.row->lower();
                Coord left = last.count(half) ? last[half].second + clearance(rules, last[half].first, row.body) : edge_inset(row.body);
                offset = std::max(offset, left);
            }
            for (auto& x : placed.gate_x) x += offset;
            for (auto& row : placed.rows) {
                for (auto& x : row.diffusion_x) x += offset;
                row.activ.x0 = offset;
                row.activ.x1 = offset + activ_right;
                (row.row->lower() ? lower : upper).push_back({row.body, row.activ, row.row->line});
                last[row.row->lower()] = {row.body, row.activ.x1};
            }
            groups.push_back(placed);
        }
        if (last.count(true) && last[true].first == Body::IslandP) place_tie();

        // Width in sites
        Coord needed = 0;
        for (const auto& [half, end] : last) needed = std::max(needed, end.second + edge_inset(end.first));
        sites = static_cast<int>((needed + grid.site - 1) / grid.site);
        if (stick.sites) {
            if (stick.sites < sites) throw InputError(stick.path + ": the devices need " + std::to_string(sites) + " sites");
            sites = stick.sites;
        }
        if (sites < 1) throw InputError(stick.path + ": give the width in sites");
        layout.width = sites * grid.site;
    }

    // Wells, implants, thick oxide, rails and the VDDH strip
    void wells_and_implants() {
        Coord width = layout.width, height = grid.height;
        add(NWELL, {-grid.nwell_side_overhang, grid.nwell_bottom, width + grid.nwell_side_overhang, height + grid.nwell_overhang});
        add(PSD, {-grid.psd_side_overhang, grid.psd_bottom, width + grid.psd_side_overhang, grid.psd_top});
        add(METAL1, {0, -grid.rail_width / 2, width, grid.rail_width / 2}, "VSS");
        add(METAL1, {0, height - grid.rail_width / 2, width, height + grid.rail_width / 2}, "VDD");
        add(METAL1, {0, strip_y() - grid.vddh_width / 2, width, strip_y() + grid.vddh_width / 2}, "VDDH");
        add(BOUNDARY, {0, 0, width, height});

        // Well and substrate ties under the rails. The tie runs the full width with one contact a site,
        // so ties of neighbouring and mirrored rows merge or keep a whole site apart.
        for (const auto& tie : stick.ties) {
            Coord y = tie == "VSS" ? 0 : height;
            Rect activ{0, y - grid.tie_height / 2, width, y + grid.tie_height / 2};
            add(ACTIV, activ);
            if (tie == "VSS")
                add(PSD, {-rules.psd_around_tie, activ.y0 - rules.psd_around_tie, width + rules.psd_around_tie, activ.y1 + rules.psd_around_tie});
            for (int c = 0; c < sites; ++c) add(CONT, around(grid.column_x(c), y, rules.contact / 2, rules.contact / 2));
        }

        // VDDH islands: NWell around each run of island PMOS and its tie, pSD over the PMOS
        Coord psd_y = std::max(rules.psd_around_activ, rules.psd_around_thick_gate);
        for (size_t i = 0; i < lower.size(); ++i) {
            if (lower[i].body == Body::IslandP) {
                const Rect& a = lower[i].activ;
                add(PSD, {a.x0 - rules.psd_around_activ, a.y0 - psd_y, a.x1 + rules.psd_around_activ, a.y1 + psd_y});
                size_t tie = i;
                while (lower[tie].body != Body::IslandTie) ++tie;
                if (lower[tie].activ.x0 - a.x0 > kit.rule("LU_a"))
                    fail(lower[i].line, "island PMOS reach farther than LU.a (" + microns(kit.rule("LU_a")) + ") from the island's tie");
                if (i == 0 || lower[i - 1].body != Body::IslandP) {
                    add(NWELL, {a.x0 - rules.nwell_around_thick_p, grid.island_bottom,
                                lower[tie].activ.x1 + rules.nwell_around_thick_tie, grid.island_top});
                }
            }
        }

        // ThickGateOx over each run of thick devices, the template's insets from the cell edges
        auto oxide = [&](const std::vector<Element>& half, bool below) {
            for (size_t i = 0; i < half.size();) {
                if (!thick(half[i].body)) {
                    ++i;
                    continue;
                }
                Rect run = half[i].activ;
                for (; i < half.size() && thick(half[i].body); ++i) {
                    run.x1 = std::max(run.x1, half[i].activ.x1);
                    run.y0 = std::min(run.y0, half[i].activ.y0);
                    run.y1 = std::max(run.y1, half[i].activ.y1);
                }
                Rect drawn{run.x0 - rules.tgo_over_activ, below ? grid.tgo_bottom_inset : run.y0 - rules.tgo_over_gate,
                           run.x1 + rules.tgo_over_activ, below ? run.y1 + rules.tgo_over_gate : height - grid.tgo_top_inset};
                add(THICK_OXIDE, drawn);
            }
        };
        oxide(lower, true);
        oxide(upper, false);
    }

    // Activ, diffusion contacts and their Metal1 strips
    void devices() {
        Coord height = grid.height;
        for (const auto& group : groups) {
            for (const auto& placed : group.rows) {
                const DeviceRow& row = *placed.row;
                add(ACTIV, placed.activ);
                for (int i = 0; i <= row.gates(); ++i) {
                    if (!placed.contacted[i]) continue;
                    const std::string& net = row.diffusion(i);
                    Coord x = placed.diffusion_x[i];
                    auto centres = contact_centres(rules, placed.activ.y0, placed.activ.y1);
                    if (centres.empty()) fail(row.line, "the devices are too narrow for a contact");
                    for (Coord y : centres) add(CONT, around(x, y, rules.contact / 2, rules.contact / 2));
                    Rect strip{x - rules.contact / 2, centres.front() - rules.contact / 2 - rules.m1_end,
                               x + rules.contact / 2, centres.back() + rules.contact / 2 + rules.m1_end};
                    if (net == "VSS" && row.kind == 'n') {
                        strip.y0 = 0;
                    } else if (net == "VDD" && row.kind == 'p') {
                        strip.y1 = height;
                    } else if (net == "VDDH" && row.kind == 'i') {
                        strip.y1 = strip_y();
                    } else if (supply(net)) {
                        fail(row.line, net + " on this row needs a route that the compiler does not draw");
                    } else {
                        signal_strips.push_back({net, strip, row.line, row.lower()});
                        continue;
                    }
                    add(METAL1, strip, net);
                }
            }
        }

        // Island ties: N+ in the island, strapped up to the VDDH strip
        for (const auto& element : lower) {
            if (element.body != Body::IslandTie) continue;
            const Rect& a = element.activ;
            add(ACTIV, a);
            Coord x = (a.x0 + a.x1) / 2;
            auto centres = contact_centres(rules, a.y0, a.y1);
            for (Coord y : centres) add(CONT, around(x, y, rules.contact / 2, rules.contact / 2));
            add(METAL1, {x - rules.contact / 2, centres.front() - rules.contact / 2 - rules.m1_end, x + rules.contact / 2, strip_y()}, "VDDH");
        }
    }

    // Poly: one line per gate column, or one per row where the rows' gate nets differ. Each row's
    // gate keeps its own length, and a joint of the shorter length runs between the rows.
    void gates() {
        std::vector<bool> used(stick.contacts.size(), false);
        for (const auto& group : groups) {
            int gate_count = static_cast<int>(group.gate_x.size());
            for (int g = 0; g < gate_count; ++g) {
                Coord x = group.gate_x[g];
                struct Piece {
                    std::string net;
                    std::vector<Rect> lines, rects;  // rects: lines, joints, pads and their stubs
                };
                std::vector<Piece> pieces;
                for (const auto& placed : group.rows) {
                    const DeviceRow& row = *placed.row;
                    Coord length = nm(row.length);
                    Rect line{x - length / 2, placed.activ.y0 - rules.poly_end, x + length / 2, placed.activ.y1 + rules.poly_end};
                    if (!pieces.empty() && pieces.back().net == row.gate(g)) {
                        Rect below = pieces.back().lines.back();
                        Coord joint = std::min(below.width(), line.width());
                        pieces.back().rects.push_back({x - joint / 2, below.y1 - rules.poly_end, x + joint / 2, line.y0 + rules.poly_end});
                        pieces.back().rects.push_back(line);
                        pieces.back().lines.push_back(line);
                    } else {
                        pieces.push_back({row.gate(g), {line}, {line}});
                    }
                }
                for (auto& [net, lines, rects] : pieces) {
                    for (size_t c = 0; c < stick.contacts.size(); ++c) {
                        const auto& contact = stick.contacts[c];
                        if (contact.net != net || (contact.group >= 0 && contact.group != group.index)) continue;
                        used[c] = true;
                        Coord y = grid.track_y(contact.track);
                        Rect cut = around(x, y, rules.contact / 2, rules.contact / 2);
                        for (const auto& other : layout.shapes)
                            if (other.layer == ACTIV && gap(cut, other.rect) < rules.poly_contact_to_activ)
                                fail(contact.line, "the contact of " + net + " on track " + std::to_string(contact.track) + " is too close to Activ");
                        Rect pad = around(x, y, rules.pad() / 2, rules.pad() / 2);
                        const Rect& top = lines.back();
                        const Rect& bottom = lines.front();
                        if (pad.y1 > top.y1) rects.push_back({top.x0, top.y0, top.x1, pad.y1});
                        if (pad.y0 < bottom.y0) rects.push_back({bottom.x0, pad.y0, bottom.x1, bottom.y1});
                        rects.push_back(pad);
                        add(CONT, cut);
                        Coord m1_half = rules.contact / 2 + rules.m1_end;
                        add(METAL1, around(x, y, m1_half, grid.pin_height / 2), net);
                        terminal(net, {{x, contact.track}});
                    }
                    for (const auto& rect : fill_notches(x, rects, rules.poly_space)) add(POLY, rect);
                }
            }
        }
        for (size_t c = 0; c < stick.contacts.size(); ++c)
            if (!used[c]) fail(stick.contacts[c].line, "no gate is driven by " + stick.contacts[c].net + (stick.contacts[c].group >= 0 ? " in that group" : ""));
    }

    // Diffusion strips of signal nets become router terminals. A strip that holds no whole track,
    // or less Metal1 than M1.d, reaches out to the nearest free track of its half.
    void strips() {
        auto rule = kit.rules.find("M1_d");
        if (rule == kit.rules.end()) throw InputError(kit.root + ": the kit's rule table has no rule M1_d");
        double min_area = rule->second * 1e6;  // nm2
        int low_track = 2, high_track = grid.tracks() - 2;
        for (const auto& strip : signal_strips) {
            Rect rect = strip.rect;
            auto allowed = [&](int t) {
                if (t < low_track || t > high_track || t == grid.vddh_track) return false;
                return (t < grid.vddh_track) == strip.lower;
            };
            auto clear = [&](const Rect& candidate) {
                for (const auto& piece : metal)
                    if (piece.net != strip.net && gap(candidate, piece.rect) < rules.m1_space) return false;
                return true;
            };
            auto reach = [&](int t) {
                Rect grown = rect;
                grown.y0 = std::min(grown.y0, grid.track_y(t) - grid.pin_height / 2);
                grown.y1 = std::max(grown.y1, grid.track_y(t) + grid.pin_height / 2);
                return grown;
            };
            auto area = [](const Rect& r) { return static_cast<double>(r.width()) * r.height(); };
            while (tracks_on(rect.y0, rect.y1).empty() || area(rect) < min_area) {
                int above = static_cast<int>((rect.y1 - grid.pin_height / 2 + grid.m1_pitch - 1) / grid.m1_pitch);
                int below = static_cast<int>((rect.y0 + grid.pin_height / 2) / grid.m1_pitch);
                if (grid.track_y(above) + grid.pin_height / 2 <= rect.y1) ++above;
                if (grid.track_y(below) - grid.pin_height / 2 >= rect.y0) --below;
                Coord middle = (rect.y0 + rect.y1) / 2;
                std::vector<int> order{above, below};
                if (std::abs(grid.track_y(below) - middle) < std::abs(grid.track_y(above) - middle)) std::swap(order[0], order[1]);
                bool grown = false;
                for (int t : order) {
                    if (!allowed(t) || !clear(reach(t))) continue;
                    rect = reach(t);
                    grown = true;
                    break;
                }
                if (!grown) fail(strip.line, "diffusion " + strip.net + " reaches no free track");
            }
            add(METAL1, rect, strip.net);
            std::vector<Node> nodes;
            Coord x = (rect.x0 + rect.x1) / 2;
            for (int t : tracks_on(rect.y0, rect.y1)) nodes.push_back({x, t});
            terminal(strip.net, nodes);
        }
    }

    void pins() {
        for (const auto& pin : stick.pins) {
            if (pin.first_column < 0 || pin.last_column >= sites) fail(pin.line, "the pin's columns lie outside the cell");
            Coord end = kit.rule("V1_a") / 2 + kit.rule("V1_c1");
            Coord y = grid.track_y(pin.track);
            Rect bar{grid.column_x(pin.first_column) - end, y - grid.pin_height / 2, grid.column_x(pin.last_column) + end, y + grid.pin_height / 2};
            for (const auto& piece : metal)
                if (piece.net != pin.net && gap(bar, piece.rect) < rules.m1_space)
                    fail(pin.line, "the pin bar comes closer than M1.b to Metal1 of " + (piece.net.empty() ? std::string("no net") : piece.net));
            add(METAL1, bar, pin.net);
            add(METAL1_PIN, bar, pin.net);
            std::vector<Node> nodes;
            for (int c = pin.first_column; c <= pin.last_column; ++c) nodes.push_back({grid.column_x(c), pin.track});
            terminal(pin.net, nodes);
        }
    }

    // Every signal net, ports first in their stick order
    void route_nets() {
        Grid tracks;
        for (int c = 0; c < sites; ++c) tracks.columns.push_back(grid.column_x(c));
        for (int t = 0; t <= grid.tracks(); ++t) tracks.tracks.push_back(grid.track_y(t));
        std::vector<NetRequest> order;
        for (const auto& port : stick.ports)
            if (nets.count(port.name)) order.push_back(nets[port.name]);
        for (const auto& [name, request] : nets)
            if (!stick.port(name)) order.push_back(request);
        for (const auto& piece : route(stick.name, tracks, route_rules(grid, kit), metal, order)) {
            const char* layer = piece.plane == Plane::Metal1 ? METAL1 : piece.plane == Plane::Metal2 ? METAL2 : VIA1;
            layout.shapes.push_back({layer, piece.rect, piece.net});
        }
        close_notches(METAL1, rules.m1_space);
        grow_small_metal();
    }

    // A gate pad or strip that the router reaches only through a Via1 can stay under M1.d. It is
    // lengthened along its own track, to whichever side clears the other nets.
    void grow_small_metal() {
        namespace gtl = boost::polygon;
        using Set = gtl::polygon_90_set_data<Coord>;
        auto rule = kit.rules.find("M1_d");
        if (rule == kit.rules.end()) throw InputError(kit.root + ": the kit's rule table has no rule M1_d");
        double min_area = rule->second * 1e6;  // nm2
        std::map<std::string, Set> drawn;
        for (const auto& shape : layout.shapes)
            if (shape.layer == METAL1 && !shape.net.empty())
                drawn[shape.net].insert(gtl::rectangle_data<Coord>(shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1));
        Coord inset = grid.inset("Metal1");
        for (auto& [net, set] : drawn) {
            std::vector<gtl::polygon_90_with_holes_data<Coord>> polygons;
            set.get(polygons);
            for (const auto& polygon : polygons) {
                double area = gtl::area(polygon);
                if (area >= min_area) continue;
                gtl::rectangle_data<Coord> box;
                gtl::extents(box, polygon);
                Rect bounds{gtl::xl(box), gtl::yl(box), gtl::xh(box), gtl::yh(box)};
                Coord need = static_cast<Coord>(std::ceil((min_area - area) / bounds.height() / rules.grid)) * rules.grid;
                std::vector<Rect> options{{bounds.x1 - 1, bounds.y0, bounds.x1 + need, bounds.y1},
                                          {bounds.x0 - need, bounds.y0, bounds.x0 + 1, bounds.y1}};
                bool grown = false;
                for (const auto& option : options) {
                    if (option.x0 < inset || option.x1 > layout.width - inset) continue;
                    bool clear = true;
                    for (const auto& shape : layout.shapes)
                        if (shape.layer == METAL1 && shape.net != net && gap(option, shape.rect) < rules.m1_space) clear = false;
                    if (!clear) continue;
                    layout.shapes.push_back({METAL1, option, net});
                    grown = true;
                    break;
                }
                if (!grown)
                    throw InputError(stick.path + ": a piece of " + net + " near x = " + microns(bounds.x0) +
                                     " is under the least Metal1 area and has no room to grow");
            }
        }
    }

    // A wire that turns beside a contact strip of its own net can leave a notch narrower than the
    // layer's space, which the kit's deck reports like any other space. Each net's shapes on the
    // layer are closed (grown and shrunk by half the space) and what that adds is drawn.
    void close_notches(const char* layer, Coord space) {
        namespace gtl = boost::polygon;
        using namespace boost::polygon::operators;
        using Set = gtl::polygon_90_set_data<Coord>;
        std::map<std::string, Set> drawn;
        for (const auto& shape : layout.shapes)
            if (shape.layer == layer && !shape.net.empty())
                drawn[shape.net].insert(gtl::rectangle_data<Coord>(shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1));
        Coord half = space / 2;
        for (auto& [net, original] : drawn) {
            Set closed = original;
            closed.bloat(half, half, half, half);
            closed.shrink(half, half, half, half);
            closed -= original;
            std::vector<gtl::rectangle_data<Coord>> added;
            closed.get_rectangles(added);
            for (const auto& r : added)
                layout.shapes.push_back({layer, {gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)}, net});
        }
    }

    // Supply pins and every port's label
    void output() {
        Coord width = layout.width, height = grid.height;
        add(METAL1_PIN, {0, -grid.rail_width / 2, width, grid.rail_width / 2}, "VSS");
        add(METAL1_PIN, {0, height - grid.rail_width / 2, width, height + grid.rail_width / 2}, "VDD");
        add(METAL1_PIN, {0, strip_y() - grid.vddh_width / 2, width, strip_y() + grid.vddh_width / 2}, "VDDH");
        layout.labels.push_back({METAL1_TEXT, "VSS", width / 2, 0});
        layout.labels.push_back({METAL1_TEXT, "VDD", width / 2, height});
        layout.labels.push_back({METAL1_TEXT, "VDDH", width / 2, strip_y()});

        // Tapless cells reach VDD and VSS through the row's taps, so the wells carry those names. Magic
        // reads a well's label only from the NWell drawing layer.
        layout.labels.push_back({NWELL, "VDD", width / 2, (grid.nwell_bottom + grid.pmos_bottom) / 2});
        bool islands = std::any_of(lower.begin(), lower.end(), [](const Element& e) { return e.body == Body::IslandTie; });
        layout.labels.push_back({SUBSTRATE_TEXT, "VSS", width / 2, islands ? grid.island_bottom / 2 : grid.nwell_bottom / 2});
        for (const auto& pin : stick.pins) {
            Coord x = (grid.column_x(pin.first_column) + grid.column_x(pin.last_column)) / 2;
            layout.labels.push_back({METAL1_TEXT, pin.net, x, grid.track_y(pin.track)});
        }
    }
};

}  // namespace

RouteRules route_rules(const Template& grid, const Kit& kit) {
    RouteRules rules;
    rules.m1_space = kit.rule("M1_b");
    rules.m1_wide_space = kit.rule("M1_e");
    rules.m1_wide_width = kit.rule("M1_e_w");
    rules.m2_space = kit.rule("Mn_b");
    rules.via_space = kit.rule("V1_b");
    rules.m1_width = kit.size("M1_a");
    rules.wire_height = grid.pin_height;
    rules.via_size = kit.size("V1_a");
    rules.m1_via_end = kit.rule("V1_c1");
    rules.m2_width = std::max(kit.size("Mn_a"), rules.via_size + 2 * kit.rule("Mn_c"));
    // The rule table keeps no key of its own for M2.c1; its value equals V1.c1
    rules.m2_via_end = kit.rule("V1_c1");
    return rules;
}

Layout compile(const Stick& stick, const Template& grid, const Kit& kit) { return Compiler(stick, grid, kit).run(); }

}  // namespace hasp
