// Stick diagram source of one cell
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "geometry.hpp"
#include "logic.hpp"

namespace hasp {

struct Port {
    std::string name;
    std::string use;     // input, output, power, ground
    std::string supply;  // signal ports: the power port that sets its level
};

struct Function {
    std::string output;
    std::string text;
    std::shared_ptr<Expression> expression;
    int line = 0;
};

struct DeviceRow {
    char kind = 'n';  // n: NMOS below the VDDH strip, i: PMOS in the VDDH island, p: PMOS in the NWell band
    bool thick = false;  // sg13_hv devices, under ThickGateOx
    int group = 0;
    std::string model;
    double width = 0, length = 0;  // um
    std::vector<std::string> tokens;  // diffusion, gate, diffusion, ...
    int line = 0;

    int gates() const { return static_cast<int>(tokens.size()) / 2; }
    const std::string& diffusion(int index) const { return tokens[2 * index]; }
    const std::string& gate(int index) const { return tokens[2 * index + 1]; }
    bool lower() const { return kind != 'p'; }
};

// Rows that share gate columns: at most one below the VDDH strip and one in the NWell band
struct Group {
    std::string name;
    int line = 0;
    int lower = -1, upper = -1;  // indices into Stick::rows
};

struct GateContact {
    std::string net;
    int track = 0;
    int group = -1;  // -1: every gate column of the net
    int line = 0;
};

struct PinBar {
    std::string net;
    int track = 0, first_column = 0, last_column = 0;
    int line = 0;
};

struct Stick {
    std::string path;
    std::string name;
    std::string about;  // one line for the datasheet
    std::vector<std::string> notes;  // design notes for the datasheet, in order
    std::vector<Port> ports;
    std::vector<Function> functions;
    int sites = 0;  // 0: as narrow as the devices allow
    std::vector<DeviceRow> rows;
    std::vector<Group> groups;
    std::vector<GateContact> contacts;
    std::vector<PinBar> pins;
    std::vector<std::string> ties;  // VSS and/or VDD
    std::string isolation;  // enable pin of an isolation cell, empty for any other cell
    int isolation_line = 0;

    const Port* port(const std::string& net) const;
    const Function* function(const std::string& output) const;
    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
    bool filler() const;  // no device row, no tie and no signal port
};

// grid: the kit's drawing grid in nm, which device sizes must be whole multiples of
Stick read_stick(const std::string& path, Coord grid);

}  // namespace hasp
