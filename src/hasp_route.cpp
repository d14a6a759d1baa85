// hasp-route: route nets given as text on the track grid, and print the drawn pieces
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include "cell.hpp"
#include "count.hpp"

using namespace hasp;

namespace {

// A cell is 18 tracks tall and a few dozen columns wide. The bounds stop a mistyped count before
// it builds a graph of millions of nodes (10^7 tracks took half a minute); 100 tracks by 1000
// columns route in a few seconds.
constexpr int MOST_TRACKS = 100;
constexpr size_t MOST_COLUMNS = 1000;

// Every length stays within 1 mm, so that sums of them in nm fit a Coord
constexpr double MOST_UM = 1000;

void usage(std::ostream& out) {
    out << "usage: hasp-route PROBLEM\n"
           "Routes the nets of PROBLEM on its Metal1 and Metal2 tracks and prints the drawn pieces. PROBLEM\n"
           "holds a statement a line, with lengths in um on the 1 nm grid and # for comments:\n"
           "  cell NAME\n"
           "  columns X...               x of the vertical Metal2 tracks, at most "
        << MOST_COLUMNS << " in all\n"
        << "  tracks COUNT PITCH         COUNT tracks from y = 0, COUNT a whole number from 1 to " << MOST_TRACKS << "\n"
        << "  obstacle Metal1|Metal2 X0 Y0 X1 Y1 NET\n"
           "  net NAME X:TRACK...        TRACK a whole track index below COUNT\n";
}

struct Reader {
    std::string path;
    int line = 0;

    [[noreturn]] void fail(const std::string& message) const {
        throw InputError(path + ":" + std::to_string(line) + ": " + message);
    }

    Coord length(const std::string& word) const {
        auto value = parse_number(word);
        if (!value) fail("expected a length in um, found '" + word + "'");
        if (std::fabs(*value) > MOST_UM) fail("length " + word + " um is more than " + std::to_string(static_cast<int>(MOST_UM)) + " um from 0");
        double nanometres = *value * 1000;
        if (std::fabs(nanometres - std::round(nanometres)) > 1e-6) fail("length " + word + " um is off the 1 nm grid");
        return nm(*value);
    }

    int whole(const std::string& word, const std::string& what, int least, int most) const {
        try {
            return count(word, what, least, most);
        } catch (const InputError& error) {
            fail(error.what());
        }
    }
};

struct Terminal {
    int line;
    std::string text;
    int track;
};

}  // namespace

int main(int argc, char** argv) {
    for (int i = 1; i < argc; ++i)
        if (std::strcmp(argv[i], "--help") == 0 || std::strcmp(argv[i], "-h") == 0) {
            usage(std::cout);
            return 0;
        }
    for (int i = 1; i < argc; ++i)
        if (argv[i][0] == '-') {
            std::cerr << "hasp-route: unknown option '" << argv[i] << "'\n";
            usage(std::cerr);
            return 2;
        }
    if (argc != 2) {
        usage(std::cerr);
        return 2;
    }
    std::string path = argv[1];
    try {
        // Same rules as hasp-compile: the kit's table and the template's wire height
        const char* pdk_root = std::getenv("PDK_ROOT");
        Kit kit = read_kit(pdk_root ? pdk_root : "", DEFAULT_KIT);
        RouteRules rules = route_rules(read_template(DEFAULT_TEMPLATE, kit.grid), kit);

        std::ifstream input(path);
        if (!input) throw InputError(path + ": cannot read the file");
        Reader reader{path};
        std::string cell = "unnamed", text;
        int cell_line = 0, tracks_line = 0;
        Grid grid;
        std::vector<Piece> obstacles;
        std::vector<NetRequest> nets;
        std::map<std::string, int> net_lines;
        std::vector<Terminal> terminals;
        while (std::getline(input, text)) {
            ++reader.line;
            if (auto hash = text.find('#'); hash != std::string::npos) text.erase(hash);
            std::istringstream split(text);
            std::vector<std::string> words;
            for (std::string word; split >> word;) words.push_back(word);
            if (words.empty()) continue;

            if (words[0] == "cell" && words.size() == 2) {
                if (cell_line) reader.fail("a second cell line (the first is line " + std::to_string(cell_line) + ")");
                cell = words[1];
                cell_line = reader.line;
            } else if (words[0] == "columns" && words.size() > 1) {
                for (size_t i = 1; i < words.size(); ++i) grid.columns.push_back(reader.length(words[i]));
                if (grid.columns.size() > MOST_COLUMNS) reader.fail("more than " + std::to_string(MOST_COLUMNS) + " columns");
            } else if (words[0] == "tracks" && words.size() == 3) {
                if (tracks_line) reader.fail("a second tracks line (the first is line " + std::to_string(tracks_line) + ")");
                tracks_line = reader.line;
                int track_count = reader.whole(words[1], "the track count", 1, MOST_TRACKS);
                Coord pitch = reader.length(words[2]);
                if (pitch <= 0) reader.fail("the track pitch is " + words[2] + " um, which is not a positive length");
                if (static_cast<double>(pitch) * (track_count - 1) > MOST_UM * 1000)
                    reader.fail(words[1] + " tracks at " + words[2] + " um reach more than " + std::to_string(static_cast<int>(MOST_UM)) + " um");
                for (int t = 0; t < track_count; ++t) grid.tracks.push_back(t * pitch);
            } else if (words[0] == "obstacle" && words.size() == 7 && (words[1] == "Metal1" || words[1] == "Metal2")) {
                Rect r{reader.length(words[2]), reader.length(words[3]), reader.length(words[4]), reader.length(words[5])};
                if (r.empty()) reader.fail("the obstacle " + words[2] + " " + words[3] + " " + words[4] + " " + words[5] +
                                           " is empty: its second corner must lie above and right of its first");
                obstacles.push_back({words[1] == "Metal1" ? Plane::Metal1 : Plane::Metal2, r, words[6]});
            } else if (words[0] == "net" && words.size() >= 3) {
                if (auto [first, added] = net_lines.emplace(words[1], reader.line); !added)
                    reader.fail("net " + words[1] + " is given twice (first on line " + std::to_string(first->second) + ")");
                NetRequest net{words[1], {}};
                for (size_t i = 2; i < words.size(); ++i) {
                    auto colon = words[i].find(':');
                    if (colon == std::string::npos) reader.fail("a terminal is written X:TRACK");
                    Coord x = reader.length(words[i].substr(0, colon));
                    int track = reader.whole(words[i].substr(colon + 1), "the track of terminal " + words[i], 0, MOST_TRACKS - 1);
                    net.terminals.push_back({{x, track}});
                    terminals.push_back({reader.line, words[i], track});
                }
                nets.push_back(net);
            } else {
                reader.fail("cannot read '" + text + "'");
            }
        }
        if (grid.columns.empty() || grid.tracks.empty()) throw InputError(path + ": no columns or tracks");

        // Terminals may come before the tracks line, so their range is checked once the file is read
        for (const auto& terminal : terminals)
            if (terminal.track >= static_cast<int>(grid.tracks.size()))
                throw InputError(path + ":" + std::to_string(terminal.line) + ": terminal " + terminal.text + " is on track " +
                                 std::to_string(terminal.track) + ", past the " + std::to_string(grid.tracks.size()) +
                                 " tracks of line " + std::to_string(tracks_line));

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
