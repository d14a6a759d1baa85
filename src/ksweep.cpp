#include "ksweep.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "spice.hpp"
#include "template.hpp"

namespace hasp {

const std::vector<Pairing>& pairings() {
    static const std::vector<Pairing> all = {
        {"lv_vdd", "sg13_lv_nmos", "sg13_lv_pmos", 0.13, 0.13, "vdd", "vdd", 0.5, 15, 4},
        {"hv_vddh", "sg13_hv_nmos", "sg13_hv_pmos", 0.45, 0.40, "vddh", "vddh", 0.5, 17, 8},
        {"hv_vdd", "sg13_hv_nmos", "sg13_hv_pmos", 0.45, 0.40, "vdd", "vddh", 1.0, 33, 12},
    };
    return all;
}

const Pairing& find_pairing(const std::string& name) {
    for (const auto& pairing : pairings())
        if (pairing.name == name) return pairing;
    throw SweepError("no pairing named " + name);
}

std::vector<double> sweep_ratios(const Pairing& pairing) {
    std::vector<double> ratios;
    for (int i = 0; i < pairing.points; ++i) ratios.push_back(pairing.first_ratio * std::pow(RATIO_STEP, i));
    return ratios;
}

std::vector<SweepPoint> read_sweep(std::istream& input, const std::string& name) {
    std::vector<SweepPoint> points;
    std::string text;
    for (int line = 1; std::getline(input, text); ++line) {
        std::istringstream words(text);
        std::string first;
        if (!(words >> first) || first[0] == '#') continue;

        std::vector<double> values;
        for (std::string word = first;;) {
            auto value = parse_number(word);
            if (!value || *value <= 0)
                throw SweepError(name + ":" + std::to_string(line) + ": '" + word + "' is not a positive number");
            values.push_back(*value);
            if (!(words >> word)) break;
        }
        if (values.size() != 3) throw SweepError(name + ":" + std::to_string(line) + ": expected ratio, rise and fall");
        if (!points.empty() && values[0] <= points.back().ratio)
            throw SweepError(name + ":" + std::to_string(line) + ": ratios must rise from line to line");
        points.push_back({values[0], values[1], values[2]});
    }
    if (points.size() < 3) throw SweepError(name + ": a sweep needs at least three points");
    return points;
}

std::string write_sweep(const std::vector<SweepPoint>& points) {
    std::ostringstream out;
    out << "# ratio rise_ps fall_ps\n";
    out.precision(6);
    for (const auto& point : points) out << point.ratio << " " << point.rise << " " << point.fall << "\n";
    return out.str();
}

namespace {

std::string describe(double ratio) {
    std::ostringstream out;
    out.precision(4);
    out << ratio;
    return out.str();
}

}  // namespace

double equal_delay_ratio(const std::vector<SweepPoint>& points) {
    std::vector<double> skew;
    for (const auto& point : points) skew.push_back(std::log(point.rise / point.fall));

    if (skew.front() <= 0)
        throw SweepError("rise is not slower than fall at the first ratio (" + describe(points.front().ratio) +
                         "), so rise and fall cross at or below the sweep");
    if (skew.back() >= 0)
        throw SweepError("rise is not faster than fall at the last ratio (" + describe(points.back().ratio) +
                         "), so rise and fall cross at or above the sweep");

    size_t cross = 0;
    while (skew[cross + 1] > 0) ++cross;
    for (size_t i = cross + 1; i < skew.size(); ++i)
        if (skew[i] > 0) throw SweepError("rise and fall cross more than once, near " + describe(points[cross].ratio) +
                                          " and " + describe(points[i].ratio));

    double low = std::log(points[cross].ratio), high = std::log(points[cross + 1].ratio);
    return std::exp(low + (high - low) * skew[cross] / (skew[cross] - skew[cross + 1]));
}

double least_average_ratio(const std::vector<SweepPoint>& points) {
    std::vector<double> average;
    for (const auto& point : points) average.push_back((point.rise + point.fall) / 2);

    size_t least = std::min_element(average.begin(), average.end()) - average.begin();
    if (least == 0 || least + 1 == points.size())
        throw SweepError("the least average delay is at an end of the sweep (ratio " + describe(points[least].ratio) + ")");

    // Vertex of the parabola through the three points
    double x0 = std::log(points[least - 1].ratio), x1 = std::log(points[least].ratio), x2 = std::log(points[least + 1].ratio);
    double y0 = average[least - 1], y1 = average[least], y2 = average[least + 1];
    double numerator = (x1 - x0) * (x1 - x0) * (y1 - y2) - (x1 - x2) * (x1 - x2) * (y1 - y0);
    double denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0);
    if (denominator == 0) return points[least].ratio;
    return std::exp(x1 - 0.5 * numerator / denominator);
}

