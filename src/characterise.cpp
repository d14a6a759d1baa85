#include "characterise.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "template.hpp"

namespace hasp {

namespace fs = std::filesystem;

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::vector<std::string> supplies(const Stick& stick) {
    std::vector<std::string> found;
    for (const auto& port : stick.ports)
        if (port.use == "power") found.push_back(port.name);
    return found;
}

std::string state_text(const std::map<std::string, bool>& state) {
    std::string text;
    for (const auto& [name, high] : state) text += (text.empty() ? "" : " ") + name + "=" + (high ? "1" : "0");
    return text.empty() ? "none" : text;
}

// Times of one deck: input rises at t1, falls at t2, the run ends at t3
struct Timing {
    double t1, ramp, t2, t3;

    Timing(double slew_ns, double settle_ns) {
        // The 20/80 slew of a straight ramp is 0.6 of its full length
        ramp = slew_ns * 1e-9 / 0.6;
        t1 = 0.1e-9;
        t2 = t1 + ramp + settle_ns * 1e-9;
        t3 = t2 + ramp + settle_ns * 1e-9;
    }
};

const Port& port_of(const Stick& stick, const std::string& name) {
    const Port* port = stick.port(name);
    if (!port) throw InputError(stick.path + ": no port " + name);
    return *port;
}

std::string testbench(const CellSource& source, const Corner& corner, const std::string& kit_root, const std::string& title,
                      const std::map<std::string, std::string>& input_sources) {
    const Stick& stick = source.stick;
    std::ostringstream deck;
    deck << "* " << title << "\n";
    deck << model_header(kit_root, corner);
    deck << ".include " << fs::absolute(source.netlist).string() << "\n";
    for (const auto& port : stick.ports)
        if (port.use == "power" || port.use == "ground")
            deck << "vsup_" << port.name << " " << port.name << " 0 " << number(corner.supply(port.name)) << "\n";
    for (const auto& [name, text] : input_sources) deck << "vin_" << name << " " << name << " 0 " << text << "\n";
    deck << "x0";
    for (const auto& port : stick.ports) deck << " " << port.name;
    deck << " " << stick.name << "\n";
    return deck.str();
}

// Input ramp up at t1 and down at t2, with the side inputs held
std::map<std::string, std::string> arc_sources(const Stick& stick, const Corner& corner, const Arc& arc, size_t state,
                                               const Timing& time) {
    double vin = corner.supply(port_of(stick, arc.input).supply);
    std::map<std::string, std::string> sources;
    sources[arc.input] = "pwl(0 0 " + number(time.t1) + " 0 " + number(time.t1 + time.ramp) + " " + number(vin) + " " +
                         number(time.t2) + " " + number(vin) + " " + number(time.t2 + time.ramp) + " 0)";
    for (const auto& [name, high] : arc.side_states[state])
        sources[name] = "dc " + number(high ? corner.supply(port_of(stick, name).supply) : 0);
    return sources;
}

}  // namespace

namespace {

// Capacitance in units of 1e-27 F, read exactly from a decimal literal such as 4.37375e-17
constexpr int UNIT_EXPONENT = -27;

std::optional<long long> exact_farads(const std::string& text) {
    size_t position = 0;
    std::string digits;
    int exponent = 0;
    bool point = false;
    for (; position < text.size() && (std::isdigit(static_cast<unsigned char>(text[position])) || text[position] == '.'); ++position) {
        if (text[position] == '.') {
            if (point) return std::nullopt;
            point = true;
        } else {
            digits += text[position];
            if (point) --exponent;
        }
    }
    if (digits.empty()) return std::nullopt;
    if (position < text.size()) {
        if (text[position] != 'e' && text[position] != 'E') return std::nullopt;
        auto value = parse_number(text.substr(position + 1));
        if (!value || *value != std::floor(*value) || std::abs(*value) > 99) return std::nullopt;
        exponent += static_cast<int>(*value);
    }
    // Digits finer than the unit are rounded half up, digits beyond 18 cannot be held
    long long units = 0;
    int shift = exponent - UNIT_EXPONENT;
    size_t kept = digits.size();
    if (shift < 0) {
        if (static_cast<size_t>(-shift) > digits.size()) return 0;
        kept = digits.size() + shift;
        shift = 0;
    }
    if (kept + shift > 18) return std::nullopt;
    for (size_t i = 0; i < kept; ++i) units = units * 10 + (digits[i] - '0');
    if (kept < digits.size() && digits[kept] >= '5') ++units;
    for (int i = 0; i < shift; ++i) units *= 10;
    return units;
}

// Four significant digits, rounded half up on the exact sum, so that a pair of parallel
// capacitors and the single capacitor Magic sometimes writes for them give the same line
std::string four_digits(long long units) {
    if (units == 0) return "0";
    std::string digits = std::to_string(units);
    int exponent = static_cast<int>(digits.size()) - 1 + UNIT_EXPONENT;
    if (digits.size() > 4) {
        long long leading = std::stoll(digits.substr(0, 4)) + (digits[4] >= '5' ? 1 : 0);
        if (leading == 10000) {
            leading = 1000;
            ++exponent;
        }
        digits = std::to_string(leading);
    }
    while (digits.size() > 1 && digits.back() == '0') digits.pop_back();
    std::string text = digits.substr(0, 1) + (digits.size() > 1 ? "." + digits.substr(1) : "");
    char tail[16];
    std::snprintf(tail, sizeof tail, "e%c%02d", exponent < 0 ? '-' : '+', std::abs(exponent));
    return text + tail;
}

}  // namespace

