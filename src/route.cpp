#include "route.hpp"

#include <functional>
#include <limits>
#include <map>
#include <set>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#include <boost/graph/filtered_graph.hpp>
#include <boost/property_map/function_property_map.hpp>

namespace hasp {

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property,
                                    boost::property<boost::edge_index_t, int>>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;
using Edge = boost::graph_traits<Graph>::edge_descriptor;

// Costs per nm, so that a route stays on Metal1 where it can
constexpr double vertical_metal1_cost = 1.5;
constexpr double metal2_cost = 3.0;
constexpr double via_cost = 500.0;

struct Wiring {
    Graph graph;
    std::vector<Coord> xs;
    std::vector<double> weight;
    std::vector<std::vector<Piece>> pieces;  // drawn when the edge is used
    std::vector<bool> to_hub;
    std::vector<Vertex> hub_target;
    Vertex hub = 0;
    int tracks = 0;

    Vertex metal1(size_t x_index, int track) const { return x_index * tracks + track; }
};

Coord space(const RouteRules& rules, Plane plane, const Rect& a, const Rect& b) {
    if (plane == Plane::Metal2) return rules.m2_space;
    if (plane == Plane::Via1) return rules.via_space;
    auto narrow = [](const Rect& r) { return std::min(r.width(), r.height()); };
    bool wide = narrow(a) > rules.m1_wide_width || narrow(b) > rules.m1_wide_width;
    return wide ? rules.m1_wide_space : rules.m1_space;
}

bool clashes(const RouteRules& rules, const Piece& piece, const std::string& net, const std::vector<Piece>& placed) {
    for (const auto& other : placed) {
        if (other.plane != piece.plane || other.net == net) continue;
        if (gap(piece.rect, other.rect) < space(rules, piece.plane, piece.rect, other.rect)) return true;
    }
    return false;
}

Wiring build(const Grid& grid, const RouteRules& rules, const std::vector<NetRequest>& nets) {
    Wiring wiring;
    std::set<Coord> xs(grid.columns.begin(), grid.columns.end());
    for (const auto& net : nets)
        for (const auto& terminal : net.terminals)
            for (const auto& node : terminal) xs.insert(node.x);
    wiring.xs.assign(xs.begin(), xs.end());
    wiring.tracks = static_cast<int>(grid.tracks.size());

    size_t m1_count = wiring.xs.size() * wiring.tracks;
    size_t m2_count = grid.columns.size() * wiring.tracks;
    wiring.graph = Graph(m1_count + m2_count + 1);
    wiring.hub = m1_count + m2_count;
    auto metal2 = [&](size_t column, int track) -> Vertex { return m1_count + column * wiring.tracks + track; };

    auto add = [&](Vertex a, Vertex b, double cost, std::vector<Piece> drawn, bool hub_edge = false) {
        int index = static_cast<int>(wiring.weight.size());
        boost::add_edge(a, b, index, wiring.graph);
        wiring.weight.push_back(cost);
        wiring.pieces.push_back(std::move(drawn));
        wiring.to_hub.push_back(hub_edge);
        wiring.hub_target.push_back(hub_edge ? b : 0);
    };

    Coord half_wire = rules.wire_height / 2, half_m1 = rules.m1_width / 2, half_m2 = rules.m2_width / 2;
    Coord half_via = rules.via_size / 2;

    // Metal1 along tracks, and vertical runs at every x
    for (size_t i = 0; i < wiring.xs.size(); ++i) {
        for (int t = 0; t < wiring.tracks; ++t) {
            Coord x = wiring.xs[i], y = grid.tracks[t];
            if (i + 1 < wiring.xs.size()) {
                Coord next = wiring.xs[i + 1];
                add(wiring.metal1(i, t), wiring.metal1(i + 1, t), next - x,
                    {{Plane::Metal1, {x - half_m1, y - half_wire, next + half_m1, y + half_wire}, ""}});
            }
            if (t + 1 < wiring.tracks) {
                Coord above = grid.tracks[t + 1];
                add(wiring.metal1(i, t), wiring.metal1(i, t + 1), (above - y) * vertical_metal1_cost,
                    {{Plane::Metal1, {x - half_m1, y - half_wire, x + half_m1, above + half_wire}, ""}});
            }
            add(wiring.hub, wiring.metal1(i, t), 0.0, {}, true);
        }
    }

    // Metal2 along columns, Via1 at every crossing
    for (size_t c = 0; c < grid.columns.size(); ++c) {
        Coord x = grid.columns[c];
        size_t i = std::lower_bound(wiring.xs.begin(), wiring.xs.end(), x) - wiring.xs.begin();
        for (int t = 0; t < wiring.tracks; ++t) {
            Coord y = grid.tracks[t];
            if (t + 1 < wiring.tracks) {
                Coord above = grid.tracks[t + 1];
                add(metal2(c, t), metal2(c, t + 1), (above - y) * metal2_cost,
                    {{Plane::Metal2, {x - half_m2, y, x + half_m2, above}, ""}});
            }
            Coord m1_end = half_via + rules.m1_via_end, m2_end = half_via + rules.m2_via_end;
            add(wiring.metal1(i, t), metal2(c, t), via_cost,
                {{Plane::Via1, around(x, y, half_via, half_via), ""},
                 {Plane::Metal1, around(x, y, m1_end, half_wire), ""},
                 {Plane::Metal2, around(x, y, half_m2, m2_end), ""}});
        }
    }
    return wiring;
}

size_t x_index(const Wiring& wiring, Coord x) {
    return std::lower_bound(wiring.xs.begin(), wiring.xs.end(), x) - wiring.xs.begin();
}

}  // namespace

