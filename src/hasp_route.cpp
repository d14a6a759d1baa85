// hasp-route: route nets given as text on the track grid, and print the drawn pieces
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

#include "cell.hpp"

using namespace hasp;

namespace {

[[noreturn]] void fail(const std::string& path, int line, const std::string& message) {
    throw InputError(path + ":" + std::to_string(line) + ": " + message);
}

Coord length(const std::string& path, int line, const std::string& word) {
    if (auto value = parse_number(word)) return nm(*value);
    fail(path, line, "expected a length in um, found '" + word + "'");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: hasp-route PROBLEM\n";
        return 2;
    }
    std::string path = argv[1];
    try {
        // Same rules as hasp-compile: the kit's table and the template's wire height
        const char* pdk_root = std::getenv("PDK_ROOT");
        RouteRules rules = route_rules(read_template(DEFAULT_TEMPLATE), read_kit(pdk_root ? pdk_root : "", DEFAULT_KIT));

        std::ifstream input(path);
        if (!input) throw InputError(path + ": cannot read the file");
        std::string cell = "unnamed", text;
        Grid grid;
        std::vector<Piece> obstacles;
        std::vector<NetRequest> nets;
        for (int line = 1; std::getline(input, text); ++line) {
            if (auto hash = text.find('#'); hash != std::string::npos) text.erase(hash);
            std::istringstream split(text);
            std::vector<std::string> words;
            for (std::string word; split >> word;) words.push_back(word);
            if (words.empty()) continue;
            if (words[0] == "cell" && words.size() == 2) {
                cell = words[1];
            } else if (words[0] == "columns" && words.size() > 1) {
                for (size_t i = 1; i < words.size(); ++i) grid.columns.push_back(length(path, line, words[i]));
            } else if (words[0] == "tracks" && words.size() == 3) {
                int count = static_cast<int>(length(path, line, words[1]) / 1000);
                Coord pitch = length(path, line, words[2]);
                for (int t = 0; t < count; ++t) grid.tracks.push_back(t * pitch);
            } else if (words[0] == "obstacle" && words.size() == 7 && (words[1] == "Metal1" || words[1] == "Metal2")) {
                Rect r{length(path, line, words[2]), length(path, line, words[3]), length(path, line, words[4]), length(path, line, words[5])};
                obstacles.push_back({words[1] == "Metal1" ? Plane::Metal1 : Plane::Metal2, r, words[6]});
            } else if (words[0] == "net" && words.size() >= 3) {
                NetRequest net{words[1], {}};
                for (size_t i = 2; i < words.size(); ++i) {
                    auto colon = words[i].find(':');
                    if (colon == std::string::npos) fail(path, line, "a terminal is written X:TRACK");
                    Coord x = length(path, line, words[i].substr(0, colon));
                    int track = static_cast<int>(length(path, line, words[i].substr(colon + 1)) / 1000);
                    net.terminals.push_back({{x, track}});
                }
                nets.push_back(net);
            } else {
                fail(path, line, "cannot read '" + text + "'");
            }
        }
        if (grid.columns.empty() || grid.tracks.empty()) throw InputError(path + ": no columns or tracks");
        for (const auto& piece : route(cell, grid, rules, obstacles, nets)) {
            const char* plane = piece.plane == Plane::Metal1 ? "Metal1" : piece.plane == Plane::Metal2 ? "Metal2" : "Via1";
            std::cout << piece.net << " " << plane << " " << um(piece.rect.x0) << " " << um(piece.rect.y0) << " "
                      << um(piece.rect.x1) << " " << um(piece.rect.y1) << "\n";
        }
    } catch (const std::exception& error) {
        std::cerr << "hasp-route: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
