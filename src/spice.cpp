#include "spice.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <regex>
#include <sstream>
#include <thread>

#include <sys/wait.h>
#include <unistd.h>

#include "template.hpp"

namespace hasp {

namespace fs = std::filesystem;

std::string model_header(const std::string& kit_root, const Corner& corner) {
    std::ostringstream out;
    std::string models = kit_root + "/libs.tech/ngspice/models/";
    out << "* corner " << corner.name << "\n";
    out << ".lib " << models << "cornerMOSlv.lib mos_" << corner.process << "\n";
    out << ".lib " << models << "cornerMOShv.lib mos_" << corner.process << "\n";
    out << ".temp " << corner.temp << "\n";
    out << ".param vdd=" << corner.vdd << "\n";
    for (const auto& [name, value] : corner.params) out << ".param " << name << "=" << value << "\n";
    out << SPICE_OPTIONS << "\n";
    return out.str();
}

std::string signoff_variable(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw InputError(std::string(name) + " is not set");
    return value;
}

BenchCorner bench_corner(const std::string& limits, const std::string& corner_name, const std::string& netlist,
                         const std::string& folder, const std::string& kit_root) {
    BenchCorner bench;
    if (!limits.empty()) {
        if (corner_name.empty()) throw InputError("--limits needs --corner");
        Corner corner = find_corner(read_corners(limits), corner_name);
        bench = {corner.name, (fs::absolute(folder) / "header.spice").string(), netlist, corner.vdd, corner.supply("VDDH")};
        std::ofstream(bench.header) << model_header(kit_root, corner);
    } else {
        bench = {signoff_variable("SIGNOFF_CORNER"), signoff_variable("SIGNOFF_HEADER"), signoff_variable("SIGNOFF_NETLIST"),
                 positive_number(signoff_variable("SIGNOFF_VDD"), "SIGNOFF_VDD"),
                 positive_number(signoff_variable("SIGNOFF_VDDH"), "SIGNOFF_VDDH")};
    }
    if (!fs::is_regular_file(bench.header)) throw InputError(bench.header + ": no such header");
    bench.header = fs::absolute(bench.header).string();
    if (!bench.netlist.empty() && !fs::is_regular_file(bench.netlist)) throw InputError(bench.netlist + ": no such netlist");
    return bench;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

DeviceParameters device_parameters(const std::string& kit_root, const std::set<std::string>& models) {
    if (models.empty()) return {};
    fs::path folder = fs::path(kit_root) / "libs.tech" / "ngspice" / "models";
    std::vector<fs::path> files;
    std::error_code error;
    for (const auto& entry : fs::directory_iterator(folder, error))
        if (entry.path().extension() == ".lib") files.push_back(entry.path());
    if (error) throw InputError(folder.string() + ": cannot read the kit's models: " + error.message());
    std::sort(files.begin(), files.end());

    // Logical lines, with + continuations joined, until every model has its .subckt
    DeviceParameters found;
    for (const auto& file : files) {
        std::ifstream input(file);
        std::vector<std::string> joined;
        for (std::string line; std::getline(input, line);) {
            if (!line.empty() && line[0] == '+' && !joined.empty()) joined.back() += " " + line.substr(1);
            else joined.push_back(line);
        }
        for (const auto& line : joined) {
            std::istringstream words(line);
            std::string keyword, name;
            if (!(words >> keyword >> name) || lower(keyword) != ".subckt") continue;
            name = lower(name);
            if (!models.count(name) || found.count(name)) continue;
            std::set<std::string>& names = found[name];
            for (std::string word; words >> word;)
                if (auto equals = word.find('='); equals != std::string::npos && equals > 0) names.insert(lower(word.substr(0, equals)));
        }
    }
    for (const auto& model : models)
        if (!found.count(model)) throw InputError(folder.string() + ": the kit defines no device " + model);
    return found;
}

std::string spiceinit_text(const std::string& kit_root) {
    std::ostringstream out;
    for (const char* model : {"psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"})
        out << "osdi '" << kit_root << "/libs.tech/ngspice/osdi/" << model << "'\n";
    out << "set num_threads=1\n";
    return out.str();
}

Measurements read_measurements(const std::string& log, const std::vector<std::string>& expected, const std::string& deck) {
    static const std::regex line_form(R"(^\s*([A-Za-z_][A-Za-z0-9_.\[\]]*)\s*=\s*(\S+))");
    static const std::regex error_form(R"((^|\s)(Error|ERROR|error)\b)");
    Measurements found;
    std::map<std::string, std::string> garbled;
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        if (std::regex_search(line, error_form)) throw SpiceError(deck + ": ngspice reports: " + line);
        std::smatch match;
        if (!std::regex_search(line, match, line_form)) continue;
        std::string name = match[1], value = match[2];
        if (auto number = parse_number(value)) {
            found[name] = *number;
            garbled.erase(name);
            continue;
        }
        garbled[name] = value;
        found.erase(name);
    }
    for (const auto& name : expected) {
        if (garbled.count(name)) throw SpiceError(deck + ": measurement " + name + " is '" + garbled[name] + "', not a number");
        if (!found.count(name)) throw SpiceError(deck + ": measurement " + name + " is missing");
    }
    return found;
}

namespace {

bool on_path(const std::string& program) {
    const char* path = std::getenv("PATH");
    std::istringstream folders(path ? path : "");
    for (std::string folder; std::getline(folders, folder, ':');) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / program;
        std::error_code error;
        if (fs::is_regular_file(candidate, error) && access(candidate.c_str(), X_OK) == 0) return true;
    }
    return false;
}

}  // namespace

