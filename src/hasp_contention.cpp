// hasp-contention: the lowest VDD at which a level shifter's latch still switches both ways
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include "contention.hpp"
#include "corner.hpp"
#include "kit.hpp"
#include "spice.hpp"
#include "template.hpp"

namespace {

using namespace hasp;
namespace fs = std::filesystem;

void usage() {
    std::cerr << "usage: hasp-contention [--jobs N] [--steps-per-run N] [--max-step TIME] [--cell NAME] [--dir DIR]\n"
                 "                       [--limits FILE --corner NAME --netlist FILE] [--kit NAME] [--pdk-root DIR]\n"
                 "       hasp-contention --table FILE\n"
                 "Under signoff the corner and the cell's netlist come from SIGNOFF_HEADER, SIGNOFF_NETLIST,\n"
                 "SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_VDDH. --limits takes the corner from a\n"
                 "sign-off limits file instead. --table finds the flip voltage in a sweep that was kept.\n";
}

int whole(const std::string& text, const std::string& what) {
    double value = positive_number(text, what);
    if (value != std::floor(value)) throw InputError(what + " is '" + text + "', not a whole number");
    return static_cast<int>(value);
}

// lsup_1_flip_vdd for hs_lsup_1
std::string figure_prefix(const std::string& cell) { return cell.rfind("hs_", 0) == 0 ? cell.substr(3) : cell; }

void print(const std::string& cell, const Flip& flip) {
    std::ostringstream note, line;
    note.setf(std::ios::fixed);
    note.precision(2);
    note << "hasp-contention: " << cell << " switches both ways down to " << flip.vdd << " V; " << flip.next << "\n";
    std::cerr << note.str();
    line.setf(std::ios::fixed);
    line.precision(2);
    line << figure_prefix(cell) << "_flip_vdd = " << flip.vdd << "\n";
    line.precision(1);
    line << figure_prefix(cell) << "_flip_ns = " << flip.delay_ns << "\n";
    std::cout << line.str();
}

}  // namespace

int main(int argc, char** argv) {
    std::string limits, corner_name, folder, table, netlist, cell = "hs_lsup_1", kit_name = DEFAULT_KIT, max_step = CONTENTION_MAX_STEP;
    std::string pdk_root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    int jobs = 1, steps_per_run = 8;

    try {
        for (int i = 1; i < argc; ++i) {
            std::string word = argv[i];
            if (i + 1 >= argc) {
                usage();
                return 2;
            }
            std::string value = argv[++i];
            if (word == "--jobs") jobs = whole(value, "--jobs");
            else if (word == "--steps-per-run") steps_per_run = whole(value, "--steps-per-run");
            else if (word == "--max-step") max_step = value;
            else if (word == "--cell") cell = value;
            else if (word == "--dir") folder = value;
            else if (word == "--table") table = value;
            else if (word == "--limits") limits = value;
            else if (word == "--corner") corner_name = value;
            else if (word == "--netlist") netlist = value;
            else if (word == "--kit") kit_name = value;
            else if (word == "--pdk-root") pdk_root = value;
            else {
                usage();
                return 2;
            }
        }

        if (!table.empty()) {
            std::ifstream input(table);
            if (!input) throw InputError(table + ": cannot read the file");
            print(cell, find_flip(read_table(input, table)));
            return 0;
        }

        // Corner, header and work folder
        Sweep sweep;
        std::string header;
        Kit kit = read_kit(pdk_root, kit_name);
        if (folder.empty()) folder = signoff_variable("SIGNOFF_DIR");
        fs::create_directories(folder);
        if (!limits.empty()) {
            if (corner_name.empty() || netlist.empty()) throw InputError("--limits needs --corner and --netlist");
            Corner corner = find_corner(read_corners(limits), corner_name);
            sweep.start_vdd = corner.vdd;
            sweep.vddh = corner.supply("VDDH");
            header = (fs::absolute(folder) / "header.spice").string();
            std::ofstream(header) << model_header(kit.root, corner);
        } else {
            header = signoff_variable("SIGNOFF_HEADER");
            netlist = signoff_variable("SIGNOFF_NETLIST");
            corner_name = signoff_variable("SIGNOFF_CORNER");
            sweep.start_vdd = positive_number(signoff_variable("SIGNOFF_VDD"), "SIGNOFF_VDD");
            sweep.vddh = positive_number(signoff_variable("SIGNOFF_VDDH"), "SIGNOFF_VDDH");
        }
        sweep.corner = corner_name;
        if (!fs::is_regular_file(header)) throw InputError(header + ": no such header");
        if (!fs::is_regular_file(netlist)) throw InputError(netlist + ": no such netlist");

        // Runs of consecutive steps, jobs of them at a time, until a step fails or the lower end is reached
        std::vector<double> steps = sweep_steps(sweep.start_vdd, sweep.lower_end);
        size_t next = 0;
        for (int round = 0; next < steps.size() && !sweep_done(sweep); ++round) {
            std::vector<SpiceJob> decks;
            std::vector<std::vector<double>> runs;
            for (int j = 0; j < jobs && next < steps.size(); ++j) {
                size_t count = std::min(steps.size() - next, static_cast<size_t>(steps_per_run));
                runs.emplace_back(steps.begin() + next, steps.begin() + next + count);
                next += count;

                std::ostringstream title;
                title << "Generated by hasp-contention: " << cell << " from VDD = " << runs.back().front() << " to "
                      << runs.back().back() << " V, corner " << corner_name;
                ContentionDeck settings{title.str(), fs::absolute(header).string(), fs::absolute(netlist).string(), cell,
                                        sweep.start_vdd, sweep.vddh, runs.back(), max_step};
                std::vector<std::string> expected;
                for (size_t s = 0; s < count; ++s)
                    for (const auto& name : step_names(s)) expected.push_back(name);
                fs::path deck = fs::path(folder) / "decks" / ("round" + std::to_string(round) + "_run" + std::to_string(j) + ".sp");
                decks.push_back({deck.string(), contention_deck(settings), expected, title.str()});
            }

            auto measured = run_spice(decks, jobs, (fs::path(folder) / "run").string(), kit.root);
            for (size_t r = 0; r < runs.size(); ++r)
                for (size_t s = 0; s < runs[r].size(); ++s)
                    for (Edge edge : {Edge::rise, Edge::fall}) sweep.switches.push_back(read_switch(measured[r], s, runs[r][s], edge));
        }

        // The kept table is read back, so a run and a --table check take the same path
        fs::path kept = fs::path(folder) / "contention.txt";
        std::ofstream(kept) << write_table(sweep, "Generated by hasp-contention for " + cell + " at corner " + corner_name);
        std::ifstream input(kept);
        print(cell, find_flip(read_table(input, kept.string())));
        return 0;
    } catch (const std::exception& error) {
        std::string message = error.what();
        bool named = corner_name.empty() || message.find(corner_name) != std::string::npos;
        std::cerr << "hasp-contention: " << (named ? "" : corner_name + ": ") << message << "\n";
        return 1;
    }
}