std::string merge_capacitors(const std::string& netlist, const std::string& path) {
    std::vector<std::string> kept;
    std::map<std::pair<std::string, std::string>, long long> capacitance;
    std::istringstream lines(netlist);
    int number_of_line = 0;
    bool started = false, ended = false;
    for (std::string line; std::getline(lines, line);) {
        ++number_of_line;
        std::istringstream split(line);
        std::vector<std::string> words;
        for (std::string word; split >> word;) words.push_back(word);
        if (!words.empty() && lower(words[0]) == ".subckt") {
            if (started) throw InputError(path + ":" + std::to_string(number_of_line) + ": a second .subckt");
            started = true;
        }
        if (!words.empty() && lower(words[0]) == ".ends") {
            if (ended || !started) throw InputError(path + ":" + std::to_string(number_of_line) + ": an .ends without its .subckt");
            int index = 0;
            for (const auto& [nets, units] : capacitance)
                kept.push_back("Cm" + std::to_string(index++) + " " + nets.first + " " + nets.second + " " + four_digits(units));
            ended = true;
        }
        if (words.empty() || (words[0][0] != 'C' && words[0][0] != 'c')) {
            if (!words.empty() && words[0][0] == '+' && !kept.empty() && kept.back().empty())
                throw InputError(path + ":" + std::to_string(number_of_line) + ": a continued capacitor line");
            kept.push_back(line);
            continue;
        }
        // Merged capacitors go in before .ends, so one outside the cell would move into it
        if (!started || ended)
            throw InputError(path + ":" + std::to_string(number_of_line) + ": a capacitor outside the subcircuit");
        auto units = words.size() == 4 ? exact_farads(words[3]) : std::nullopt;
        if (!units)
            throw InputError(path + ":" + std::to_string(number_of_line) + ": cannot read the capacitor '" + line + "'");
        auto nets = std::minmax(words[1], words[2]);
        capacitance[{nets.first, nets.second}] += *units;
        kept.push_back("");
    }
    if (!ended) throw InputError(path + ": no .ends line");

    std::string result;
    for (const auto& line : kept)
        if (!line.empty()) result += line + "\n";
    return result;
}

std::set<std::string> drawn_models(const Stick& stick) {
    std::set<std::string> models;
    for (const auto& row : stick.rows) models.insert(lower(row.model));
    return models;
}