bool spice_number(const std::string& text) {
    static const std::regex form(R"([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?[a-zA-Z]*)");
    return std::regex_match(text, form);
}

std::string spice_failure(const std::string& log) {
    static const std::regex cause(R"(error|undefined|unknown|too (many|few)|not found|cannot|can't|could not|no such|fatal|abort)",
                                  std::regex::icase);
    std::istringstream lines(log);
    for (std::string line; std::getline(lines, line);) {
        size_t begin = line.find_first_not_of(" \t\r"), end = line.find_last_not_of(" \t\r");
        if (begin != std::string::npos && std::regex_search(line, cause)) return line.substr(begin, end - begin + 1);
    }
    return "";
}

std::vector<Measurements> run_spice(const std::vector<SpiceJob>& jobs, int workers, const std::string& run_root,
                                    const std::string& kit_root) {
    std::vector<Measurements> results(jobs.size());
    std::atomic<size_t> next{0};
    std::atomic<bool> stop{false};
    std::mutex lock;
    std::string first_error;
    workers = std::max(1, std::min(workers, static_cast<int>(jobs.size())));
    if (!jobs.empty() && !on_path("ngspice")) throw SpiceError("ngspice is not on PATH");

    auto work = [&](int worker) {
        fs::path folder = fs::absolute(fs::path(run_root) / ("worker" + std::to_string(worker)));
        try {
            fs::create_directories(folder);
            std::ofstream(folder / ".spiceinit") << spiceinit_text(kit_root);
        } catch (const std::exception& error) {
            std::lock_guard<std::mutex> guard(lock);
            if (first_error.empty()) first_error = folder.string() + ": " + error.what();
            stop = true;
            return;
        }
        for (size_t index; !stop && (index = next++) < jobs.size();) {
            const SpiceJob& job = jobs[index];
            fs::path deck = fs::absolute(job.deck);
            fs::path log = fs::path(deck).replace_extension(".log");
            try {
                fs::create_directories(deck.parent_path());
                std::ofstream(deck) << job.text;
                std::string command = "cd '" + folder.string() + "' && ngspice -b '" + deck.string() + "' > '" + log.string() + "' 2>&1";
                int status = std::system(command.c_str());
                std::ifstream input(log);
                std::stringstream text;
                text << input.rdbuf();
                if (status != 0) {
                    // ngspice's own line for the cause, since its exit status says only that it failed
                    std::string cause = spice_failure(text.str());
                    std::string how = WIFEXITED(status) ? "exit status " + std::to_string(WEXITSTATUS(status))
                                                        : "status " + std::to_string(status);
                    throw SpiceError(deck.string() + ": ngspice failed (" + how + ")" +
                                     (cause.empty() ? ", and its log names no cause" : ": " + cause) + "; see " + log.string());
                }
                results[index] = read_measurements(text.str(), job.expected, deck.string());
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                if (first_error.empty()) first_error = job.what + ": " + error.what();
                stop = true;
            }
        }
    };

    std::vector<std::thread> threads;
    for (int w = 0; w < workers; ++w) threads.emplace_back(work, w);
    for (auto& thread : threads) thread.join();
    if (!first_error.empty()) throw SpiceError(first_error);
    return results;
}

}  // namespace hasp
