// hasp-char: Liberty at every corner from the netlists that signoff extract writes
#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

#include "count.hpp"
#include "kit.hpp"
#include "liberty.hpp"
#include "template.hpp"

namespace {

using namespace hasp;
namespace fs = std::filesystem;

void usage(std::ostream& out) {
    out << "usage: hasp-char [--limits FILE] [--netlists DIR] [--lef DIR] [--out DIR] [--work DIR] [--jobs N]\n"
           "                 [--corner NAME]... [--slews LIST] [--loads LIST] [--max-step TIME] [--print-step TIME]\n"
           "                 [--settle NS] [--probe NS] [--kit NAME] [--pdk-root DIR] STICK...\n"
           "--jobs takes a whole number of ngspice runs at once, from 1 to "
        << MOST_JOBS << ".\n";
}

std::vector<double> number_list(const std::string& text, const std::string& option) {
    std::vector<double> values;
    std::istringstream items(text);
    for (std::string item; std::getline(items, item, ',');) {
        auto value = parse_number(item);
        if (!value || *value <= 0) throw InputError(option + " is '" + text + "', not a list of positive numbers");
        values.push_back(*value);
    }
    if (values.empty()) throw InputError(option + " is empty");
    return values;
}

std::string spice_time(const std::string& text, const std::string& option) {
    if (!spice_number(text) || std::strtod(text.c_str(), nullptr) <= 0)
        throw InputError(option + " is '" + text + "', not a positive time as ngspice writes it (50p)");
    return text;
}

// Cell area from the SIZE line of its LEF
double lef_area(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw InputError(path + ": cannot read the file");
    for (std::string line; std::getline(input, line);) {
        std::istringstream words(line);
        std::string keyword, by, end;
        double width = 0, height = 0;
        if (words >> keyword && keyword == "SIZE") {
            if (!(words >> width >> by >> height >> end) || by != "BY" || end != ";" || width <= 0 || height <= 0)
                throw InputError(path + ": cannot read the SIZE line");
            return width * height;
        }
    }
    throw InputError(path + ": no SIZE line");
}

}  // namespace

