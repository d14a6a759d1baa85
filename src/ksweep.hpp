// P/N sweep of an inverter with a fanout-of-four load, and the ratios found from it
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace hasp {

struct SweepError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One device and supply pairing. The measured stage runs on supply, its driver on drive.
struct Pairing {
    std::string name;
    std::string nmos, pmos;
    double nmos_length = 0, pmos_length = 0;  // um
    std::string supply, drive;                // "vdd" or "vddh", as the header's .param names them
    double first_ratio = 0;
    int points = 0;
    double stop_ns = 0;  // transient length, several times the slowest delay of the sweep
};

// Every finger is NMOS_WIDTH wide: the NMOS is one finger and the PMOS is P/N fingers.
const double NMOS_WIDTH = 1.0;  // um
const double RATIO_STEP = 1.189207115002721;  // 2^(1/4)
const double DRIVER_RATIO = 2.0;

const std::vector<Pairing>& pairings();
const Pairing& find_pairing(const std::string& name);
std::vector<double> sweep_ratios(const Pairing& pairing);

struct SweepPoint {
    double ratio = 0, rise = 0, fall = 0;  // delays in ps
};

// Reads "ratio rise fall" lines; blank lines and lines starting with # are skipped. Ratios must
// rise from line to line and every value must be a positive number.
std::vector<SweepPoint> read_sweep(std::istream& input, const std::string& name);
std::string write_sweep(const std::vector<SweepPoint>& points);

// The ratio at which rise and fall delays are equal, interpolated in log(ratio) on log(rise/fall)
// between the two points that bracket it. Fails when the crossing is not inside the sweep.
double equal_delay_ratio(const std::vector<SweepPoint>& points);

// The ratio of least (rise + fall) / 2, from a parabola in log(ratio) through the least point and
// its two neighbours. Fails when the least point is an end of the sweep.
double least_average_ratio(const std::vector<SweepPoint>& points);

struct SweepSupplies {
    double vdd = 0, vddh = 0;
    double of(const std::string& name) const;
};

// An extracted cell put in place of the swept inverter, with ports A Y VDD VSS VDDH
struct SweepCell {
    std::string name, netlist;
};

// One transient for one ratio, or for the cell where one is given. It prints tpr and tpf in seconds.
std::string sweep_deck(const Pairing& pairing, double ratio, const SweepSupplies& supplies, const std::string& header,
                       const std::string& title, const SweepCell& cell = {});

}  // namespace hasp
