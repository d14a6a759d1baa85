#include "cell.hpp"

#include <map>
#include <set>

namespace hasp {

namespace {

const char* const ACTIV = "Activ.drawing";
const char* const POLY = "GatPoly.drawing";
const char* const CONT = "Cont.drawing";
const char* const PSD = "pSD.drawing";
const char* const NWELL = "NWell.drawing";
const char* const METAL1 = "Metal1.drawing";
const char* const METAL1_PIN = "Metal1.pin";
const char* const METAL1_TEXT = "Metal1.text";
const char* const VIA1 = "Via1.drawing";
const char* const SUBSTRATE_TEXT = "Substrate.text";
const char* const METAL2 = "Metal2.drawing";
const char* const BOUNDARY = "prBoundary.boundary";

bool supply(const std::string& net) { return net == "VDD" || net == "VSS" || net == "VDDH"; }

struct Rules {
    Coord contact, contact_space, activ_around_contact, poly_around_contact, poly_contact_to_activ, contact_to_gate;
    Coord poly_space, poly_end, m1_end, psd_around_activ, psd_around_tie;

    explicit Rules(const Kit& kit)
        : contact(kit.rule("Cnt_a")), contact_space(kit.rule("Cnt_b")), activ_around_contact(kit.rule("Cnt_c")),
          poly_around_contact(kit.rule("Cnt_d")), poly_contact_to_activ(kit.rule("Cnt_e")),
          contact_to_gate(kit.rule("Cnt_f")), poly_space(kit.rule("Gat_b")), poly_end(kit.rule("Gat_c")),
          m1_end(kit.rule("M1_c1")), psd_around_activ(kit.rule("pSD_c")), psd_around_tie(kit.rule("pSD_c1")) {}

    Coord pad() const { return contact + 2 * poly_around_contact; }
};

// Contacts spread evenly along [low, high] of a diffusion, as many as fit
std::vector<Coord> contact_centres(const Rules& rules, Coord low, Coord high) {
    Coord room = high - low - 2 * rules.activ_around_contact;
    int count = static_cast<int>((room + rules.contact_space) / (rules.contact + rules.contact_space));
    if (count < 1) return {};
    Coord span = count * rules.contact + (count - 1) * rules.contact_space;
    Coord first = low + (high - low - span) / 2 + rules.contact / 2;
    std::vector<Coord> centres;
    for (int i = 0; i < count; ++i) centres.push_back(first + i * (rules.contact + rules.contact_space));
    return centres;
}

struct Builder {
    const Stick& stick;
    const Template& grid;
    const Kit& kit;
    Rules rules;
    Layout layout;
    std::vector<Piece> metal;                // fixed metal, with nets, for the router
    std::map<std::string, NetRequest> nets;  // terminals of every routed net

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