double SweepSupplies::of(const std::string& name) const {
    if (name == "vdd") return vdd;
    if (name == "vddh") return vddh;
    throw SweepError("no supply named " + name);
}

std::string sweep_deck(const Pairing& pairing, double ratio, const SweepSupplies& supplies, const std::string& header,
                       const std::string& title, const SweepCell& cell) {
    double supply = supplies.of(pairing.supply), drive = supplies.of(pairing.drive);
    std::ostringstream deck;
    deck.precision(8);
    deck << "* " << title << "\n";
    deck << ".include " << header << "\n";
    if (!cell.name.empty()) deck << ".include " << cell.netlist << "\n";
    deck << SPICE_OPTIONS << "\n\n";

    deck << ".subckt inverter in out high low fingers=1\n";
    deck << "xn out in low low " << pairing.nmos << " w=" << NMOS_WIDTH << "u l=" << pairing.nmos_length << "u\n";
    deck << "xp out in high high " << pairing.pmos << " w=" << NMOS_WIDTH << "u l=" << pairing.pmos_length << "u m={fingers}\n";
    deck << ".ends\n\n";

    deck << "vsupply supply 0 " << supply << "\n";
    deck << "vdrive drive 0 " << drive << "\n";
    if (!cell.name.empty()) deck << "vvddh vddh 0 " << supplies.vddh << "\n";
    deck << "vin in 0 pulse(" << drive << " 0 100p 20p 20p 100n 200n)\n\n";

    // Driver chain
    deck << "xpre in pre drive 0 inverter fingers=" << DRIVER_RATIO << "\n";
    for (int i = 0; i < 3; ++i) deck << "xpreload" << i << " pre preload" << i << " drive 0 inverter fingers=" << DRIVER_RATIO << "\n";
    deck << "xdriver pre edge drive 0 inverter fingers=" << DRIVER_RATIO << "\n";
    for (int i = 0; i < 4; ++i) deck << "xdriverload" << i << " edge driverload" << i << " drive 0 inverter fingers=" << DRIVER_RATIO << "\n";
    deck << "\n";

    // Both stages see the driver's falling edge, one of them mirrored. A driver of the swept ratio
    // would hand the stage a fast and a slow edge whenever P/N is off k, and that skew swamps the
    // stage's own, so the crossing would follow the driver rather than the devices.
    deck << "bcopy falling 0 v=v(edge)\n";
    deck << "bmirror rising 0 v=" << drive << "-v(edge)\n";
    auto stage = [&](const std::string& name, const std::string& in, const std::string& out) {
        deck << "x" << name << " " << in << " " << out << " supply 0 ";
        if (cell.name.empty()) deck << "inverter fingers=" << ratio << "\n";
        else deck << "vddh " << cell.name << "\n";
    };
    stage("rise", "falling", "rise_out");
    stage("fall", "rising", "fall_out");
    for (int i = 0; i < 4; ++i) {
        stage("riseload" + std::to_string(i), "rise_out", "riseload" + std::to_string(i));
        stage("fallload" + std::to_string(i), "fall_out", "fallload" + std::to_string(i));
    }
    deck << "\n";

    deck << ".tran 5p " << pairing.stop_ns << "n 0 " << MAX_STEP << "\n";
    deck << ".meas tran tpr trig v(falling) val=" << drive / 2 << " fall=1 targ v(rise_out) val=" << supply / 2 << " rise=1\n";
    deck << ".meas tran tpf trig v(rising) val=" << drive / 2 << " rise=1 targ v(fall_out) val=" << supply / 2 << " fall=1\n";
    deck << ".end\n";
    return deck.str();
}

}  // namespace hasp
