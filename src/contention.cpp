#include "contention.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "template.hpp"

namespace hasp {

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

namespace {

std::string volts(double value) {
    std::ostringstream out;
    out.precision(4);
    out << value << " V";
    return out.str();
}

std::string step_volts(double value) {
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(2);
    out << value << " V";
    return out.str();
}

bool at_rail(double value, double rail, double vddh) { return std::abs(value - rail) <= RAIL_SHARE * vddh; }

// Rails of y, out and outb once the edge has flipped the latch
Probe target(Edge edge, double vddh) {
    if (edge == Edge::rise) return {vddh, vddh, 0};
    return {0, 0, vddh};
}

Probe start(Edge edge, double vddh) { return target(edge == Edge::rise ? Edge::fall : Edge::rise, vddh); }

bool matches(const Probe& probe, const Probe& rails, double vddh) {
    return at_rail(probe.y, rails.y, vddh) && at_rail(probe.out, rails.out, vddh) && at_rail(probe.outb, rails.outb, vddh);
}

double drift(const Switch& step) {
    return std::max({std::abs(step.end.y - step.late.y), std::abs(step.end.out - step.late.out),
                     std::abs(step.end.outb - step.late.outb)});
}

std::string nodes(const Probe& probe) {
    return "Y " + volts(probe.y) + ", out " + volts(probe.out) + ", outb " + volts(probe.outb);
}

}  // namespace

Outcome judge(const Switch& step, double vddh) {
    if (!matches(step.before, start(step.edge, vddh), vddh)) return Outcome::state_not_held;
    if (!matches(step.end, target(step.edge, vddh), vddh)) return Outcome::not_switched;
    if (drift(step) > SETTLE_VOLTS) return Outcome::unsettled;
    return Outcome::switched;
}

std::string explain(const Switch& step, double vddh) {
    std::string what = (step.edge == Edge::rise ? "rising" : "falling") + std::string(" switch at ") + step_volts(step.vdd);
    switch (judge(step, vddh)) {
    case Outcome::state_not_held:
        return what + ": the state before the edge is not the one it must flip (" + nodes(step.before) + ")";
    case Outcome::not_switched:
        return what + ": the latch did not switch within the wait (" + nodes(step.end) + ")";
    case Outcome::unsettled:
        return what + ": not settled at the end of the wait (a change of " + volts(drift(step)) + " over the last " +
               std::to_string(static_cast<int>(SETTLE_NS)) + " ns)";
    case Outcome::switched:
        break;
    }
    return what + ": switched";
}

Sweep read_table(std::istream& input, const std::string& name) {
    Sweep sweep;
    std::set<std::string> seen;
    std::string text;
    int line = 0;
    auto error = [&](const std::string& message) { return ContentionError(name + ":" + std::to_string(line) + ": " + message); };
    auto number = [&](const std::string& word) {
        auto value = parse_number(word);
        if (!value) throw error("'" + word + "' is not a number");
        return *value;
    };

    while (std::getline(input, text)) {
        ++line;
        std::istringstream stream(text);
        std::vector<std::string> words;
        for (std::string word; stream >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;

        const std::string& key = words[0];
        if (key == "corner" || key == "vdd" || key == "vddh" || key == "lower") {
            if (words.size() != 2) throw error(key + " takes one value");
            if (!seen.insert(key).second) throw error(key + " is given twice");
            if (key == "corner") {
                sweep.corner = words[1];
                continue;
            }
            double value = number(words[1]);
            if (value <= 0) throw error(key + " must be positive");
            if (key == "vdd") sweep.start_vdd = value;
            else if (key == "vddh") sweep.vddh = value;
            else sweep.lower_end = value;
            continue;
        }

        if (!parse_number(key)) throw error("unknown line '" + key + "'");
        if (words.size() != 12) throw error("expected VDD, edge, nine node voltages and the delay");
        Switch step;
        step.vdd = number(words[0]);
        if (words[1] == "rise") step.edge = Edge::rise;
        else if (words[1] == "fall") step.edge = Edge::fall;
        else throw error("edge '" + words[1] + "' is neither rise nor fall");
        Probe* probes[] = {&step.before, &step.late, &step.end};
        for (int p = 0; p < 3; ++p) {
            probes[p]->y = number(words[2 + 3 * p]);
            probes[p]->out = number(words[3 + 3 * p]);
            probes[p]->outb = number(words[4 + 3 * p]);
        }
        step.delay_ns = number(words[11]);
        sweep.switches.push_back(step);
    }

    for (const char* key : {"corner", "vdd", "vddh", "lower"})
        if (!seen.count(key)) throw ContentionError(name + ": no " + key + " line");
    if (sweep.switches.empty()) throw ContentionError(name + ": no switches");
    return sweep;
}

std::string write_table(const Sweep& sweep, const std::string& first_line) {
    std::ostringstream out;
    out << "# " << first_line << "\n";
    out << "corner " << sweep.corner << "\n";
    out << "vdd " << sweep.start_vdd << "\n";
    out << "vddh " << sweep.vddh << "\n";
    out << "lower " << sweep.lower_end << "\n";
    out << "# vdd edge, Y out outb before the edge, " << SETTLE_NS << " ns before the end and at the end, delay in ns\n";
    out.precision(6);
    for (const auto& step : sweep.switches) {
        out << step.vdd << " " << edge_name(step.edge);
        for (const Probe* probe : {&step.before, &step.late, &step.end}) out << " " << probe->y << " " << probe->out << " " << probe->outb;
        out << " " << step.delay_ns << "\n";
    }
    return out.str();
}

namespace {

struct Step {
    double vdd = 0;
    const Switch* rise = nullptr;
    const Switch* fall = nullptr;
};

// Steps in order from the corner's VDD down, each with both switches, and no gap between them
std::vector<Step> ordered_steps(const Sweep& sweep) {
    const std::string where = "corner " + sweep.corner + ": ";
    if (sweep.lower_end >= sweep.start_vdd)
        throw ContentionError(where + "the lower end " + step_volts(sweep.lower_end) + " is not below the corner's VDD");

    std::map<long, Step> steps;
    for (const auto& entry : sweep.switches) {
        double place = (sweep.start_vdd - entry.vdd) / STEP_VOLTS;
        long index = std::lround(place);
        if (std::abs(place - index) > 0.01)
            throw ContentionError(where + volts(entry.vdd) + " is not a whole number of steps below " + step_volts(sweep.start_vdd));
        if (index < 0) throw ContentionError(where + "step " + step_volts(entry.vdd) + " lies above the corner's VDD");
        if (entry.vdd < sweep.lower_end - STEP_VOLTS / 100)
            throw ContentionError(where + "step " + step_volts(entry.vdd) + " lies below the lower end " + step_volts(sweep.lower_end));
        Step& step = steps[index];
        step.vdd = entry.vdd;
        const Switch*& slot = entry.edge == Edge::rise ? step.rise : step.fall;
        if (slot) throw ContentionError(where + "two " + edge_name(entry.edge) + " switches at " + step_volts(entry.vdd));
        slot = &entry;
    }

    std::vector<Step> ordered;
    long expected = 0;
    for (const auto& [index, step] : steps) {
        if (index != expected)
            throw ContentionError(where + "no step at " + step_volts(sweep.start_vdd - expected * STEP_VOLTS));
        if (!step.rise) throw ContentionError(where + "step " + step_volts(step.vdd) + " has no rise switch");
        if (!step.fall) throw ContentionError(where + "step " + step_volts(step.vdd) + " has no fall switch");
        ordered.push_back(step);
        ++expected;
    }
    return ordered;
}

bool passes(const Step& step, double vddh) {
    return judge(*step.rise, vddh) == Outcome::switched && judge(*step.fall, vddh) == Outcome::switched;
}

std::string failures(const Step& step, double vddh) {
    std::string text;
    for (const Switch* entry : {step.rise, step.fall}) {
        if (judge(*entry, vddh) == Outcome::switched) continue;
        text += (text.empty() ? "" : "; ") + explain(*entry, vddh);
    }
    return text;
}

}  // namespace

Flip find_flip(const Sweep& sweep) {
    const std::string where = "corner " + sweep.corner + ": ";
    std::vector<Step> steps = ordered_steps(sweep);

    for (size_t i = 0; i < steps.size(); ++i) {
        if (passes(steps[i], sweep.vddh)) continue;
        if (i == 0)
            throw ContentionError(where + "the cell does not switch at the corner's own VDD: " + failures(steps[0], sweep.vddh));
        const Step& last = steps[i - 1];
        return {last.vdd, std::max(last.rise->delay_ns, last.fall->delay_ns), failures(steps[i], sweep.vddh)};
    }

    if (steps.back().vdd <= sweep.lower_end + STEP_VOLTS / 100)
        throw ContentionError(where + "the cell still switches at the sweep's lower end " + step_volts(sweep.lower_end) +
                              ", so the flip voltage lies below the sweep");
    throw ContentionError(where + "the sweep stops at " + step_volts(steps.back().vdd) + " with no failing step, above its lower end " +
                          step_volts(sweep.lower_end));
}

bool sweep_done(const Sweep& sweep) {
    double lowest = sweep.start_vdd;
    for (const auto& step : sweep.switches) {
        if (judge(step, sweep.vddh) != Outcome::switched) return true;
        lowest = std::min(lowest, step.vdd);
    }
    return lowest <= sweep.lower_end + STEP_VOLTS / 100;
}

std::vector<double> sweep_steps(double start_vdd, double lower_end) {
    std::vector<double> steps;
    // Each step is computed from the start rather than by repeated subtraction, so it stays on the grid
    for (long i = 0;; ++i) {
        double vdd = std::round((start_vdd - i * STEP_VOLTS) * 1e4) / 1e4;
        if (vdd < lower_end - STEP_VOLTS / 100) break;
        steps.push_back(vdd);
    }
    return steps;
}

namespace {

const char* const PROBES[] = {"before", "late", "end"};
const char* const NODES[] = {"y", "out", "outb"};

std::string node_voltage(const std::string& node) { return node == "y" ? "v(y)" : "v(xdut." + node + ")"; }

}  // namespace

std::vector<std::string> step_names(size_t index) {
    std::vector<std::string> names;
    std::string prefix = "step" + std::to_string(index) + ".";
    for (Edge edge : {Edge::rise, Edge::fall}) {
        for (const char* probe : PROBES)
            for (const char* node : NODES) names.push_back(prefix + edge_name(edge) + "_" + node + "_" + probe);
        names.push_back(prefix + edge_name(edge) + "_delay_ns");
    }
    return names;
}

Switch read_switch(const Measurements& values, size_t index, double vdd, Edge edge) {
    std::string prefix = "step" + std::to_string(index) + "." + edge_name(edge) + "_";
    auto value = [&](const std::string& name) {
        auto found = values.find(prefix + name);
        if (found == values.end()) throw ContentionError("measurement " + prefix + name + " is missing");
        return found->second;
    };
    Switch step;
    step.vdd = vdd;
    step.edge = edge;
    Probe* probes[] = {&step.before, &step.late, &step.end};
    for (int p = 0; p < 3; ++p) {
        probes[p]->y = value(std::string("y_") + PROBES[p]);
        probes[p]->out = value(std::string("out_") + PROBES[p]);
        probes[p]->outb = value(std::string("outb_") + PROBES[p]);
    }
    step.delay_ns = value("delay_ns");
    return step;
}

std::string contention_deck(const ContentionDeck& settings) {
    if (settings.steps.empty()) throw ContentionError("a contention deck needs at least one step");
    Timeline time;
    std::ostringstream deck;
    deck.precision(8);
    auto ns = [](double value) {
        std::ostringstream out;
        out.precision(8);
        out << value << "n";
        return out.str();
    };
    double full = settings.full_vdd, vddh = settings.vddh;

    deck << "* " << settings.title << "\n";
    deck << ".include " << settings.header << "\n";
    deck << ".include " << settings.netlist << "\n";
    deck << SPICE_OPTIONS << "\n";
    deck << ".param level=" << settings.steps.front() << "\n\n";

    // Supplies and input
    double down = time.set + time.ramp, back = time.rise_end() + time.ramp;
    deck << "vvdd vdd 0 pwl(0 " << full << " " << ns(time.set) << " " << full << " " << ns(down) << " {level} " << ns(time.rise_end())
         << " {level} " << ns(back) << " " << full << " " << ns(back + time.hold) << " " << full << " " << ns(back + time.hold + time.ramp)
         << " {level})\n";
    deck << "vvddh vddh 0 " << vddh << "\n";
    deck << "vlogic logic 0 pwl(0 0 " << ns(time.rise_edge()) << " 0 " << ns(time.rise_edge() + time.edge) << " 1 " << ns(time.fall_edge())
         << " 1 " << ns(time.fall_edge() + time.edge) << " 0)\n";
    deck << "* A is a logic 1 at whatever VDD is at the moment\n";
    deck << "ba a 0 v=v(vdd)*v(logic)\n";
    deck << "* Y above half VDDH, from 0 to 1, whose integral gives the delays\n";
    deck << "bhigh high 0 v=0.5*(1+tanh((v(y)-" << vddh / 2 << ")*40))\n";
    deck << "xdut a y vdd 0 vddh " << settings.cell << "\n\n";

    deck << ".control\n";
    for (size_t i = 0; i < settings.steps.size(); ++i) {
        double level = settings.steps[i];
        std::string prefix = "step" + std::to_string(i) + ".";
        deck << "* step " << i << " at VDD = " << level << " V\n";
        deck << "alterparam level = " << level << "\n";
        deck << "reset\n";
        deck << "tran 0.1n " << ns(time.fall_end()) << " 0 " << settings.max_step << "\n";
        for (Edge edge : {Edge::rise, Edge::fall}) {
            double at_edge = edge == Edge::rise ? time.rise_edge() : time.fall_edge();
            double at_end = at_edge + time.wait;
            double moments[] = {at_edge - 1, at_end - SETTLE_NS, at_end};
            std::string name = edge_name(edge);
            for (int p = 0; p < 3; ++p)
                for (const char* node : NODES) {
                    std::string vector = name + "_" + node + "_" + PROBES[p];
                    deck << "meas tran " << vector << " find " << node_voltage(node) << " at=" << ns(moments[p]) << "\n";
                    deck << "echo \"" << prefix << vector << " = $&" << vector << "\"\n";
                }
            double middle = at_edge + time.edge / 2;
            deck << "meas tran " << name << "_high integ v(high) from=" << ns(middle) << " to=" << ns(at_end) << "\n";
            if (edge == Edge::rise) deck << "let rise_delay_ns = " << at_end - middle << " - rise_high * 1e9\n";
            else deck << "let fall_delay_ns = fall_high * 1e9\n";
            deck << "echo \"" << prefix << name << "_delay_ns = $&" << name << "_delay_ns\"\n";
        }
    }
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

}  // namespace hasp