std::vector<Piece> route(const std::string& cell, const Grid& grid, const RouteRules& rules,
                         const std::vector<Piece>& obstacles, const std::vector<NetRequest>& nets) {
    Wiring wiring = build(grid, rules, nets);
    std::vector<Piece> placed = obstacles;
    std::vector<Piece> result;
    size_t edge_count = wiring.weight.size();
    auto index_map = boost::get(boost::edge_index, wiring.graph);

    for (const auto& net : nets) {
        if (net.terminals.size() < 2) continue;
        for (const auto& terminal : net.terminals)
            for (const auto& node : terminal)
                if (node.track < 0 || node.track >= wiring.tracks)
                    throw RouteError("cell " + cell + ": net " + net.name + " has a terminal off the track grid");

        std::vector<bool> blocked(edge_count, false);
        for (size_t e = 0; e < edge_count; ++e)
            for (const auto& piece : wiring.pieces[e])
                if (clashes(rules, piece, net.name, placed)) blocked[e] = true;

        std::set<Vertex> tree;
        for (const auto& node : net.terminals[0]) tree.insert(wiring.metal1(x_index(wiring, node.x), node.track));
        std::vector<bool> joined(net.terminals.size(), false);
        joined[0] = true;

        auto reached = [&](size_t k) {
            for (const auto& node : net.terminals[k])
                if (tree.count(wiring.metal1(x_index(wiring, node.x), node.track))) return true;
            return false;
        };

        while (true) {
            for (size_t k = 0; k < net.terminals.size(); ++k) joined[k] = joined[k] || reached(k);
            if (std::all_of(joined.begin(), joined.end(), [](bool j) { return j; })) break;

            auto usable = [&](const Edge& edge) {
                int e = index_map[edge];
                if (wiring.to_hub[e]) return tree.count(wiring.hub_target[e]) > 0;
                return !blocked[e];
            };
            boost::filtered_graph<Graph, std::function<bool(const Edge&)>> open(wiring.graph, usable);

            std::vector<Vertex> previous(boost::num_vertices(wiring.graph));
            std::vector<double> distance(boost::num_vertices(wiring.graph));
            auto weights = boost::make_function_property_map<Edge>(
                [&](const Edge& edge) { return wiring.weight[index_map[edge]]; });
            boost::dijkstra_shortest_paths(
                open, wiring.hub,
                boost::predecessor_map(previous.data()).distance_map(distance.data()).weight_map(weights));

            // Nearest terminal not yet joined
            double best = std::numeric_limits<double>::max();
            Vertex target = wiring.hub;
            size_t target_terminal = 0;
            for (size_t k = 0; k < net.terminals.size(); ++k) {
                if (joined[k]) continue;
                for (const auto& node : net.terminals[k]) {
                    Vertex v = wiring.metal1(x_index(wiring, node.x), node.track);
                    if (distance[v] < best) best = distance[v], target = v, target_terminal = k;
                }
            }
            if (target == wiring.hub || best >= std::numeric_limits<double>::max() / 2)
                throw RouteError("cell " + cell + ": net " + net.name + " cannot be routed");

            // Walk back to the tree and draw the path
            std::vector<Vertex> path{target};
            while (previous[path.back()] != wiring.hub && previous[path.back()] != path.back())
                path.push_back(previous[path.back()]);
            for (size_t step = 0; step + 1 < path.size(); ++step) {
                double cheapest = std::numeric_limits<double>::max();
                int used = -1;
                for (auto [edge, end] = boost::out_edges(path[step + 1], wiring.graph); edge != end; ++edge) {
                    if (boost::target(*edge, wiring.graph) != path[step]) continue;
                    int e = index_map[*edge];
                    if (!blocked[e] && !wiring.to_hub[e] && wiring.weight[e] < cheapest) cheapest = wiring.weight[e], used = e;
                }
                if (used < 0) throw RouteError("cell " + cell + ": net " + net.name + " lost its path");
                for (auto piece : wiring.pieces[used]) {
                    piece.net = net.name;
                    placed.push_back(piece);
                    result.push_back(piece);
                }
            }
            size_t metal1_count = wiring.xs.size() * wiring.tracks;
            for (Vertex v : path)
                if (v < metal1_count) tree.insert(v);
            for (const auto& node : net.terminals[target_terminal])
                tree.insert(wiring.metal1(x_index(wiring, node.x), node.track));
            joined[target_terminal] = true;
        }
    }
    return result;
}

}  // namespace hasp
