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
#include "unit.hpp"

using namespace hasp;

namespace {

using unit::expect;
using unit::expect_throw;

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

// A one-input cell whose input and output sit on the given supplies
Stick shifter(const std::string& input_supply, const std::string& output_supply) {
    Stick stick = cell_with({"A"}, "A");
    stick.ports[0].supply = input_supply;
    stick.ports[1].supply = output_supply;
    return stick;
}

const Corner TYPICAL{"tc_typical", "tt", 1.2, 25, {{"vddh", 3.3}}};
const Corner SLOW{"tc_slow", "ss", 1.08, 125, {{"vddh", 3.0}}};
const Corner FAST{"tc_fast", "ff", 1.32, -40, {{"vddh", 3.6}}};

// Device rows for each supply of the cell's signal ports: PMOS in the band on VDD, in an island on VDDH
Stick with_rows(Stick stick) {
    for (const char* supply : {"VDD", "VDDH"})
        for (const auto& port : stick.ports)
            if (port.supply == supply) {
                DeviceRow row;
                row.kind = port.supply == "VDD" ? 'p' : 'i';
                row.tokens = {supply, "A", "x"};
                stick.rows.push_back(row);
                break;
            }
    return stick;
}

// Liberty text of one cell with made-up figures: energies 0.1 pJ from VDD and 0.2 pJ from VDDH,
// leakage 1 and 2 pW from VDD and 10 and 20 pW from VDDH
std::string liberty_of(const Stick& given, const Corner& corner, const std::vector<Corner>& library_corners) {
    Stick stick = given.rows.empty() ? with_rows(given) : given;
    LibertyCell cell{&stick, 10, {}, {}};
    cell.result.arcs = find_arcs(stick);
    ArcTables tables;
    for (Table* table : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition, &tables.rise_energy,
                         &tables.fall_energy})
        table->assign(7, std::vector<double>(7, 0.1));
    for (auto [supply, energy] : {std::pair<std::string, double>{"VDD", 0.1}, {"VDDH", 0.2}}) {
        tables.rise_energy_by_supply[supply].assign(7, std::vector<double>(7, energy));
        tables.fall_energy_by_supply[supply].assign(7, std::vector<double>(7, energy));
    }
    cell.result.tables.assign(cell.result.arcs.size(), tables);
    for (const auto& input : stick.inputs()) cell.result.pins[input] = {0.003, 0.003};
    cell.result.leakage = {{{{"A", false}}, 11, {{"VDD", 1}, {"VDDH", 10}}}, {{{"A", true}}, 22, {{"VDD", 2}, {"VDDH", 20}}}};
    for (const auto& output : stick.outputs()) cell.max_capacitance_pf[output] = 0.1234;
    return write_liberty(corner, library_corners, TableAxes{}, {cell}, "unit");
}

