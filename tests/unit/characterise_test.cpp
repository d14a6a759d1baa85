// Unit checks of the characteriser, one per name, run by tests/test_characterise.py
#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <string>

#include "characterise.hpp"
#include "liberty.hpp"
#include "template.hpp"

using namespace hasp;

namespace {

void expect(bool condition, const std::string& what) {
    if (!condition) throw std::runtime_error("expected " + what);
}

// Runs body and expects it to throw with text in its message
void expect_throw(const std::function<void()>& body, const std::string& text) {
    try {
        body();
    } catch (const std::exception& error) {
        std::string message = error.what();
        if (message.find(text) == std::string::npos) throw std::runtime_error("message '" + message + "' lacks '" + text + "'");
        return;
    }
    throw std::runtime_error("expected a failure naming '" + text + "'");
}

Stick cell_with(const std::vector<std::string>& inputs, const std::string& function_text) {
    Stick stick;
    stick.path = "unit.stick";
    stick.name = "tc_cell";
    for (const auto& input : inputs) stick.ports.push_back({input, "input", "VDD"});
    stick.ports.push_back({"Y", "output", "VDD"});
    stick.ports.push_back({"VDD", "power", ""});
    stick.ports.push_back({"VSS", "ground", ""});
    stick.ports.push_back({"VDDH", "power", ""});
    stick.functions.push_back({"Y", function_text, parse_expression(function_text), 1});
    return stick;
}

// Made-up results for every deck of a plan: each delay and input charge of arc A grows with
// the side state's number in the given order, names with a prefix in fixed take that value,
// and everything else is small and settled
std::vector<Measurements> fake_results(const CellPlan& plan, const std::vector<double>& state_delays,
                                       const std::map<std::string, double>& fixed = {}) {
    std::vector<Measurements> results;
    for (size_t k = 0; k < plan.jobs.size(); ++k) {
        Measurements values;
        bool rises_first = k < plan.points.size() && plan.arcs[plan.points[k].arc].sense == "positive_unate";
        for (const auto& name : plan.jobs[k].expected) {
            double value = 1e-13;
            if (name.rfind("y1_", 0) == 0) value = rises_first ? plan.corner->vdd : 0;
            if (name.rfind("y2_", 0) == 0) value = rises_first ? 0 : plan.corner->vdd;
            if (name.rfind("i", 0) == 0) value = 0;
            for (const auto& [prefix, fixed_value] : fixed)
                if (name.rfind(prefix, 0) == 0) value = fixed_value;
            if (k < plan.points.size() && plan.arcs[plan.points[k].arc].input == "A") {
                double scale = state_delays.at(plan.points[k].state);
                if (name.rfind("d1_", 0) == 0) value = scale;
                if (name.rfind("qin1_", 0) == 0) value = -scale * 1e-3;
            }
            values[name] = value;
        }
        results.push_back(values);
    }
    return results;
}

void check_worst_state(const std::vector<double>& state_delays) {
    static Stick stick = cell_with({"A", "B", "C"}, "A & (B | C)");
    static Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
    static CellSource source{stick, "unit.spice"};
    CharSettings settings;
    settings.axes.slews_ns = {0.1};
    settings.axes.loads_pf = {0.01};
    settings.axes.capacitance_slew = settings.axes.capacitance_load = 0;
    CellPlan plan = plan_cell(source, corner, settings, "/nokit", "/tmp/unit_decks");
    CellResult result = assemble(plan, settings, fake_results(plan, state_delays));
    double worst = *std::max_element(state_delays.begin(), state_delays.end());
    expect(std::fabs(result.tables[0].cell_rise[0][0] - worst * 1e9) < 1e-9, "the slowest side state's delay");
    expect(std::fabs(result.pins["A"].rise - worst * 1e-3 / 1.2 * 1e12) < 1e-9, "the largest side state's charge");
}

// Window 1 (input rising) draws 2 fC from VDD and window 2 draws 10 fC, with no load current,
// so the edge whose output moves in window 1 must get 2.4 fJ
void check_energy_edges(const std::string& function_text, bool rise_in_first_window) {
    static Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
    Stick stick = cell_with({"A"}, function_text);
    CellSource source{stick, "unit.spice"};
    CharSettings settings;
    settings.axes.slews_ns = {0.1};
    settings.axes.loads_pf = {0.01};
    settings.axes.capacitance_slew = settings.axes.capacitance_load = 0;
    CellPlan plan = plan_cell(source, corner, settings, "/nokit", "/tmp/unit_decks");
    auto results = fake_results(plan, {1e-11}, {{"q1_vdd_", -2e-15}, {"q2_vdd_", -1e-14}, {"q1_vddh_", 0}, {"q2_vddh_", 0}, {"qload", 0}});
    CellResult result = assemble(plan, settings, results);
    double first = 1.2 * 2e-15 * 1e12, second = 1.2 * 1e-14 * 1e12;
    double rise = result.tables[0].rise_energy[0][0], fall = result.tables[0].fall_energy[0][0];
    expect(std::fabs(rise - (rise_in_first_window ? first : second)) < 1e-9, "rise energy from its own window");
    expect(std::fabs(fall - (rise_in_first_window ? second : first)) < 1e-9, "fall energy from its own window");
}

const std::map<std::string, std::function<void()>> CHECKS{
    {"energy_edges_negative", [] { check_energy_edges("!A", false); }},
    {"energy_edges_positive", [] { check_energy_edges("A", true); }},
    {"function_constant",
     [] {
         Stick stick = cell_with({}, "1");
         expect(find_arcs(stick).empty(), "no arc from a constant");
         expect(liberty_text(*stick.functions[0].expression) == "1", "the function 1");
     }},
    {"function_bad_constant", [] { expect_throw([] { parse_expression("2"); }, "'2' is neither a pin nor 0 or 1"); }},
    {"merge_capacitor_after_ends",
     [] { expect_throw([] { merge_capacitors(".subckt x A B\n.ends x\nC9 A B 5e-13\n", "x.spice"); }, "x.spice:3: a capacitor outside the subcircuit"); }},
    {"merge_capacitor_before_subckt",
     [] { expect_throw([] { merge_capacitors("C9 A B 5e-13\n.subckt x A B\n.ends x\n", "x.spice"); }, "x.spice:1: a capacitor outside the subcircuit"); }},
    {"worst_state_first", [] { check_worst_state({3e-11, 1e-11, 2e-11}); }},
    {"worst_state_last", [] { check_worst_state({1e-11, 2e-11, 3e-11}); }},
    {"worst_of_first_larger",
     [] {
         Table result = worst_of({{3, 1}, {5, 2}}, {{2, 1.5}, {4, 2}});
         expect(result == Table{{3, 1.5}, {5, 2}}, "the entry-wise worst");
     }},
    {"worst_of_second_larger",
     [] {
         Table result = worst_of({{2, 1.5}, {4, 2}}, {{3, 1}, {5, 2}});
         expect(result == Table{{3, 1.5}, {5, 2}}, "the entry-wise worst");
     }},
    {"worst_of_shapes_differ", [] { expect_throw([] { worst_of({{1, 2}}, {{1, 2, 3}}); }, "different shapes"); }},
    {"worst_leakage_first_larger",
     [] { expect(worst_leakage({{{{"A", false}}, 80}, {{{"A", true}}, 40}}) == 80, "80 pW, the larger state"); }},
    {"worst_leakage_second_larger",
     [] { expect(worst_leakage({{{{"A", false}}, 40}, {{{"A", true}}, 80}}) == 80, "80 pW, the larger state"); }},
    {"worst_leakage_no_state", [] { expect_throw([] { worst_leakage({}); }, "no leakage state"); }},
    {"arcs_of_inverter",
     [] {
         auto arcs = find_arcs(cell_with({"A"}, "!A"));
         expect(arcs.size() == 1 && arcs[0].sense == "negative_unate" && arcs[0].side_states.size() == 1, "one negative arc");
     }},
    {"arcs_of_and_or",
     [] {
         auto arcs = find_arcs(cell_with({"A", "B", "C"}, "A & (B | C)"));
         expect(arcs.size() == 3, "three arcs");
         expect(arcs[0].input == "A" && arcs[0].side_states.size() == 3, "A through three side states");
         expect(arcs[1].input == "B" && arcs[1].side_states.size() == 1 && arcs[1].sense == "positive_unate", "B through one");
     }},
    {"arcs_not_unate", [] { expect_throw([] { find_arcs(cell_with({"A", "B"}, "A ^ B")); }, "not unate"); }},
    {"function_precedence",
     [] {
         std::string text = liberty_text(*parse_expression("!A & B ^ C | D"));
         expect(text == "(!A & (B ^ C)) | D", "Liberty's precedence, not '" + text + "'");
     }},
    {"function_garbled", [] { expect_throw([] { parse_expression("A & | B"); }, "unexpected '|'"); }},
    {"merge_parallel_capacitors",
     [] {
         std::string text = merge_capacitors(".subckt x A B\nR1 A n 10\nC1 A B 1e-17\nC2 B A 2.00004e-17\nC3 n B 5e-18\n.ends x\n", "x.spice");
         expect(text == ".subckt x A B\nR1 A n 10\nCm0 A B 3e-17\nCm1 B n 5e-18\n.ends x\n", "one capacitor per pair, not '" + text + "'");
     }},
    {"merge_garbled_capacitor",
     [] { expect_throw([] { merge_capacitors(".subckt x A B\nC1 A B 1e-17f\n.ends x\n", "x.spice"); }, "x.spice:2: cannot read the capacitor"); }},
    {"merge_without_ends", [] { expect_throw([] { merge_capacitors(".subckt x A B\nC1 A B 1e-17\n", "x.spice"); }, "x.spice: no .ends line"); }},
    {"measurement_read",
     [] {
         auto values = read_measurements("d1_0               =  1.5e-11 targ= 2e-10 trig= 1e-10\nleak_0 = 4.4E-11\n", {"d1_0", "leak_0"}, "x.sp");
         expect(values.at("d1_0") == 1.5e-11 && values.at("leak_0") == 4.4e-11, "both values");
     }},
    {"measurement_missing", [] { expect_throw([] { read_measurements("d1_0 = 1e-11\n", {"d1_0", "d2_0"}, "deck.sp"); }, "deck.sp: measurement d2_0 is missing"); }},
    {"measurement_garbled", [] { expect_throw([] { read_measurements("d1_0 = 1.2e-1x1\n", {"d1_0"}, "deck.sp"); }, "deck.sp: measurement d1_0 is '1.2e-1x1'"); }},
    {"measurement_failed_word", [] { expect_throw([] { read_measurements("d1_0 = failed\n", {"d1_0"}, "deck.sp"); }, "deck.sp"); }},
    {"measurement_error_line",
     [] {
         expect_throw([] { read_measurements("Error: measure  d1_0  trig(TRIG) : out of interval\n", {"d1_0"}, "deck.sp"); },
                      "deck.sp: ngspice reports");
     }},
    {"liberty_missing_arc",
     [] {
         Stick stick = cell_with({"A"}, "!A");
         LibertyCell cell{&stick, 10, {}};
         cell.result.pins["A"] = {0.003, 0.003};
         cell.result.leakage = {{{{"A", false}}, 1}, {{{"A", true}}, 2}};
         Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
         expect_throw([&] { write_liberty(corner, TableAxes{}, {cell}, "unit"); }, "no arc from A to Y");
     }},
    {"liberty_missing_capacitance",
     [] {
         Stick stick = cell_with({"A"}, "!A");
         LibertyCell cell{&stick, 10, {}};
         cell.result.leakage = {{{{"A", false}}, 1}};
         Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
         expect_throw([&] { write_liberty(corner, TableAxes{}, {cell}, "unit"); }, "input A has no measured capacitance");
     }},
};

}  // namespace

int main(int argc, char** argv) {
    if (argc == 2 && std::string(argv[1]) == "--list") {
        for (const auto& [name, check] : CHECKS) std::cout << name << "\n";
        return 0;
    }
    if (argc != 2 || !CHECKS.count(argv[1])) {
        std::cerr << "usage: hasp-unit --list | CHECK\n";
        return 2;
    }
    try {
        CHECKS.at(argv[1])();
    } catch (const std::exception& error) {
        std::cerr << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}