void check_netlist(const std::string& netlist, const std::string& path, const Stick& stick, const DeviceParameters& parameters) {
    auto fail = [&](int line, const std::string& message) {
        throw InputError(path + (line ? ":" + std::to_string(line) : "") + ": " + message);
    };
    auto joined = [](const std::vector<std::string>& words) {
        std::string text;
        for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
        return text;
    };
    auto listed = [](const std::vector<std::string>& names) {
        std::string text;
        for (size_t i = 0; i < names.size(); ++i) text += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
        return text;
    };
    std::set<std::string> models = drawn_models(stick);
    std::vector<std::string> stick_ports;
    for (const auto& port : stick.ports) stick_ports.push_back(port.name);

    // Logical lines with their first line number, + continuations joined
    std::vector<std::pair<int, std::vector<std::string>>> lines;
    std::istringstream input(netlist);
    int number = 0;
    for (std::string text; std::getline(input, text);) {
        ++number;
        std::istringstream split(text);
        std::vector<std::string> words;
        for (std::string word; split >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '*') continue;
        if (words[0][0] == '+' && !lines.empty()) {
            words[0].erase(0, 1);
            for (const auto& word : words)
                if (!word.empty()) lines.back().second.push_back(word);
            continue;
        }
        lines.push_back({number, words});
    }

    int subckt_line = 0;
    bool inside = false;
    std::map<std::string, int> count_of;
    for (const auto& [line, words] : lines) {
        std::string first = lower(words[0]);
        if (first == ".subckt") {
            if (subckt_line) fail(line, "a second .subckt");
            subckt_line = line;
            inside = true;
            if (words.size() < 2 || lower(words[1]) != lower(stick.name))
                fail(line, "the subcircuit is " + (words.size() < 2 ? std::string("unnamed") : words[1]) + ", not " + stick.name +
                               " as the stick (" + stick.path + ") names the cell");

            // The testbench connects the ports by position, in the stick's order
            std::vector<std::string> ports;
            for (size_t w = 2; w < words.size() && words[w].find('=') == std::string::npos; ++w) ports.push_back(words[w]);
            std::vector<std::string> missing, extra;
            auto has = [](const std::vector<std::string>& list, const std::string& name) {
                return std::any_of(list.begin(), list.end(), [&](const std::string& item) { return lower(item) == lower(name); });
            };
            for (const auto& port : stick_ports)
                if (!has(ports, port)) missing.push_back(port);
            for (const auto& port : ports)
                if (!has(stick_ports, port)) extra.push_back(port);
            if (!missing.empty())
                fail(line, "the subcircuit has no port " + joined(missing) + ", which the stick (" + stick.path + ") gives");
            if (!extra.empty())
                fail(line, "the subcircuit has port " + joined(extra) + ", which the stick (" + stick.path + ") does not give");
            if (lower(joined(ports)) != lower(joined(stick_ports)))
                fail(line, "the subcircuit's ports are " + joined(ports) + ", not in the stick's order " + joined(stick_ports) + " (" +
                               stick.path + "), by which the testbench connects them");
            continue;
        }
        if (first == ".ends") {
            inside = false;
            continue;
        }
        if (!inside || (first[0] != 'x' && first[0] != 'm')) continue;

        // A device: its name, nodes and model, then name=value parameters
        std::vector<std::string> positional;
        std::vector<std::pair<std::string, std::string>> values;
        for (const auto& word : words) {
            auto equals = word.find('=');
            if (equals == std::string::npos) {
                if (!values.empty()) fail(line, words[0] + " has '" + word + "' among its parameters");
                positional.push_back(word);
            } else {
                if (equals == 0 || equals + 1 == word.size()) fail(line, words[0] + " has the parameter '" + word + "', not name=value");
                values.push_back({lower(word.substr(0, equals)), word.substr(equals + 1)});
            }
        }
        std::string model = positional.size() > 1 ? lower(positional.back()) : "";
        if (!models.count(model)) {
            std::string drawn = models.empty() ? "no transistor" : listed(std::vector<std::string>(models.begin(), models.end()));
            fail(line, words[0] + " is " + (model.empty() ? "no device" : "a " + positional.back()) + ", where the stick (" + stick.path +
                           ") draws " + drawn);
        }
        if (first[0] == 'm')
            fail(line, words[0] + " is a MOS primitive, but the kit's " + model + " is a subcircuit, which takes an X line");
        if (positional.size() != 6)
            fail(line, words[0] + " has " + std::to_string(positional.size() - 2) + " nodes, where a " + model +
                           " has four (drain, gate, source and body)");
        const auto& known = parameters.at(model);
        for (const auto& [name, value] : values) {
            if (!known.count(name)) fail(line, words[0] + " has the parameter " + name + ", which the kit's " + model + " does not take");
            if (!spice_number(value))
                fail(line, words[0] + " has " + name + "=" + value + ", which is not a number; a netlist here defines no parameters");
        }
        ++count_of[model];
    }
    if (!subckt_line) fail(0, "no .subckt line");

    std::vector<std::string> absent;
    for (const auto& model : models)
        if (!count_of.count(model)) absent.push_back(model);
    if (absent.size() == models.size() && !absent.empty())
        fail(subckt_line, "the subcircuit holds no transistor, where the stick (" + stick.path + ") draws " + listed(absent));
    if (!absent.empty())
        fail(subckt_line, "the subcircuit holds no " + listed(absent) + ", which the stick (" + stick.path + ") draws");
}