int main(int argc, char** argv) {
    std::string limits = "signoff/hasp.limits.toml", netlists = "build/extracted", lef_folder = "build/views/lef";
    std::string out_folder = "build/views/lib", work = "build/char", kit_name = DEFAULT_KIT;
    std::string pdk_root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    int jobs = static_cast<int>(std::thread::hardware_concurrency());
    std::vector<std::string> only_corners, sticks;
    CharSettings settings;

    try {
        for (int i = 1; i < argc; ++i) {
            std::string word = argv[i];
            if (word == "--help" || word == "-h") {
                usage(std::cout);
                return 0;
            }
            auto value = [&]() -> std::string {
                if (i + 1 >= argc) {
                    std::cerr << "hasp-char: " << word << " needs a value\n";
                    usage(std::cerr);
                    std::exit(2);
                }
                return argv[++i];
            };
            if (word == "--limits") limits = value();
            else if (word == "--netlists") netlists = value();
            else if (word == "--lef") lef_folder = value();
            else if (word == "--out") out_folder = value();
            else if (word == "--work") work = value();
            else if (word == "--jobs") jobs = count(value(), "--jobs", 1, MOST_JOBS);
            else if (word == "--corner") only_corners.push_back(value());
            else if (word == "--slews") settings.axes.slews_ns = number_list(value(), "--slews");
            else if (word == "--loads") settings.axes.loads_pf = number_list(value(), "--loads");
            else if (word == "--max-step") settings.max_step = spice_time(value(), "--max-step");
            else if (word == "--print-step") settings.print_step = spice_time(value(), "--print-step");
            else if (word == "--settle") settings.settle_ns = positive_number(value(), "--settle");
            else if (word == "--probe") settings.probe_ns = positive_number(value(), "--probe");
            else if (word == "--kit") kit_name = value();
            else if (word == "--pdk-root") pdk_root = value();
            else if (!word.empty() && word[0] != '-') sticks.push_back(word);
            else {
                std::cerr << "hasp-char: unknown option '" << word << "'\n";
                usage(std::cerr);
                return 2;
            }
        }
        if (sticks.empty()) {
            usage(std::cerr);
            return 2;
        }
        jobs = std::clamp(jobs, 1, MOST_JOBS);  // the default, one per core
        auto& axes = settings.axes;
        axes.capacitance_slew = std::min(axes.capacitance_slew, axes.slews_ns.size() - 1);
        axes.capacitance_load = std::min(axes.capacitance_load, axes.loads_pf.size() - 1);

        Kit kit = read_kit(pdk_root, kit_name);
        const std::vector<Corner> library_corners = read_corners(limits);
        std::vector<Corner> corners = library_corners;
        if (!only_corners.empty()) {
            std::vector<Corner> chosen;
            for (const auto& name : only_corners) chosen.push_back(find_corner(library_corners, name));
            corners = chosen;
        }

        // Cells and their extracted netlists
        std::vector<CellSource> sources;
        std::vector<double> areas;
        std::string extracted_names;
        for (const auto& path : sticks) {
            CellSource source{read_stick(path, kit.grid), ""};
            std::string extracted = (fs::path(netlists) / (source.stick.name + ".spice")).string();
            std::ifstream input(extracted);
            if (!input) throw InputError(extracted + ": no extracted netlist; run signoff extract on " + source.stick.name);
            std::stringstream text;
            text << input.rdbuf();
            check_netlist(text.str(), extracted, source.stick, device_parameters(kit.root, drawn_models(source.stick)));
            source.netlist = (fs::path(work) / "netlists" / (source.stick.name + ".spice")).string();
            fs::create_directories(fs::path(source.netlist).parent_path());
            std::ofstream(source.netlist) << merge_capacitors(text.str(), extracted);
            extracted_names += (extracted_names.empty() ? "" : ", ") + extracted;
            areas.push_back(lef_area((fs::path(lef_folder) / (source.stick.name + ".lef")).string()));
            sources.push_back(std::move(source));
        }

        // Settling probes first, since they set each arc's window in the table decks
        std::string decks = (fs::path(work) / "decks").string(), runs = (fs::path(work) / "run").string();
        auto start = std::chrono::steady_clock::now();
        std::vector<ProbePlan> probes;
        std::vector<SpiceJob> probe_jobs;
        for (const auto& corner : corners)
            for (const auto& source : sources) {
                probes.push_back(plan_probe(source, corner, settings, kit.root, decks));
                probe_jobs.insert(probe_jobs.end(), probes.back().jobs.begin(), probes.back().jobs.end());
            }
        auto probe_results = run_spice(probe_jobs, jobs, runs, kit.root);

        // Every table and leakage deck of every cell and corner in one pool
        std::vector<CellPlan> plans;
        std::vector<SpiceJob> all_jobs;
        size_t next_probe = 0;
        for (const auto& probe : probes) {
            std::vector<Measurements> own(probe_results.begin() + next_probe, probe_results.begin() + next_probe + probe.jobs.size());
            next_probe += probe.jobs.size();
            std::vector<double> windows;
            for (double settling : settling_times(probe, settings, own)) windows.push_back(settle_window(settling, settings));
            plans.push_back(plan_cell(*probe.source, *probe.corner, settings, kit.root, decks, windows));
            all_jobs.insert(all_jobs.end(), plans.back().jobs.begin(), plans.back().jobs.end());
        }
        auto results = run_spice(all_jobs, jobs, runs, kit.root);
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        // Every cell at every corner, then each output's max_capacitance over the corners
        std::vector<std::vector<LibertyCell>> libraries;
        size_t next = 0, plan_index = 0;
        for (size_t k = 0; k < corners.size(); ++k) {
            std::vector<LibertyCell> cells;
            for (size_t c = 0; c < sources.size(); ++c, ++plan_index) {
                const CellPlan& plan = plans[plan_index];
                std::vector<Measurements> own(results.begin() + next, results.begin() + next + plan.jobs.size());
                next += plan.jobs.size();
                cells.push_back({&sources[c].stick, areas[c], assemble(plan, settings, own), {}});
            }
            libraries.push_back(std::move(cells));
        }
        std::string corner_names;
        for (const auto& corner : corners) corner_names += (corner_names.empty() ? "" : ", ") + corner.name;
        for (size_t c = 0; c < sources.size(); ++c)
            for (const auto& output : sources[c].stick.outputs()) {
                std::vector<Table> transitions;
                for (const auto& cells : libraries)
                    for (size_t a = 0; a < cells[c].result.arcs.size(); ++a)
                        if (cells[c].result.arcs[a].output == output) {
                            transitions.push_back(cells[c].result.tables.at(a).rise_transition);
                            transitions.push_back(cells[c].result.tables.at(a).fall_transition);
                        }
                // A constant output has no arc, so the table's range is all there is to go by
                double limit = transitions.empty() ? settings.axes.loads_pf.back()
                                                   : max_capacitance(transitions, settings.axes, sources[c].stick.name + "/" + output);
                for (auto& cells : libraries) cells[c].max_capacitance_pf[output] = limit;
                if (limit <= settings.axes.loads_pf.front())
                    std::cout << "hasp-char: " << sources[c].stick.name << "/" << output << " leaves the input slews at the least load, "
                              << "so its max_capacitance is " << limit << " pF\n";
            }

        // One Liberty file per corner
        for (size_t k = 0; k < corners.size(); ++k) {
            const Corner& corner = corners[k];
            const std::vector<LibertyCell>& cells = libraries[k];
            std::string comment = "Generated by hasp-char, do not edit. Made with ngspice and the kit's mos_" + corner.process +
                                  " models at corner " + corner.name + " (" + SPICE_OPTIONS + ", steps of at most " +
                                  settings.max_step + ") from the netlists that signoff extract wrote, with parallel capacitors merged: " + extracted_names +
                                  ". Each output's max_capacitance is the largest load at which all its slews stay within the last input slew at " + corner_names + ".";
            fs::create_directories(out_folder);
            std::string path = (fs::path(out_folder) / ("hasp_" + corner.name + ".lib")).string();
            std::ofstream out(path);
            out << write_liberty(corner, library_corners, settings.axes, cells, comment);
            if (!out) throw InputError(path + ": cannot write");
        }
        std::cout << "hasp-char: " << probe_jobs.size() << " probe and " << all_jobs.size() << " table and leakage decks for "
                  << sources.size() << " cells at " << corners.size() << " corners, " << jobs << " jobs, "
                  << static_cast<int>(seconds + 0.5) << " s\n";
        for (const auto& plan : plans)
            for (size_t a = 0; a < plan.arcs.size(); ++a)
                if (plan.windows_ns[a] != settings.settle_ns)
                    std::cout << "hasp-char: " << plan.source->stick.name << " " << plan.arcs[a].input << " to " << plan.arcs[a].output
                              << " at " << plan.corner->name << " waits " << plan.windows_ns[a] << " ns after each input edge\n";
    } catch (const std::exception& error) {
        std::cerr << "hasp-char: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
