// ngspice decks: model header, parallel runs and the measurement reader
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "corner.hpp"

namespace hasp {

struct SpiceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Transient settings of every characterisation deck. chgtol is 1e-16 C because ngspice's default
// of 1e-14 C is ten times the charge of a 1 fF node at 1 V, which put 20/80 slews 6 % high.
const char* const SPICE_OPTIONS = ".options method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16";
const char* const MAX_STEP = "50p";

// .lib lines for the kit's MOS models at the corner's process, its temperature and its parameters
std::string model_header(const std::string& kit_root, const Corner& corner);

// A variable that signoff sets for a bench command; unset or empty fails
std::string signoff_variable(const char* name);

// Where a bench command runs: its corner, model header (absolute) and the cell's netlist
struct BenchCorner {
    std::string name, header, netlist;
    double vdd = 0, vddh = 0;
};

// From signoff's variables, or with a limits file from its corner, whose header is then written
// into folder. An empty netlist stays empty; a header or netlist that is named must exist.
BenchCorner bench_corner(const std::string& limits, const std::string& corner_name, const std::string& netlist,
                         const std::string& folder, const std::string& kit_root);

// SPICE names are not case-sensitive, so they are compared in lower case
std::string lower(std::string text);

// Instance parameters of the kit's device subcircuits, in lower case by lower-case model name, from
// the .subckt lines of the kit's ngspice models. A model that the kit does not define fails.
using DeviceParameters = std::map<std::string, std::set<std::string>>;
DeviceParameters device_parameters(const std::string& kit_root, const std::set<std::string>& models);

// .spiceinit for a run folder: the kit's compiled models and one thread
std::string spiceinit_text(const std::string& kit_root);

struct SpiceJob {
    std::string deck;                   // path of the deck to write and run; the log goes beside it
    std::string text;                   // the deck
    std::vector<std::string> expected;  // every name the deck must print as "name = number"
    std::string what;                   // cell, arc and corner, for messages
};

using Measurements = std::map<std::string, double>;

// Reads "name = number" lines. A name in expected that is missing, printed as anything but a
// number, or an ngspice error in the log fails with the deck named.
Measurements read_measurements(const std::string& log, const std::vector<std::string>& expected, const std::string& deck);

// Whether text is a number as ngspice reads it: digits with an optional exponent, then any letters,
// which ngspice takes as a scale (f, p, n, u, m, k, meg, g, t) and a unit, as in 57f or 0.74u
bool spice_number(const std::string& text);

// The first line of an ngspice log that names an error, trimmed, or empty when none does
std::string spice_failure(const std::string& log);

// Runs every job with at most jobs ngspice processes at once, each worker in its own folder
// under run_root, and returns the measurements in job order. The first failure stops the run, and
// ngspice missing from PATH stops it before any deck.
std::vector<Measurements> run_spice(const std::vector<SpiceJob>& jobs, int workers, const std::string& run_root,
                                    const std::string& kit_root);

}  // namespace hasp