size_t count_of(const std::string& text, const std::string& part) {
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

// Slew tables of the default axes, every row the given one
Table rows_of(const std::vector<double>& row) { return Table(TableAxes{}.slews_ns.size(), row); }

// max_capacitance of two tables that cross 2.5074 ns at 0.05 and 0.15 pF, in the given order
void check_max_capacitance_order(bool lower_first) {
    TableAxes axes;
    axes.loads_pf = {0.01, 0.1, 0.2};
    axes.slews_ns = {0.1, 2.5};
    Table early(2, {1, 2.5 + 0.5, 4}), late(2, {1, 2, 3});
    double found = max_capacitance(lower_first ? std::vector<Table>{early, late} : std::vector<Table>{late, early}, axes, "tc/Y");
    // early crosses 2.5 between 0.01 pF (1 ns) and 0.1 pF (3 ns): 0.01 + 0.75 * 0.09
    expect(std::fabs(found - 0.0775) < 1e-12, "0.0775 pF from the table that crosses first, in either order");
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Probe results of A & (B | C): arc A in three side states, then B and C in one each. Each job
// settles its two edges the given ns after their input edges.
void check_settling(const std::vector<std::pair<double, double>>& edges, double y_error = 0) {
    static Stick stick = cell_with({"A", "B", "C"}, "A & (B | C)");
    static CellSource source{stick, "unit.spice"};
    CharSettings settings;
    ProbePlan plan = plan_probe(source, TYPICAL, settings, "/nokit", "/tmp/unit_decks");
    expect(plan.arc_of_job == std::vector<size_t>{0, 0, 0, 1, 2}, "three probes for A, one each for B and C");
    double ramp = settings.axes.slews_ns.front() / 0.6, t1 = 0.1, t2 = t1 + ramp + settings.probe_ns;
    std::vector<Measurements> results;
    for (auto [first, second] : edges)
        results.push_back({{"p1", (t1 + ramp + first) * 1e-9}, {"p2", (t2 + ramp + second) * 1e-9}, {"y1", 1.2 + y_error}, {"y2", 0}});
    auto found = settling_times(plan, settings, results);
    std::vector<double> expected(3, 0);
    for (size_t k = 0; k < edges.size() && k < plan.arc_of_job.size(); ++k)
        expected[plan.arc_of_job[k]] = std::max({expected[plan.arc_of_job[k]], edges[k].first, edges[k].second});
    expect(found.size() == 3, "three arcs");
    for (size_t a = 0; a < 3; ++a) expect(std::fabs(found[a] - expected[a]) < 1e-6, "the longest settling of each arc");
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

// An up-shifter whose window 1 draws 2 fC from VDD and 1 fC from VDDH, and whose load takes
// 0.5 fC in window 1: the rise must get 2.4 fJ from VDD and 3.3 - 1.65 fJ from VDDH
void check_energy_by_supply() {
    static Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
    Stick stick = with_rows(shifter("VDD", "VDDH"));
    CellSource source{stick, "unit.spice"};
    CharSettings settings;
    settings.axes.slews_ns = {0.1};
    settings.axes.loads_pf = {0.01};
    settings.axes.capacitance_slew = settings.axes.capacitance_load = 0;
    CellPlan plan = plan_cell(source, corner, settings, "/nokit", "/tmp/unit_decks");
    auto results = fake_results(plan, {1e-11}, {{"q1_vdd_", -2e-15}, {"q2_vdd_", -1e-15}, {"q1_vddh_", -1e-15}, {"q2_vddh_", 0},
                                                {"qload1", 5e-16}, {"qload2", -5e-16}, {"y1_", 3.3}});
    CellResult result = assemble(plan, settings, results);
    const ArcTables& tables = result.tables[0];
    double vdd = tables.rise_energy_by_supply.at("VDD")[0][0], vddh = tables.rise_energy_by_supply.at("VDDH")[0][0];
    expect(std::fabs(vdd - 2.4e-3) < 1e-12, "2.4 fJ from VDD on the rise");
    expect(std::fabs(vddh - (3.3e-3 - 1.65e-3)) < 1e-12, "3.3 fJ from VDDH less the load's 1.65 fJ on the rise");
    expect(std::fabs(tables.rise_energy[0][0] - vdd - vddh) < 1e-12, "the supplies add up to the rise's total");
    expect(std::fabs(tables.fall_energy_by_supply.at("VDD")[0][0] - 1.2e-3) < 1e-12, "1.2 fJ from VDD on the fall");
    expect(std::fabs(tables.fall_energy_by_supply.at("VDDH")[0][0]) < 1e-12, "nothing from VDDH on the fall");
}

// A & (B | C), with A's three side states drawing the given fC from VDD in window 1 and the
// opposite order from VDDH: the split must be that of the state with the largest total
void check_energy_split_state(const std::vector<double>& vdd_fc, const std::vector<double>& vddh_fc) {
    static Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
    static Stick stick = with_rows(cell_with({"A", "B", "C"}, "A & (B | C)"));
    static CellSource source{stick, "unit.spice"};
    CharSettings settings;
    settings.axes.slews_ns = {0.1};
    settings.axes.loads_pf = {0.01};
    settings.axes.capacitance_slew = settings.axes.capacitance_load = 0;
    CellPlan plan = plan_cell(source, corner, settings, "/nokit", "/tmp/unit_decks");
    auto results = fake_results(plan, {1e-11, 1e-11, 1e-11}, {{"q1_", 0}, {"q2_", 0}, {"qload", 0}});
    size_t worst = 0;
    for (size_t k = 0; k < plan.points.size(); ++k) {
        if (plan.points[k].arc != 0) continue;
        size_t state = plan.points[k].state;
        results[k]["q1_vdd_0"] = -vdd_fc.at(state) * 1e-15;
        results[k]["q1_vddh_0"] = -vddh_fc.at(state) * 1e-15;
    }
    for (size_t state = 1; state < vdd_fc.size(); ++state)
        if (1.2 * vdd_fc[state] + 3.3 * vddh_fc[state] > 1.2 * vdd_fc[worst] + 3.3 * vddh_fc[worst]) worst = state;
    CellResult result = assemble(plan, settings, results);
    const ArcTables& tables = result.tables[0];
    expect(std::fabs(tables.rise_energy_by_supply.at("VDD")[0][0] - 1.2e-3 * vdd_fc[worst]) < 1e-12, "VDD's share of the worst state");
    expect(std::fabs(tables.rise_energy_by_supply.at("VDDH")[0][0] - 3.3e-3 * vddh_fc[worst]) < 1e-12, "VDDH's share of the worst state");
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

const unit::Checks CHECKS{
    {"shifter_type_lh", [] { expect(level_shifter_type(shifter("VDD", "VDDH"), TYPICAL) == "LH", "LH from VDD to VDDH"); }},
    {"shifter_type_hl", [] { expect(level_shifter_type(shifter("VDDH", "VDD"), TYPICAL) == "HL", "HL from VDDH to VDD"); }},
    {"shifter_type_none", [] { expect(level_shifter_type(shifter("VDD", "VDD"), TYPICAL).empty(), "no shift on one supply"); }},
    {"shifter_type_both",
     [] {
         Stick stick = cell_with({"A", "B"}, "A & B");
         stick.ports[0].supply = "VDDH";
         stick.ports.insert(stick.ports.begin() + 2, {"Z", "output", "VDDH"});
         stick.functions.push_back({"Z", "B", parse_expression("B"), 2});
         expect(level_shifter_type(stick, TYPICAL) == "HL_LH", "HL_LH, A down to Y and B up to Z");
     }},
    {"shifter_type_equal_supplies",
     [] {
         Corner equal{"tc_equal", "tt", 1.2, 25, {{"vddh", 1.2}}};
         expect_throw([&] { level_shifter_type(shifter("VDD", "VDDH"), equal); }, "neither LH nor HL");
     }},
    {"shifter_type_just_apart",
     [] {
         Corner above{"tc_above", "tt", 1.2, 25, {{"vddh", 1.2001}}}, below{"tc_below", "tt", 1.2, 25, {{"vddh", 1.1999}}};
         expect(level_shifter_type(shifter("VDD", "VDDH"), above) == "LH", "LH 0.1 mV up");
         expect(level_shifter_type(shifter("VDD", "VDDH"), below) == "HL", "HL 0.1 mV down");
     }},
    {"shifter_type_constant", [] { expect(level_shifter_type(cell_with({}, "1"), TYPICAL).empty(), "no shift in a tie"); }},
    {"supply_range_order",
     [] {
         auto forward = supply_range({"VDDH"}, {SLOW, TYPICAL, FAST}), backward = supply_range({"VDDH"}, {FAST, TYPICAL, SLOW});
         expect(forward == std::make_pair(3.0, 3.6) && backward == forward, "3 V to 3.6 V in either order");
         expect(supply_range({"VDD", "VDDH"}, {TYPICAL}) == std::make_pair(1.2, 3.3), "both supplies at one corner");
     }},
    {"supply_range_empty", [] { expect_throw([] { supply_range({"VDD"}, {}); }, "needs a supply and a corner"); }},
    {"supply_range_unknown_supply", [] { expect_throw([] { supply_range({"VIO"}, {TYPICAL}); }, "gives no voltage for VIO"); }},
    {"liberty_shifter_lh",
     [] {
         std::string text = liberty_of(shifter("VDD", "VDDH"), TYPICAL, {TYPICAL, SLOW, FAST});
         for (const char* part : {"    is_level_shifter : true;\n    level_shifter_type : LH;\n",
                                  "    input_voltage_range (1.08, 1.32);\n    output_voltage_range (3, 3.6);\n",
                                  "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      input_signal_level : VDD;\n"
                                  "      level_shifter_data_pin : true;\n",
                                  "      direction : output;\n      related_power_pin : VDDH;\n"})
             expect(holds(text, part), std::string("the text '") + part + "'");
     }},
    {"liberty_shifter_hl",
     [] {
         std::string text = liberty_of(shifter("VDDH", "VDD"), SLOW, {TYPICAL, SLOW, FAST});
         expect(holds(text, "level_shifter_type : HL;"), "type HL");
         expect(holds(text, "input_voltage_range (3, 3.6);") && holds(text, "output_voltage_range (1.08, 1.32);"), "ranges of VDDH in, VDD out");
         expect(holds(text, "input_signal_level : VDDH;"), "A at the VDDH level");
     }},
    {"liberty_power_per_rail",
     [] {
         std::string text = liberty_of(with_rows(shifter("VDD", "VDDH")), TYPICAL, {TYPICAL, SLOW, FAST});
         expect(count_of(text, "internal_power ()") == 2, "two internal_power groups");
         expect(holds(text, "related_pin : \"A\";\n        related_pg_pin : VDD;\n        rise_power (energy_7x7) {\n          values ( \\\n            \"0.1,"),
                "VDD's energy under related_pg_pin VDD");
         expect(holds(text, "related_pin : \"A\";\n        related_pg_pin : VDDH;\n        rise_power (energy_7x7) {\n          values ( \\\n            \"0.2,"),
                "VDDH's energy under related_pg_pin VDDH");
         expect(holds(text, "when : \"A\";\n      related_pg_pin : VDDH;\n      value : 20;"), "leakage of VDDH with A high");
         expect(holds(text, "when : \"!A\";\n      related_pg_pin : VDD;\n      value : 1;"), "leakage of VDD with A low");
         expect(count_of(text, "leakage_power ()") == 4, "two states on two rails");
         expect(holds(text, "pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n      std_cell_main_rail : true;"),
                "VDD as the main rail");
         expect(count_of(text, "std_cell_main_rail") == 1, "one main rail");
         expect(holds(text, "max_capacitance : 0.1234;"), "the output's own max_capacitance");
     }},
    {"liberty_power_one_rail",
     [] {
         std::string text = liberty_of(with_rows(shifter("VDD", "VDD")), TYPICAL, {TYPICAL, SLOW, FAST});
         expect(count_of(text, "internal_power ()") == 1 && count_of(text, "related_pg_pin : VDD;") == 3, "VDD's groups only");
         expect(!holds(text, "VDDH;\n      value") && !holds(text, "std_cell_main_rail"), "nothing on VDDH and no main rail");
     }},
    {"liberty_missing_max_capacitance",
     [] {
         Stick stick = with_rows(cell_with({"A"}, "!A"));
         LibertyCell cell{&stick, 10, {}, {}};
         cell.result.arcs = find_arcs(stick);
         cell.result.pins["A"] = {0.003, 0.003};
         cell.result.leakage = {{{{"A", false}}, 1, {{"VDD", 1}}}, {{{"A", true}}, 2, {{"VDD", 2}}}};
         Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
         expect_throw([&] { write_liberty(corner, {corner}, TableAxes{}, {cell}, "unit"); }, "output Y has no max_capacitance");
     }},
    {"liberty_missing_rail_leakage",
     [] {
         Stick stick = with_rows(shifter("VDD", "VDDH"));
         LibertyCell cell{&stick, 10, {}, {{"Y", 0.3}}};
         cell.result.pins["A"] = {0.003, 0.003};
         cell.result.leakage = {{{{"A", false}}, 1, {{"VDD", 1}}}, {{{"A", true}}, 2, {{"VDD", 2}}}};
         Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
         expect_throw([&] { write_liberty(corner, {corner}, TableAxes{}, {cell}, "unit"); }, "no leakage was measured on VDDH");
     }},
    {"drawn_supplies_shifter", [] { expect(drawn_supplies(with_rows(shifter("VDD", "VDDH"))) == std::vector<std::string>{"VDD", "VDDH"}, "VDD and VDDH"); }},
    {"drawn_supplies_one_rail", [] { expect(drawn_supplies(with_rows(shifter("VDD", "VDD"))) == std::vector<std::string>{"VDD"}, "VDD alone"); }},
    {"drawn_supplies_nmos_source",
     [] {
         Stick stick = shifter("VDD", "VDD");
         DeviceRow row;
         row.tokens = {"VDDH", "A", "Y"};
         stick.rows.push_back(row);
         expect(drawn_supplies(stick) == std::vector<std::string>{"VDDH"}, "VDDH from an NMOS drain on it");
     }},
    {"drawn_supplies_tie",
     [] {
         Stick stick = cell_with({}, "1");
         stick.ties = {"VSS", "VDD"};
         expect(drawn_supplies(stick) == std::vector<std::string>{"VDD"}, "VDD from the NWell tie");
         stick.ties.clear();
         expect(drawn_supplies(stick).empty(), "nothing without rows or ties");
     }},
    {"energy_by_supply", [] { check_energy_by_supply(); }},
    {"energy_split_first_state", [] { check_energy_split_state({3, 1, 1}, {1, 0.5, 0.2}); }},
    {"energy_split_last_state", [] { check_energy_split_state({1, 1, 3}, {0.2, 0.5, 1}); }},
    {"energy_split_rails_disagree", [] { check_energy_split_state({5, 1, 1}, {0.1, 2, 0.1}); }},
    {"max_capacitance_first_lower", [] { check_max_capacitance_order(true); }},
    {"max_capacitance_second_lower", [] { check_max_capacitance_order(false); }},
    {"max_capacitance_never_reached",
     [] { expect(max_capacitance({rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.0})}, TableAxes{}, "tc/Y") == 0.3, "the last load"); }},
    {"max_capacitance_at_the_limit",
     [] { expect(max_capacitance({rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.5074})}, TableAxes{}, "tc/Y") == 0.3, "the last load at 2.5074 ns"); }},
    {"max_capacitance_just_past",
     [] {
         double found = max_capacitance({rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.5075})}, TableAxes{}, "tc/Y");
         expect(found < 0.3 && found >= 0.2999, "just under the last load at 2.5075 ns");
     }},
    {"max_capacitance_rounds_down",
     [] {
         // 1 to 3 ns between 0.18 and 0.3 pF crosses 2.5074 at 0.270444 pF
         double found = max_capacitance({rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1, 3})}, TableAxes{}, "tc/Y");
         expect(std::fabs(found - 0.2704) < 1e-12, "0.2704 pF, rounded down");
     }},
    {"max_capacitance_first_crossing",
     [] {
         double found = max_capacitance({rows_of({0.1, 0.2, 0.3, 0.5, 3.5, 2.0, 2.0})}, TableAxes{}, "tc/Y");
         expect(found < 0.108 && found > 0.0648, "the first crossing, where the slew comes back");
     }},
    {"max_capacitance_worst_row",
     [] {
         Table table = rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.0});
         table.back() = {0.1, 0.2, 0.3, 0.5, 0.8, 3.0, 4.0};
         double found = max_capacitance({table}, TableAxes{}, "tc/Y");
         expect(found < 0.18 && found > 0.108, "the largest input slew's row decides");
     }},
    {"max_capacitance_past_at_least_load",
     [] {
         Table table = rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.0});
         table.back() = {2.6, 2.7, 2.8, 2.9, 3, 3.1, 3.2};
         expect(max_capacitance({rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.0}), table}, TableAxes{}, "tc/Y") == 0.001, "the least load");
     }},
    {"max_capacitance_no_table", [] { expect_throw([] { max_capacitance({}, TableAxes{}, "tc/Y"); }, "tc/Y: no slew table"); }},
    {"max_capacitance_ragged",
     [] {
         Table table = rows_of({0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 2.0});
         table[3].pop_back();
         expect_throw([&] { max_capacitance({table}, TableAxes{}, "tc/Y"); }, "6 entries for 7 loads");
     }},
    {"max_capacitance_short",
     [] { expect_throw([] { max_capacitance({Table(3, std::vector<double>(7, 0.1))}, TableAxes{}, "tc/Y"); }, "3 rows for 7 input slews"); }},
    {"max_capacitance_not_a_number",
     [] { expect_throw([] { max_capacitance({rows_of({0.1, 0.2, std::nan(""), 0.5, 0.8, 1.2, 2.0})}, TableAxes{}, "tc/Y"); }, "is not a time"); }},
    {"liberty_not_a_shifter",
     [] {
         std::string text = liberty_of(shifter("VDD", "VDD"), TYPICAL, {TYPICAL, SLOW, FAST});
         for (const char* word : {"level_shifter", "input_signal_level", "voltage_range"})
             expect(!holds(text, word), std::string("no ") + word);
     }},
    {"settle_window_least", [] { expect(settle_window(2, CharSettings{}) == 10, "never under settle_ns"); }},
    {"settle_window_exact", [] { expect(settle_window(8, CharSettings{}) == 12, "8 ns with its margin, 12 ns"); }},
    {"settle_window_just_over", [] { expect(settle_window(8.0001, CharSettings{}) == 13, "a whole ns more just past 12 ns"); }},
    {"settle_window_just_over_least", [] { expect(settle_window(10.0 / 1.5 + 1e-6, CharSettings{}) == 11, "11 ns just past 10 ns"); }},
    {"settle_window_garbled", [] { expect_throw([] { settle_window(std::nan(""), CharSettings{}); }, "is not a time"); }},
    {"settling_state_first_longer", [] { check_settling({{14.2, 1}, {3.1, 1}, {2, 1}, {1, 1}, {1, 1}}); }},
    {"settling_state_last_longer", [] { check_settling({{2, 1}, {3.1, 1}, {14.2, 1}, {1, 1}, {1, 1}}); }},
    {"settling_second_edge_longer", [] { check_settling({{2, 9.5}, {3.1, 1}, {2, 1}, {1, 7}, {6, 1}}); }},
    {"settling_before_ramp_end", [] { check_settling({{-0.01, -0.01}, {-0.01, -0.01}, {-0.01, -0.01}, {1, 1}, {1, 1}}); }},
    {"settling_inside_band", [] { check_settling({{5, 5}, {5, 5}, {5, 5}, {5, 5}, {5, 5}}, -0.0239); }},
    {"settling_outside_band",
     [] { expect_throw([] { check_settling({{5, 5}, {5, 5}, {5, 5}, {5, 5}, {5, 5}}, -0.0241); }, "in the settling probe"); }},
    {"settling_missing_results", [] { expect_throw([] { check_settling({{5, 5}}); }, "expected 5 probe results"); }},
    {"windows_reach_the_decks",
     [] {
         Stick stick = cell_with({"A"}, "!A");
         CellSource source{stick, "unit.spice"};
         CharSettings settings;
         settings.axes.slews_ns = {0.06};
         settings.axes.loads_pf = {0.01};
         settings.axes.capacitance_slew = settings.axes.capacitance_load = 0;
         CellPlan plan = plan_cell(source, TYPICAL, settings, "/nokit", "/tmp/unit_decks", {25});
         // Ramp 0.1 ns from t1 = 0.1 ns, then 25 ns before the input falls
         expect(holds(plan.jobs[0].text, "pwl(0 0 1e-10 0 2e-10 1.2 2.52e-08 1.2 2.53e-08 0)"), "the fall at 25.2 ns");
         expect(holds(plan.jobs[0].text, "tran 10p 5.03e-08 0 50p"), "the run to 50.3 ns");
         expect_throw([&] { plan_cell(source, TYPICAL, settings, "/nokit", "/tmp/unit_decks", {25, 25}); }, "2 windows for 1 arcs");
     }},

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
     [] { expect(worst_leakage({{{{"A", false}}, 80, {}}, {{{"A", true}}, 40, {}}}) == 80, "80 pW, the larger state"); }},
    {"worst_leakage_second_larger",
     [] { expect(worst_leakage({{{{"A", false}}, 40, {}}, {{{"A", true}}, 80, {}}}) == 80, "80 pW, the larger state"); }},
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
    // Magic writes parallel pieces apart or as one capacitor depending on its run, and both must
    // give the same netlist: 1.002e-17 + 2.6413e-16 is exactly 2.7415e-16, a tie at four digits
    {"merge_split_equals_single",
     [] {
         std::string split = merge_capacitors(".subckt x A B\nC1 A B 1.002e-17\nC2 B A 2.6413e-16\n.ends x\n", "x.spice");
         std::string single = merge_capacitors(".subckt x A B\nC1 A B 2.7415e-16\n.ends x\n", "x.spice");
         expect(split == single && single == ".subckt x A B\nCm0 A B 2.742e-16\n.ends x\n", "one line for both, not '" + split + "'");
     }},
    {"merge_rounds_half_up_below_a_tie",
     [] {
         std::string text = merge_capacitors(".subckt x A B\nC1 A B 2.74149e-16\nC2 A n 9.9996E-17\n.ends x\n", "x.spice");
         expect(text == ".subckt x A B\nCm0 A B 2.741e-16\nCm1 A n 1e-16\n.ends x\n", "rounded and carried, not '" + text + "'");
     }},
    {"merge_negative_capacitor",
     [] { expect_throw([] { merge_capacitors(".subckt x A B\nC1 A B -1e-17\n.ends x\n", "x.spice"); }, "x.spice:2: cannot read the capacitor"); }},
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
         LibertyCell cell{&stick, 10, {}, {{"Y", 0.3}}};
         cell.result.pins["A"] = {0.003, 0.003};
         cell.result.leakage = {{{{"A", false}}, 1, {}}, {{{"A", true}}, 2, {}}};
         Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
         expect_throw([&] { write_liberty(corner, {corner}, TableAxes{}, {cell}, "unit"); }, "no arc from A to Y");
     }},
    {"liberty_missing_capacitance",
     [] {
         Stick stick = cell_with({"A"}, "!A");
         LibertyCell cell{&stick, 10, {}, {{"Y", 0.3}}};
         cell.result.leakage = {{{{"A", false}}, 1, {}}};
         Corner corner{"tc_corner", "tt", 1.2, 25, {{"vddh", 3.3}}};
         expect_throw([&] { write_liberty(corner, {corner}, TableAxes{}, {cell}, "unit"); }, "input A has no measured capacitance");
     }},
};

}  // namespace

int main(int argc, char** argv) { return unit::run("hasp-unit", CHECKS, argc, argv); }