std::vector<Arc> find_arcs(const Stick& stick) {
    std::vector<Arc> arcs;
    auto inputs = stick.inputs();
    for (const auto& output : stick.outputs()) {
        const Function* function = stick.function(output);
        if (!function) throw InputError(stick.path + ": output " + output + " has no function");
        for (const auto& input : inputs) {
            Arc arc{input, output, "", {}};
            std::vector<std::string> side;
            for (const auto& other : inputs)
                if (other != input) side.push_back(other);
            bool rises = false, falls = false;
            for (unsigned code = 0; code < (1u << side.size()); ++code) {
                std::map<std::string, bool> values;
                for (size_t i = 0; i < side.size(); ++i) values[side[i]] = (code >> i) & 1u;
                auto low = values, high = values;
                low[input] = false;
                high[input] = true;
                bool before = function->expression->evaluate(low), after = function->expression->evaluate(high);
                if (before == after) continue;
                (after ? rises : falls) = true;
                arc.side_states.push_back(values);
            }
            if (arc.side_states.empty()) continue;
            if (rises && falls)
                throw InputError(stick.path + ":" + std::to_string(function->line) + ": " + input + " to " + output +
                                 " is not unate, which the characteriser does not handle");
            arc.sense = rises ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::vector<std::string> drawn_supplies(const Stick& stick) {
    std::vector<std::string> found;
    for (const auto& supply : supplies(stick)) {
        bool drawn = std::find(stick.ties.begin(), stick.ties.end(), supply) != stick.ties.end();
        for (const auto& row : stick.rows) {
            // PMOS bodies: the NWell band is on VDD and each island on VDDH
            if ((row.kind == 'p' && supply == "VDD") || (row.kind == 'i' && supply == "VDDH")) drawn = true;
            for (int d = 0; d <= row.gates(); ++d)
                if (2 * d < static_cast<int>(row.tokens.size()) && row.diffusion(d) == supply) drawn = true;
        }
        if (drawn) found.push_back(supply);
    }
    return found;
}

ProbePlan plan_probe(const CellSource& source, const Corner& corner, const CharSettings& settings, const std::string& kit_root,
                     const std::string& deck_folder) {
    const Stick& stick = source.stick;
    ProbePlan plan;
    plan.source = &source;
    plan.corner = &corner;
    plan.arcs = find_arcs(stick);
    const auto& axes = settings.axes;
    fs::path folder = fs::path(deck_folder) / stick.name / corner.name;

    for (size_t a = 0; a < plan.arcs.size(); ++a) {
        const Arc& arc = plan.arcs[a];
        double vout = corner.supply(port_of(stick, arc.output).supply);
        bool rises_first = arc.sense == "positive_unate";
        std::string out = "v(" + arc.output + ")";

        for (size_t s = 0; s < arc.side_states.size(); ++s) {
            Timing time(axes.slews_ns.front(), settings.probe_ns);
            std::string title = stick.name + " " + arc.input + " to " + arc.output + ", side " + state_text(arc.side_states[s]) +
                                ", settling probe at slew " + number(axes.slews_ns.front()) + " ns and load " +
                                number(axes.loads_pf.back()) + " pF, corner " + corner.name;
            std::ostringstream deck;
            deck << testbench(source, corner, kit_root, title, arc_sources(stick, corner, arc, s, time));
            deck << "cload " << arc.output << " 0 " << number(axes.loads_pf.back() * 1e-12) << "\n";
            deck << ".control\n";
            deck << "tran " << settings.print_step << " " << number(time.t3) << " 0 " << settings.max_step << "\n";

            // The last entry into the 2 % band before each next edge
            SpiceJob job;
            std::string near_high = number(0.98 * vout), near_low = number(0.02 * vout);
            std::string first_band = rises_first ? near_high : near_low, second_band = rises_first ? near_low : near_high;
            deck << "meas tran p1 WHEN " << out << "=" << first_band << " CROSS=LAST FROM=" << number(time.t1) << " TO=" << number(time.t2) << "\n";
            deck << "meas tran p2 WHEN " << out << "=" << second_band << " CROSS=LAST FROM=" << number(time.t2) << " TO=" << number(time.t3) << "\n";
            deck << "meas tran y1 FIND " << out << " AT=" << number(time.t2 - 1e-12) << "\n";
            deck << "meas tran y2 FIND " << out << " AT=" << number(time.t3 - 1e-12) << "\n";
            job.expected = {"p1", "p2", "y1", "y2"};
            deck << "quit\n.endc\n.end\n";

            char file[96];
            std::snprintf(file, sizeof file, "%s_%s_state%zu_probe.sp", arc.input.c_str(), arc.output.c_str(), s);
            job.deck = (folder / file).string();
            job.text = deck.str();
            job.what = stick.name + " " + arc.input + " to " + arc.output + " settling probe at " + corner.name;
            plan.jobs.push_back(job);
            plan.arc_of_job.push_back(a);
        }
    }
    return plan;
}

std::vector<double> settling_times(const ProbePlan& plan, const CharSettings& settings, const std::vector<Measurements>& results) {
    const Stick& stick = plan.source->stick;
    const Corner& corner = *plan.corner;
    if (results.size() != plan.jobs.size()) throw InputError(stick.name + ": expected " + std::to_string(plan.jobs.size()) + " probe results");
    std::vector<double> longest(plan.arcs.size(), 0);
    Timing time(settings.axes.slews_ns.front(), settings.probe_ns);

    for (size_t k = 0; k < plan.jobs.size(); ++k) {
        const Arc& arc = plan.arcs[plan.arc_of_job[k]];
        const Measurements& values = results[k];
        double vout = corner.supply(port_of(stick, arc.output).supply);
        bool rises_first = arc.sense == "positive_unate";
        double settled1 = rises_first ? vout : 0, settled2 = rises_first ? 0 : vout;
        for (auto [name, target] : {std::pair<std::string, double>{"y1", settled1}, {"y2", settled2}})
            if (std::fabs(values.at(name) - target) > 0.02 * vout)
                throw SpiceError(plan.jobs[k].deck + ": " + arc.output + " is at " + number(values.at(name)) + " V, not within 2 % of " +
                                 number(target) + " V, " + number(settings.probe_ns) + " ns after the edge in the settling probe");
        double first = values.at("p1") - (time.t1 + time.ramp), second = values.at("p2") - (time.t2 + time.ramp);
        double& arc_longest = longest[plan.arc_of_job[k]];
        arc_longest = std::max({arc_longest, first * 1e9, second * 1e9});
    }
    return longest;
}

double settle_window(double settling_ns, const CharSettings& settings) {
    if (!(settling_ns >= 0)) throw InputError("settling time " + number(settling_ns) + " ns is not a time");
    // The product is rounded to 1e-9 ns first, so that 8 ns with its margin of 1.5 is exactly 12 ns
    double wanted = std::ceil(std::round(settling_ns * settings.settle_margin * 1e9) / 1e9);
    return std::max(settings.settle_ns, wanted);
}

CellPlan plan_cell(const CellSource& source, const Corner& corner, const CharSettings& settings, const std::string& kit_root,
                   const std::string& deck_folder, const std::vector<double>& windows_ns) {
    const Stick& stick = source.stick;
    CellPlan plan;
    plan.source = &source;
    plan.corner = &corner;
    plan.arcs = find_arcs(stick);
    plan.windows_ns = windows_ns.empty() ? std::vector<double>(plan.arcs.size(), settings.settle_ns) : windows_ns;
    if (plan.windows_ns.size() != plan.arcs.size())
        throw InputError(stick.name + ": " + std::to_string(plan.windows_ns.size()) + " windows for " + std::to_string(plan.arcs.size()) + " arcs");
    const auto& axes = settings.axes;
    fs::path folder = fs::path(deck_folder) / stick.name / corner.name;
    auto powers = supplies(stick);

    for (size_t a = 0; a < plan.arcs.size(); ++a) {
        const Arc& arc = plan.arcs[a];
        double vin = corner.supply(port_of(stick, arc.input).supply);
        double vout = corner.supply(port_of(stick, arc.output).supply);
        bool output_rises_first = arc.sense == "positive_unate";

        for (size_t s = 0; s < arc.side_states.size(); ++s) {
            for (size_t i = 0; i < axes.slews_ns.size(); ++i) {
                Timing time(axes.slews_ns[i], plan.windows_ns[a]);
                auto sources = arc_sources(stick, corner, arc, s, time);
                std::string title = stick.name + " " + arc.input + " to " + arc.output + ", side " + state_text(arc.side_states[s]) +
                                    ", slew " + number(axes.slews_ns[i]) + " ns, corner " + corner.name;
                std::ostringstream deck;
                deck << testbench(source, corner, kit_root, title, sources);
                // A 0 V source in series gives the load's own current
                deck << "vload " << arc.output << " load 0\n";
                deck << "cload load 0 " << number(axes.loads_pf.front() * 1e-12) << "\n";
                deck << ".control\n";

                SpiceJob job;
                std::string in = "v(" + arc.input + ")", out = "v(" + arc.output + ")";
                std::string first_edge = output_rises_first ? "RISE=1" : "FALL=1";
                std::string second_edge = output_rises_first ? "FALL=1" : "RISE=1";
                for (size_t j = 0; j < axes.loads_pf.size(); ++j) {
                    std::string tag = "_" + std::to_string(j);
                    auto measure = [&](const std::string& name, const std::string& text) {
                        deck << "meas tran " << name << tag << " " << text << "\n";
                        job.expected.push_back(name + tag);
                    };
                    auto slew = [&](bool rising) {
                        std::string low = number(0.2 * vout), high = number(0.8 * vout);
                        return rising ? "TRIG " + out + " VAL=" + low + " RISE=1 TARG " + out + " VAL=" + high + " RISE=1"
                                      : "TRIG " + out + " VAL=" + high + " FALL=1 TARG " + out + " VAL=" + low + " FALL=1";
                    };
                    deck << "alter cload " << number(axes.loads_pf[j] * 1e-12) << "\n";
                    deck << "tran " << settings.print_step << " " << number(time.t3) << " 0 " << settings.max_step << "\n";
                    measure("d1", "TRIG " + in + " VAL=" + number(vin / 2) + " RISE=1 TARG " + out + " VAL=" + number(vout / 2) + " " + first_edge);
                    measure("d2", "TRIG " + in + " VAL=" + number(vin / 2) + " FALL=1 TARG " + out + " VAL=" + number(vout / 2) + " " + second_edge);
                    measure("s1", slew(output_rises_first));
                    measure("s2", slew(!output_rises_first));
                    measure("y1", "FIND " + out + " AT=" + number(time.t2 - 1e-12));
                    measure("y2", "FIND " + out + " AT=" + number(time.t3 - 1e-12));
                    measure("qin1", "INTEG i(vin_" + arc.input + ") FROM=" + number(time.t1) + " TO=" + number(time.t2));
                    measure("qin2", "INTEG i(vin_" + arc.input + ") FROM=" + number(time.t2) + " TO=" + number(time.t3));
                    measure("qload1", "INTEG i(vload) FROM=" + number(time.t1) + " TO=" + number(time.t2));
                    measure("qload2", "INTEG i(vload) FROM=" + number(time.t2) + " TO=" + number(time.t3));
                    for (const auto& supply : powers) {
                        std::string current = "i(vsup_" + supply + ")", name = lower(supply);
                        measure("q1_" + name, "INTEG " + current + " FROM=" + number(time.t1) + " TO=" + number(time.t2));
                        measure("q2_" + name, "INTEG " + current + " FROM=" + number(time.t2) + " TO=" + number(time.t3));
                        measure("i1_" + name, "FIND " + current + " AT=" + number(time.t2 - 1e-12));
                        measure("i2_" + name, "FIND " + current + " AT=" + number(time.t3 - 1e-12));
                    }
                    deck << "destroy all\n";
                }
                deck << "quit\n.endc\n.end\n";

                char file[96];
                std::snprintf(file, sizeof file, "%s_%s_state%zu_slew%zu.sp", arc.input.c_str(), arc.output.c_str(), s, i);
                job.deck = (folder / file).string();
                job.text = deck.str();
                job.what = stick.name + " " + arc.input + " to " + arc.output + " at " + corner.name;
                plan.jobs.push_back(job);
                plan.points.push_back({a, s, i});
            }
        }
    }

    // Leakage in every input state, one operating point each
    auto inputs = stick.inputs();
    std::map<std::string, std::string> sources;
    for (const auto& input : inputs) sources[input] = "dc 0";
    std::ostringstream deck;
    deck << testbench(source, corner, kit_root, stick.name + " leakage in every input state, corner " + corner.name, sources);
    deck << ".control\n";
    SpiceJob job;
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
        std::vector<double> levels;
        for (size_t i = 0; i < inputs.size(); ++i) {
            levels.push_back((code >> i) & 1u ? corner.supply(port_of(stick, inputs[i]).supply) : 0);
            deck << "alter vin_" << inputs[i] << " dc " << number(levels.back()) << "\n";
        }
        deck << "op\n";

        // Gate leakage flows in from a high input and through the cell, so it counts with the
        // supply of that input's driver
        std::string name = "leak_" + std::to_string(code);
        deck << "let " << name << " = 0";
        for (const auto& supply : powers) deck << " - " << number(corner.supply(supply)) << "*i(vsup_" << supply << ")";
        for (size_t i = 0; i < inputs.size(); ++i)
            if (levels[i] > 0) deck << " - " << number(levels[i]) << "*i(vin_" << inputs[i] << ")";
        deck << "\necho \"" << name << " = $&" << name << "\"\n";
        job.expected.push_back(name);
        for (const auto& supply : powers) {
            std::string part = name + "_" + lower(supply);
            deck << "let " << part << " = 0 - " << number(corner.supply(supply)) << "*i(vsup_" << supply << ")";
            for (size_t i = 0; i < inputs.size(); ++i)
                if (levels[i] > 0 && port_of(stick, inputs[i]).supply == supply)
                    deck << " - " << number(levels[i]) << "*i(vin_" << inputs[i] << ")";
            deck << "\necho \"" << part << " = $&" << part << "\"\n";
            job.expected.push_back(part);
        }
    }
    deck << "quit\n.endc\n.end\n";
    job.deck = (folder / "leakage.sp").string();
    job.text = deck.str();
    job.what = stick.name + " leakage at " + corner.name;
    plan.jobs.push_back(job);
    return plan;
}

Table worst_of(const Table& first, const Table& second) {
    if (first.empty()) return second;
    if (first.size() != second.size()) throw InputError("tables of different shapes");
    Table result = first;
    for (size_t i = 0; i < first.size(); ++i) {
        if (first[i].size() != second[i].size()) throw InputError("tables of different shapes");
        for (size_t j = 0; j < first[i].size(); ++j) result[i][j] = std::max(first[i][j], second[i][j]);
    }
    return result;
}

double max_capacitance(const std::vector<Table>& transitions, const TableAxes& axes, const std::string& what) {
    const auto& loads = axes.loads_pf;
    double limit = axes.slews_ns.back();
    if (transitions.empty()) throw InputError(what + ": no slew table");
    for (size_t j = 0; j < loads.size(); ++j)
        if (!std::isfinite(loads[j]) || loads[j] <= 0 || (j > 0 && loads[j] <= loads[j - 1]))
            throw InputError(what + ": the loads do not rise");
    double least = loads.back();
    for (const auto& table : transitions) {
        if (table.size() != axes.slews_ns.size()) throw InputError(what + ": a slew table has " + std::to_string(table.size()) + " rows for " + std::to_string(axes.slews_ns.size()) + " input slews");
        for (const auto& row : table) {
            if (row.size() != loads.size()) throw InputError(what + ": a slew table row has " + std::to_string(row.size()) + " entries for " + std::to_string(loads.size()) + " loads");
            for (double slew : row)
                if (!std::isfinite(slew) || slew <= 0) throw InputError(what + ": slew " + number(slew) + " ns is not a time");
            if (row.front() > limit) {
                least = loads.front();
                continue;
            }

            // The first crossing counts, so a slew that comes back under the limit does not help
            for (size_t j = 1; j < row.size(); ++j)
                if (row[j] > limit) {
                    double share = (limit - row[j - 1]) / (row[j] - row[j - 1]);
                    least = std::min(least, loads[j - 1] + share * (loads[j] - loads[j - 1]));
                    break;
                }
        }
    }
    return std::floor(least * 1e4 + 1e-9) / 1e4;
}

CellResult assemble(const CellPlan& plan, const CharSettings& settings, const std::vector<Measurements>& results) {
    const Stick& stick = plan.source->stick;
    const Corner& corner = *plan.corner;
    const auto& axes = settings.axes;
    if (results.size() != plan.jobs.size()) throw InputError(stick.name + ": expected " + std::to_string(plan.jobs.size()) + " results");
    CellResult cell;
    cell.cell = stick.name;
    cell.arcs = plan.arcs;
    auto powers = supplies(stick);
    size_t rows = axes.slews_ns.size(), columns = axes.loads_pf.size();

    // Per side state, then the worst of the states
    std::vector<std::vector<ArcTables>> per_state(plan.arcs.size());
    for (size_t a = 0; a < plan.arcs.size(); ++a) {
        ArcTables blank;
        for (Table* table : {&blank.cell_rise, &blank.cell_fall, &blank.rise_transition, &blank.fall_transition, &blank.rise_energy,
                             &blank.fall_energy})
            table->assign(rows, std::vector<double>(columns, 0));
        for (const auto& supply : powers) {
            blank.rise_energy_by_supply[supply].assign(rows, std::vector<double>(columns, 0));
            blank.fall_energy_by_supply[supply].assign(rows, std::vector<double>(columns, 0));
        }
        per_state[a].assign(plan.arcs[a].side_states.size(), blank);
    }

    for (size_t k = 0; k < plan.points.size(); ++k) {
        const auto& point = plan.points[k];
        const Arc& arc = plan.arcs[point.arc];
        const Measurements& values = results[k];
        const std::string& deck = plan.jobs[k].deck;
        double vin = corner.supply(port_of(stick, arc.input).supply);
        double vout = corner.supply(port_of(stick, arc.output).supply);
        bool rises_first = arc.sense == "positive_unate";
        Timing time(axes.slews_ns[point.slew], plan.windows_ns[point.arc]);
        ArcTables& tables = per_state[point.arc][point.state];

        for (size_t j = 0; j < columns; ++j) {
            auto get = [&](const std::string& name) { return values.at(name + "_" + std::to_string(j)); };

            // The output must sit at its rail before the next edge
            double settled1 = rises_first ? vout : 0, settled2 = rises_first ? 0 : vout;
            for (auto [name, target] : {std::pair<std::string, double>{"y1", settled1}, {"y2", settled2}})
                if (std::fabs(get(name) - target) > 0.02 * vout)
                    throw SpiceError(deck + ": " + arc.output + " is at " + number(get(name)) + " V, not within 2 % of " + number(target) +
                                     " V, " + number(plan.windows_ns[point.arc]) + " ns after the edge at load " + number(axes.loads_pf[j]) + " pF");

            // Supply energy per window, less the static power and the load's charge. The charge is
            // the load's own integrated current rather than C V2, because at 300 fF the internal
            // energy is 2 % of the total and the two integrals' step errors then cancel.
            const std::string& output_supply = port_of(stick, arc.output).supply;
            double energy1 = 0, energy2 = 0;
            std::map<std::string, double> supply1, supply2;
            for (const auto& supply : powers) {
                double volts = corner.supply(supply);
                std::string name = lower(supply);
                supply1[supply] = -volts * get("q1_" + name) + volts * get("i1_" + name) * (time.t2 - time.t1);
                supply2[supply] = -volts * get("q2_" + name) + volts * get("i2_" + name) * (time.t3 - time.t2);
            }
            if (!supply1.count(output_supply)) throw InputError(stick.name + ": output " + arc.output + " is on " + output_supply + ", which is no power port");
            (rises_first ? supply1 : supply2)[output_supply] -= vout * std::fabs(get(rises_first ? "qload1" : "qload2"));
            for (const auto& supply : powers) {
                energy1 += supply1[supply];
                energy2 += supply2[supply];
            }

            double rise_delay = rises_first ? get("d1") : get("d2"), fall_delay = rises_first ? get("d2") : get("d1");
            double rise_slew = rises_first ? get("s1") : get("s2"), fall_slew = rises_first ? get("s2") : get("s1");
            // 20/80 slews are reported as they are measured, since slew_derate_from_library is 1
            tables.cell_rise[point.slew][j] = rise_delay * 1e9;
            tables.cell_fall[point.slew][j] = fall_delay * 1e9;
            tables.rise_transition[point.slew][j] = rise_slew * 1e9;
            tables.fall_transition[point.slew][j] = fall_slew * 1e9;
            tables.rise_energy[point.slew][j] = (rises_first ? energy1 : energy2) * 1e12;
            tables.fall_energy[point.slew][j] = (rises_first ? energy2 : energy1) * 1e12;
            for (const auto& supply : powers) {
                tables.rise_energy_by_supply[supply][point.slew][j] = (rises_first ? supply1 : supply2)[supply] * 1e12;
                tables.fall_energy_by_supply[supply][point.slew][j] = (rises_first ? supply2 : supply1)[supply] * 1e12;
            }

            if (point.slew == axes.capacitance_slew && j == axes.capacitance_load) {
                auto& pin = cell.pins[arc.input];
                pin.rise = std::max(pin.rise, std::fabs(get("qin1")) / vin * 1e12);
                pin.fall = std::max(pin.fall, std::fabs(get("qin2")) / vin * 1e12);
            }
        }
    }

    for (size_t a = 0; a < plan.arcs.size(); ++a) {
        ArcTables worst;
        for (const auto& state : per_state[a]) {
            worst.cell_rise = worst_of(worst.cell_rise, state.cell_rise);
            worst.cell_fall = worst_of(worst.cell_fall, state.cell_fall);
            worst.rise_transition = worst_of(worst.rise_transition, state.rise_transition);
            worst.fall_transition = worst_of(worst.fall_transition, state.fall_transition);
            worst.rise_energy = worst_of(worst.rise_energy, state.rise_energy);
            worst.fall_energy = worst_of(worst.fall_energy, state.fall_energy);
        }

        // Each entry's split over the supplies is that of the side state with the most energy
        // there, so the split adds up to the total
        worst.rise_energy_by_supply = per_state[a].front().rise_energy_by_supply;
        worst.fall_energy_by_supply = per_state[a].front().fall_energy_by_supply;
        for (size_t i = 0; i < rows; ++i)
            for (size_t j = 0; j < columns; ++j)
                for (const auto& state : per_state[a]) {
                    if (state.rise_energy[i][j] == worst.rise_energy[i][j])
                        for (const auto& supply : powers) worst.rise_energy_by_supply[supply][i][j] = state.rise_energy_by_supply.at(supply)[i][j];
                    if (state.fall_energy[i][j] == worst.fall_energy[i][j])
                        for (const auto& supply : powers) worst.fall_energy_by_supply[supply][i][j] = state.fall_energy_by_supply.at(supply)[i][j];
                }
        cell.tables.push_back(worst);
    }

    auto inputs = stick.inputs();
    const Measurements& leakage = results.back();
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
        LeakageState state;
        for (size_t i = 0; i < inputs.size(); ++i) state.inputs[inputs[i]] = (code >> i) & 1u;
        state.power_pw = leakage.at("leak_" + std::to_string(code)) * 1e12;
        for (const auto& supply : powers)
            state.supply_pw[supply] = leakage.at("leak_" + std::to_string(code) + "_" + lower(supply)) * 1e12;
        cell.leakage.push_back(state);
    }
    return cell;
}

}  // namespace hasp