    // Tracks whose Metal1 wire would lie wholly on [low, high]
    std::vector<int> tracks_on(Coord low, Coord high) const {
        std::vector<int> found;
        for (int t = 0; t <= grid.tracks(); ++t) {
            Coord y = grid.track_y(t);
            if (y - grid.pin_height / 2 >= low && y + grid.pin_height / 2 <= high) found.push_back(t);
        }
        return found;
    }
};

// Use count of every net, to tell contacted diffusion from a bare series node
std::map<std::string, int> net_uses(const Stick& stick) {
    std::map<std::string, int> uses;
    for (const auto& row : stick.rows)
        for (int i = 0; i <= row.gates(); ++i) ++uses[row.diffusion(i)];
    for (const auto& port : stick.ports) uses[port.name] += 2;
    return uses;
}

}  // namespace

RouteRules route_rules(const Template& grid, const Kit& kit) {
    RouteRules rules;
    rules.m1_space = kit.rule("M1_b");
    rules.m1_wide_space = kit.rule("M1_e");
    rules.m1_wide_width = kit.rule("M1_e_w");
    rules.m2_space = kit.rule("Mn_b");
    rules.via_space = kit.rule("V1_b");
    rules.m1_width = kit.rule("M1_a");
    rules.wire_height = grid.pin_height;
    rules.via_size = kit.rule("V1_a");
    rules.m1_via_end = kit.rule("V1_c1");
    rules.m2_width = std::max(kit.rule("Mn_a"), rules.via_size + 2 * kit.rule("Mn_c"));
    // The rule table keeps no key of its own for M2.c1; its value equals V1.c1
    rules.m2_via_end = kit.rule("V1_c1");
    return rules;
}

Layout compile(const Stick& stick, const Template& grid, const Kit& kit) {
    Builder build{stick, grid, kit, Rules(kit), {}, {}, {}};
    const Rules& rules = build.rules;
    Layout& layout = build.layout;
    layout.name = stick.name;
    layout.height = grid.height;

    const DeviceRow* lower = stick.row('n');
    const DeviceRow* upper = stick.row('p');
    std::vector<const DeviceRow*> rows;
    for (const DeviceRow* row : {lower, upper})
        if (row) rows.push_back(row);
    int gate_count = rows.empty() ? 0 : rows.front()->gates();
    auto uses = net_uses(stick);
    std::set<std::string> contacted_gates;
    for (const auto& contact : stick.contacts) contacted_gates.insert(contact.net);

    // Columns: compact from the left edge, both rows sharing every gate's x
    Coord activ_left = grid.inset("Activ");
    std::vector<Coord> gate_x(gate_count);
    std::vector<std::vector<Coord>> diffusion_x(rows.size(), std::vector<Coord>(gate_count + 1));
    std::vector<std::vector<bool>> contacted(rows.size(), std::vector<bool>(gate_count + 1));
    Coord activ_right = activ_left;
    for (size_t r = 0; r < rows.size(); ++r) {
        const DeviceRow& row = *rows[r];
        for (int i = 0; i <= gate_count; ++i) {
            contacted[r][i] = uses[row.diffusion(i)] > 1;
            if (!contacted[r][i] && (i == 0 || i == gate_count))
                build.fail(row.line, "the end diffusion " + row.diffusion(i) + " is used nowhere else");
        }
    }
    auto half_gate = [&](int g) {
        Coord length = 0;
        for (const auto* row : rows) length = std::max(length, nm(row->length));
        bool pad = false;
        for (const auto* row : rows) pad |= contacted_gates.count(row->gate(g)) > 0;
        return std::make_pair(length / 2, pad ? rules.pad() / 2 : length / 2);
    };
    for (int g = 0; g <= gate_count; ++g) {
        // Diffusion g sits left of gate g
        Coord least = 0;
        for (size_t r = 0; r < rows.size(); ++r) {
            Coord x;
            if (g == 0) {
                x = activ_left + rules.activ_around_contact + rules.contact / 2;
            } else if (contacted[r][g]) {
                x = gate_x[g - 1] + half_gate(g - 1).first + rules.contact_to_gate + rules.contact / 2;
            } else {
                x = gate_x[g - 1] + half_gate(g - 1).first;
            }
            least = std::max(least, x);
        }
        for (size_t r = 0; r < rows.size(); ++r) diffusion_x[r][g] = least;
        if (g == gate_count) {
            activ_right = least + rules.contact / 2 + rules.activ_around_contact;
            break;
        }
        Coord x = 0;
        for (size_t r = 0; r < rows.size(); ++r) {
            Coord from_diffusion = contacted[r][g] ? least + rules.contact / 2 + rules.contact_to_gate + half_gate(g).first
                                                   : least + rules.poly_space + half_gate(g).first;
            x = std::max(x, from_diffusion);
        }
        if (g > 0) x = std::max(x, gate_x[g - 1] + half_gate(g - 1).second + rules.poly_space + half_gate(g).second);
        gate_x[g] = x;
    }

    // Width in sites
    Coord needed = rows.empty() ? 0 : activ_right + grid.inset("Activ");
    int sites = static_cast<int>((needed + grid.site - 1) / grid.site);
    if (stick.sites) {
        if (stick.sites < sites) throw InputError(stick.path + ": the devices need " + std::to_string(sites) + " sites");
        sites = stick.sites;
    }
    if (sites < 1) throw InputError(stick.path + ": give the width in sites");
    layout.width = sites * grid.site;
    Coord width = layout.width, height = grid.height;

    // Wells, implant, rails and the VDDH strip
    build.add(NWELL, {-grid.nwell_side_overhang, grid.nwell_bottom, width + grid.nwell_side_overhang, height + grid.nwell_overhang});
    build.add(PSD, {-grid.psd_side_overhang, grid.psd_bottom, width + grid.psd_side_overhang, grid.psd_top});
    build.add(METAL1, {0, -grid.rail_width / 2, width, grid.rail_width / 2}, "VSS");
    build.add(METAL1, {0, height - grid.rail_width / 2, width, height + grid.rail_width / 2}, "VDD");
    Coord strip_y = grid.track_y(grid.vddh_track);
    build.add(METAL1, {0, strip_y - grid.vddh_width / 2, width, strip_y + grid.vddh_width / 2}, "VDDH");
    build.add(BOUNDARY, {0, 0, width, height});

    // Well and substrate ties under the rails. The tie runs the full width with one contact a site,
    // so ties of neighbouring and mirrored rows merge or keep a whole site apart.
    for (const auto& tie : stick.ties) {
        Coord y = tie == "VSS" ? 0 : height;
        Rect activ{0, y - grid.tie_height / 2, width, y + grid.tie_height / 2};
        build.add(ACTIV, activ);
        if (tie == "VSS")
            build.add(PSD, {-rules.psd_around_tie, activ.y0 - rules.psd_around_tie, width + rules.psd_around_tie, activ.y1 + rules.psd_around_tie});
        for (int c = 0; c < sites; ++c) build.add(CONT, around(grid.column_x(c), y, rules.contact / 2, rules.contact / 2));
    }

    // Devices
    std::map<std::string, std::vector<Rect>> gate_spans;  // net -> poly over its Activ
    for (size_t r = 0; r < rows.size(); ++r) {
        const DeviceRow& row = *rows[r];
        Coord bottom = row.kind == 'n' ? grid.nmos_bottom : grid.pmos_bottom;
        Rect activ{diffusion_x[r][0] - rules.contact / 2 - rules.activ_around_contact, bottom,
                   activ_right, bottom + nm(row.width)};
        if (row.kind == 'p' && activ.y1 > grid.psd_top - rules.psd_around_activ)
            build.fail(row.line, "the PMOS are too wide for the pSD band");
        if (row.kind == 'n' && activ.y1 > strip_y - grid.vddh_width / 2 - kit.rule("M1_b"))
            build.fail(row.line, "the NMOS are too wide to fit below the VDDH strip");
        build.add(ACTIV, activ);

        for (int i = 0; i <= gate_count; ++i) {
            if (!contacted[r][i]) continue;
            const std::string& net = row.diffusion(i);
            Coord x = diffusion_x[r][i];
            auto centres = contact_centres(rules, activ.y0, activ.y1);
            if (centres.empty()) build.fail(row.line, "the devices are too narrow for a contact");
            for (Coord y : centres) build.add(CONT, around(x, y, rules.contact / 2, rules.contact / 2));
            Rect strip{x - rules.contact / 2, centres.front() - rules.contact / 2 - rules.m1_end,
                       x + rules.contact / 2, centres.back() + rules.contact / 2 + rules.m1_end};
            if (net == "VSS" && row.kind == 'n') {
                strip.y0 = 0;
            } else if (net == "VDD" && row.kind == 'p') {
                strip.y1 = height;
            } else if (supply(net)) {
                build.fail(row.line, net + " on this row needs a route that the compiler does not draw");
            } else {
                std::vector<Node> nodes;
                for (int t : build.tracks_on(strip.y0, strip.y1)) nodes.push_back({x, t});
                if (nodes.empty()) build.fail(row.line, "diffusion " + net + " reaches no track");
                build.terminal(net, nodes);
            }
            build.add(METAL1, strip, net);
        }
        for (int g = 0; g < gate_count; ++g) {
            Coord x = gate_x[g], length = nm(row.length);
            gate_spans[row.gate(g)].push_back({x - length / 2, activ.y0, x + length / 2, activ.y1});
        }
    }

    // Poly: one line per gate column, or one per row where the rows' gate nets differ. Each row's
    // gate keeps its own length, and a joint of the shorter length runs between the rows.
    for (int g = 0; g < gate_count; ++g) {
        std::vector<std::pair<std::string, Rect>> lines;
        for (size_t r = 0; r < rows.size(); ++r) {
            const DeviceRow& row = *rows[r];
            Coord bottom = row.kind == 'n' ? grid.nmos_bottom : grid.pmos_bottom;
            Coord length = nm(row.length);
            Rect line{gate_x[g] - length / 2, bottom - rules.poly_end, gate_x[g] + length / 2, bottom + nm(row.width) + rules.poly_end};
            if (!lines.empty() && lines.back().first == row.gate(g)) {
                Rect below = lines.back().second;
                Coord joint = std::min(below.width(), line.width());
                build.add(POLY, below);
                build.add(POLY, {gate_x[g] - joint / 2, below.y1 - rules.poly_end, gate_x[g] + joint / 2, line.y0 + rules.poly_end});
                lines.back().second = line;
            } else {
                lines.push_back({row.gate(g), line});
            }
        }
        for (auto& [net, line] : lines) {
            for (const auto& contact : stick.contacts) {
                if (contact.net != net) continue;
                Coord y = grid.track_y(contact.track);
                Rect pad = around(gate_x[g], y, rules.pad() / 2, rules.pad() / 2);
                Rect cut = around(gate_x[g], y, rules.contact / 2, rules.contact / 2);
                for (const auto& other : layout.shapes)
                    if (other.layer == ACTIV && gap(cut, other.rect) < rules.poly_contact_to_activ)
                        build.fail(contact.line, "the contact of " + net + " on track " + std::to_string(contact.track) + " is too close to Activ");
                line = {line.x0, std::min(line.y0, pad.y0), line.x1, std::max(line.y1, pad.y1)};
                build.add(POLY, pad);
                build.add(CONT, cut);
                Coord m1_half = rules.contact / 2 + rules.m1_end;
                build.add(METAL1, around(gate_x[g], y, m1_half, grid.pin_height / 2), net);
                build.terminal(net, {{gate_x[g], contact.track}});
            }
            build.add(POLY, line);
        }
    }
    for (const auto& contact : stick.contacts)
        if (!gate_spans.count(contact.net)) build.fail(contact.line, "no gate is driven by " + contact.net);

    // Pin bars
    for (const auto& pin : stick.pins) {
        if (pin.track <= 1 || pin.track >= grid.tracks() - 1 || pin.track == grid.vddh_track)
            build.fail(pin.line, "track " + std::to_string(pin.track) + " is kept for the rails and the VDDH strip");
        if (pin.first_column < 0 || pin.last_column >= sites)
            build.fail(pin.line, "the pin's columns lie outside the cell");
        Coord end = kit.rule("V1_a") / 2 + kit.rule("V1_c1");
        Coord y = grid.track_y(pin.track);
        Rect bar{grid.column_x(pin.first_column) - end, y - grid.pin_height / 2, grid.column_x(pin.last_column) + end, y + grid.pin_height / 2};
        build.add(METAL1, bar, pin.net);
        build.add(METAL1_PIN, bar, pin.net);
        std::vector<Node> nodes;
        for (int c = pin.first_column; c <= pin.last_column; ++c) nodes.push_back({grid.column_x(c), pin.track});
        build.terminal(pin.net, nodes);
    }

    // Route every signal net, ports first in their stick order
    Grid tracks;
    for (int c = 0; c < sites; ++c) tracks.columns.push_back(grid.column_x(c));
    for (int t = 0; t <= grid.tracks(); ++t) tracks.tracks.push_back(grid.track_y(t));
    std::vector<NetRequest> order;
    for (const auto& port : stick.ports)
        if (build.nets.count(port.name)) order.push_back(build.nets[port.name]);
    for (const auto& [name, request] : build.nets)
        if (!stick.port(name)) order.push_back(request);
    for (const auto& piece : route(stick.name, tracks, route_rules(grid, kit), build.metal, order)) {
        const char* layer = piece.plane == Plane::Metal1 ? METAL1 : piece.plane == Plane::Metal2 ? METAL2 : VIA1;
        layout.shapes.push_back({layer, piece.rect, piece.net});
    }

    // Supply pins and every port's label
    build.add(METAL1_PIN, {0, -grid.rail_width / 2, width, grid.rail_width / 2}, "VSS");
    build.add(METAL1_PIN, {0, height - grid.rail_width / 2, width, height + grid.rail_width / 2}, "VDD");
    build.add(METAL1_PIN, {0, strip_y - grid.vddh_width / 2, width, strip_y + grid.vddh_width / 2}, "VDDH");
    layout.labels.push_back({METAL1_TEXT, "VSS", width / 2, 0});
    layout.labels.push_back({METAL1_TEXT, "VDD", width / 2, height});
    layout.labels.push_back({METAL1_TEXT, "VDDH", width / 2, strip_y});

    // Tapless cells reach VDD and VSS through the row's taps, so the wells carry those names. Magic
    // reads a well's label only from the NWell drawing layer.
    layout.labels.push_back({NWELL, "VDD", width / 2, (grid.nwell_bottom + grid.pmos_bottom) / 2});
    layout.labels.push_back({SUBSTRATE_TEXT, "VSS", width / 2, grid.nwell_bottom / 2});
    for (const auto& pin : stick.pins) {
        Coord x = (grid.column_x(pin.first_column) + grid.column_x(pin.last_column)) / 2;
        layout.labels.push_back({METAL1_TEXT, pin.net, x, grid.track_y(pin.track)});
    }
    return layout;
}

}  // namespace hasp
