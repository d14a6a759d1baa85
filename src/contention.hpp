// DC contention sweep of a ratioed level shifter: the lowest VDD at which its latch still flips
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice.hpp"

namespace hasp {

struct ContentionError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const double STEP_VOLTS = 0.01;
const double LOWER_END = 0.30;    // V, the sweep's last step
const double RAIL_SHARE = 0.10;   // a node counts as at a rail within this share of VDDH
const double SETTLE_VOLTS = 0.01; // largest change of Y, out or outb over the last SETTLE_NS of the wait
const double SETTLE_NS = 50;

// The waits are long and flat, so the time step is capped at 5 ns instead of the characteriser's
// MAX_STEP. A 50 ps cap found the same flip voltage and delay at sf -40 C for 22 times the CPU.
const char* const CONTENTION_MAX_STEP = "5n";

// One VDD step simulates both switches. VDD starts at the corner's value and is lowered to the
// step before each edge, so the stored state is always set at full VDD. Times in ns.
struct Timeline {
    double set = 100, ramp = 50, hold = 150, edge = 0.1, wait = 500;
    double rise_edge() const { return set + ramp + hold; }
    double rise_end() const { return rise_edge() + wait; }
    double fall_edge() const { return rise_end() + ramp + hold + ramp + hold; }
    double fall_end() const { return fall_edge() + wait; }
};

enum class Edge { rise, fall };
std::string edge_name(Edge edge);

// Node voltages of the latch and its output at one moment
struct Probe {
    double y = 0, out = 0, outb = 0;
};

// One switch of the input at one VDD step: the state just before the edge, SETTLE_NS before the
// end of the wait and at its end, and the delay from A to Y at half VDDH
struct Switch {
    double vdd = 0;
    Edge edge = Edge::rise;
    Probe before, late, end;
    double delay_ns = 0;
};

enum class Outcome { switched, state_not_held, not_switched, unsettled };

// Every outcome but switched is a failure of the step
Outcome judge(const Switch& step, double vddh);
std::string explain(const Switch& step, double vddh);

struct Sweep {
    std::string corner;
    double start_vdd = 0, vddh = 0, lower_end = LOWER_END;
    std::vector<Switch> switches;
};

// The table that the sweep keeps beside its decks and that --table reads back. Lines:
//   corner NAME, vdd START, vddh VOLTS, lower VOLTS
//   VDD EDGE Y OUT OUTB (before) Y OUT OUTB (late) Y OUT OUTB (end) DELAY_NS
// Blank lines and lines starting with # are skipped. A line that cannot be read fails with its number.
Sweep read_table(std::istream& input, const std::string& name);
std::string write_table(const Sweep& sweep, const std::string& first_line);

struct Flip {
    double vdd = 0;       // lowest step above the first failing one
    double delay_ns = 0;  // the slower switch at that step
    std::string next;     // why the step below it failed
};

// Steps go down from the corner's VDD in STEP_VOLTS and each needs both switches. Fails when the
// first step fails, when no step fails down to the lower end, and when the steps have a gap or
// stop short of both.
Flip find_flip(const Sweep& sweep);

// True once the sweep holds a failing step or has reached its lower end
bool sweep_done(const Sweep& sweep);

std::vector<double> sweep_steps(double start_vdd, double lower_end);

struct ContentionDeck {
    std::string title, header, netlist, cell;
    double full_vdd = 0, vddh = 0;
    std::vector<double> steps;
    std::string max_step = CONTENTION_MAX_STEP;
};

// One ngspice run over several steps, and the names that it prints for step index i
std::string contention_deck(const ContentionDeck& deck);
std::vector<std::string> step_names(size_t index);
Switch read_switch(const Measurements& values, size_t index, double vdd, Edge edge);

}  // namespace hasp
