// NLDM characterisation of a cell's extracted netlist in ngspice
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "corner.hpp"
#include "spice.hpp"
#include "stick.hpp"

namespace hasp {

using Table = std::vector<std::vector<double>>;  // [slew][load]

struct TableAxes {
    std::vector<double> slews_ns{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
    std::vector<double> loads_pf{0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};
    size_t capacitance_slew = 1, capacitance_load = 1;  // table point whose input charge gives pin capacitance
};

struct CharSettings {
    TableAxes axes;
    double settle_ns = 10;       // least time after each input edge for the output to settle
    double probe_ns = 100;       // time after each input edge in the settling probe
    double settle_margin = 1.5;  // an arc's window over its probe's settling time
    std::string max_step = MAX_STEP;
    std::string print_step = "10p";
};

// One input to one output, with the side inputs held in one of the states that let it through
struct Arc {
    std::string input, output;
    std::string sense;                          // positive_unate or negative_unate
    std::vector<std::map<std::string, bool>> side_states;
};

// Lower-case names of the transistor models that the stick's rows draw
std::set<std::string> drawn_models(const Stick& stick);

// The extracted netlist as the testbench instantiates it: one .subckt named as the cell, with the
// stick's ports in the stick's order, and every transistor model that the stick draws. Each
// transistor is an X line on four nodes whose parameters are numbers that the kit's device takes.
// Anything else stops with the file and line, before any simulation.
void check_netlist(const std::string& netlist, const std::string& path, const Stick& stick, const DeviceParameters& parameters);

std::vector<Arc> find_arcs(const Stick& stick);

// Power ports that some device's diffusion or well connects to, in port order
std::vector<std::string> drawn_supplies(const Stick& stick);

struct ArcTables {
    Table cell_rise, cell_fall, rise_transition, fall_transition, rise_energy, fall_energy;  // ns, ns, pJ
    std::map<std::string, Table> rise_energy_by_supply, fall_energy_by_supply;  // pJ, adding up to the totals
};

struct PinCapacitance {
    double rise = 0, fall = 0;  // pF
};

struct LeakageState {
    std::map<std::string, bool> inputs;
    double power_pw = 0;
    std::map<std::string, double> supply_pw;  // adding up to power_pw
};

struct CellResult {
    std::string cell;
    std::vector<Arc> arcs;
    std::vector<ArcTables> tables;  // one per arc
    std::map<std::string, PinCapacitance> pins;
    std::vector<LeakageState> leakage;
};

struct CellSource {
    Stick stick;
    std::string netlist;  // the netlist that signoff extract wrote, with its capacitors merged
};

// Magic splits the coupling capacitance between two nets into a different set of parallel
// capacitors from run to run. Merging them per pair of nets, rounded to four digits, gives the
// same circuit every time, so the views are the same on every build.
std::string merge_capacitors(const std::string& netlist, const std::string& path);

// The settling probe: one deck per arc and side state at the smallest slew and the largest load,
// where the output settles last, with probe_ns after each edge
struct ProbePlan {
    const CellSource* source = nullptr;
    const Corner* corner = nullptr;
    std::vector<Arc> arcs;
    std::vector<SpiceJob> jobs;
    std::vector<size_t> arc_of_job;
};

ProbePlan plan_probe(const CellSource& source, const Corner& corner, const CharSettings& settings, const std::string& kit_root,
                     const std::string& deck_folder);

// Longest time from the end of an input edge until the output is within 2 % of its rail, in ns,
// for each arc over its side states and both edges. An output that is not within 2 % at the end
// of the probe stops the run.
std::vector<double> settling_times(const ProbePlan& plan, const CharSettings& settings, const std::vector<Measurements>& results);

// The time after each input edge in an arc's table decks: the settling time with its margin,
// rounded up to a whole ns, and never less than settle_ns
double settle_window(double settling_ns, const CharSettings& settings);

// Decks for one cell at one corner, and the step that turns their measurements into results
struct CellPlan {
    const CellSource* source = nullptr;
    const Corner* corner = nullptr;
    std::vector<Arc> arcs;
    std::vector<double> windows_ns;  // per arc, the time after each input edge
    std::vector<SpiceJob> jobs;
    struct Point {
        size_t arc, state, slew;
    };
    std::vector<Point> points;  // job index -> what it measured; the leakage deck comes last
};

// windows_ns gives each arc's time after an input edge; left empty, every arc gets settle_ns
CellPlan plan_cell(const CellSource& source, const Corner& corner, const CharSettings& settings, const std::string& kit_root,
                   const std::string& deck_folder, const std::vector<double>& windows_ns = {});

// Worst over side states for delays, slews, energies and capacitance; leakage in every state
CellResult assemble(const CellPlan& plan, const CharSettings& settings, const std::vector<Measurements>& results);

// Entry-by-entry worst of two tables of one shape
Table worst_of(const Table& first, const Table& second);

// Largest load in pF at which every output slew of the tables stays within the last slew index,
// interpolated linearly between loads and rounded down to 0.1 fF. The last load where no slew
// gets there, and the least load where a slew is past it already there. what names the tables
// in errors.
double max_capacitance(const std::vector<Table>& transitions, const TableAxes& axes, const std::string& what);

}  // namespace hasp
