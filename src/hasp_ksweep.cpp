// hasp-ksweep: k, the ratio of least average delay and sqrt(k) for each device and supply pairing
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "corner.hpp"
#include "count.hpp"
#include "kit.hpp"
#include "ksweep.hpp"
#include "spice.hpp"
#include "template.hpp"

namespace {

using namespace hasp;
namespace fs = std::filesystem;

void usage() {
    std::cerr << "usage: hasp-ksweep [--jobs N] [--pairing NAME]... [--limits FILE --corner NAME] [--dir DIR]\n"
                 "                   [--netlist FILE] [--cell NAME] [--first RATIO --points N] [--kit NAME]\n"
                 "                   [--pdk-root DIR]\n"
                 "       hasp-ksweep --table FILE\n"
                 "Under signoff the corner and the cell's netlist come from SIGNOFF_HEADER, SIGNOFF_NETLIST,\n"
                 "SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_VDDH. --limits takes the corner from a\n"
                 "sign-off limits file instead, and the cell is then measured only when --netlist is given.\n"
                 "--first and --points replace the chosen pairings' own sweeps.\n";
}

struct Found {
    bool ok = true;
    double k = 0, least_average = 0;
};

// Both finders run even when one fails, so the message lists every miss
Found find(const std::vector<SweepPoint>& points, const std::string& where) {
    Found found;
    try {
        found.k = equal_delay_ratio(points);
    } catch (const SweepError& error) {
        std::cerr << "hasp-ksweep: " << where << ": k: " << error.what() << "\n";
        found.ok = false;
    }
    try {
        found.least_average = least_average_ratio(points);
    } catch (const SweepError& error) {
        std::cerr << "hasp-ksweep: " << where << ": least average delay: " << error.what() << "\n";
        found.ok = false;
    }
    return found;
}

void print(const std::string& name, double value) {
    std::ostringstream line;
    line.precision(5);
    line << name << " = " << value << "\n";
    std::cout << line.str();
}

int from_table(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw InputError(path + ": cannot read the file");
    Found found = find(read_sweep(input, path), path);
    if (!found.ok) return 1;
    print("k", found.k);
    print("sqrt_k", std::sqrt(found.k));
    print("ratio_min_avg", found.least_average);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::string limits, corner_name, folder, table, netlist, cell_name = "hs_inv_1", kit_name = DEFAULT_KIT;
    std::string pdk_root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    std::vector<std::string> chosen;
    int jobs = 2, point_count = 0;
    double first_ratio = 0;

    try {
        for (int i = 1; i < argc; ++i) {
            std::string word = argv[i];
            if (i + 1 >= argc) {
                usage();
                return 2;
            }
            std::string value = argv[++i];
            if (word == "--jobs") jobs = count(value, "--jobs", 1, MOST_JOBS);
            else if (word == "--pairing") chosen.push_back(value);
            else if (word == "--limits") limits = value;
            else if (word == "--corner") corner_name = value;
            else if (word == "--dir") folder = value;
            else if (word == "--table") table = value;
            else if (word == "--netlist") netlist = value;
            else if (word == "--cell") cell_name = value;
            else if (word == "--first") first_ratio = positive_number(value, "--first");
            else if (word == "--points") point_count = static_cast<int>(positive_number(value, "--points"));
            else if (word == "--kit") kit_name = value;
            else if (word == "--pdk-root") pdk_root = value;
            else {
                usage();
                return 2;
            }
        }
        if (!table.empty()) return from_table(table);

        // Corner, header and work folder
        Kit kit = read_kit(pdk_root, kit_name);
        if (folder.empty()) folder = signoff_variable("SIGNOFF_DIR");
        fs::create_directories(folder);
        BenchCorner bench = bench_corner(limits, corner_name, netlist, folder, kit.root);
        std::string header = bench.header;
        netlist = bench.netlist;
        corner_name = bench.name;
        SweepSupplies supplies{bench.vdd, bench.vddh};

        std::vector<Pairing> sweep;
        if (chosen.empty()) sweep = pairings();
        for (const auto& name : chosen) sweep.push_back(find_pairing(name));
        if ((first_ratio > 0) != (point_count > 0)) throw InputError("--first and --points go together");
        if (first_ratio > 0) {
            for (auto& pairing : sweep) {
                pairing.first_ratio = first_ratio;
                pairing.points = point_count;
            }
        }

        // One deck per pairing and ratio, all run together
        std::vector<SpiceJob> decks;
        std::vector<std::vector<double>> ratios;
        for (const auto& pairing : sweep) {
            ratios.push_back(sweep_ratios(pairing));
            for (size_t i = 0; i < ratios.back().size(); ++i) {
                std::ostringstream title;
                title.precision(5);
                title << "k sweep " << pairing.name << " at P/N " << ratios.back()[i] << ", corner " << corner_name;
                fs::path deck = fs::path(folder) / "decks" / (pairing.name + "_" + std::to_string(i) + ".sp");
                decks.push_back({deck.string(), sweep_deck(pairing, ratios.back()[i], supplies, header, title.str()),
                                 {"tpr", "tpf"}, title.str()});
            }
        }

        // The cell itself in the thin pairing's bench, to place it against k
        const Pairing& thin = find_pairing("lv_vdd");
        bool with_cell = !netlist.empty() &&
                         std::any_of(sweep.begin(), sweep.end(), [&](const Pairing& pairing) { return pairing.name == thin.name; });
        if (with_cell) {
            std::string title = "k sweep bench with " + cell_name + " as the stage, corner " + corner_name;
            fs::path deck = fs::path(folder) / "decks" / (cell_name + ".sp");
            SweepCell cell{cell_name, fs::absolute(netlist).string()};
            decks.push_back({deck.string(), sweep_deck(thin, 0, supplies, header, title, cell), {"tpr", "tpf"}, title});
        }

        auto measured = run_spice(decks, jobs, (fs::path(folder) / "run").string(), kit.root);

        // Figures per pairing; the sweep itself is kept beside the decks
        bool ok = true;
        size_t next = 0;
        for (size_t p = 0; p < sweep.size(); ++p) {
            std::vector<SweepPoint> points;
            for (double ratio : ratios[p]) {
                const auto& values = measured[next++];
                points.push_back({ratio, values.at("tpr") * 1e12, values.at("tpf") * 1e12});
            }
            std::ofstream(fs::path(folder) / (sweep[p].name + ".txt")) << write_sweep(points);

            Found found = find(points, sweep[p].name + " at " + corner_name);
            if (!found.ok) {
                ok = false;
                continue;
            }
            print("k_" + sweep[p].name, found.k);
            print("sqrt_k_" + sweep[p].name, std::sqrt(found.k));
            print("ratio_min_avg_" + sweep[p].name, found.least_average);
        }
        if (with_cell) {
            const auto& values = measured.back();
            print(cell_name + "_rise_over_fall", values.at("tpr") / values.at("tpf"));
        }
        return ok ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "hasp-ksweep: " << (corner_name.empty() ? "" : corner_name + ": ") << error.what() << "\n";
        return 1;
    }
}
