// Unit checks of the LEF writer's antenna areas, one per name, run by tests/test_lef.py
#include <functional>
#include <iostream>
#include <map>
#include <string>

#include "lef.hpp"
#include "unit.hpp"

using namespace hasp;

namespace {

using unit::expect;
using unit::expect_throw;

// One NMOS 0.5 um wide and 0.13 um long: VSS on the left, Y on the right, the gate contact of A above
Layout inverter() {
    Layout layout;
    layout.name = "tc_cell";
    layout.width = 1440;
    layout.height = 7560;
    layout.shapes = {
        {"Activ.drawing", {0, 1000, 1000, 1500}, ""},
        {"GatPoly.drawing", {400, 820, 530, 1700}, ""},
        {"GatPoly.drawing", {355, 1700, 575, 2110}, ""},
        {"Cont.drawing", {385, 1800, 545, 1960}, ""},
        {"Metal1.drawing", {300, 1775, 630, 1985}, "A"},
        {"Cont.drawing", {100, 1170, 260, 1330}, ""},
        {"Metal1.drawing", {100, 0, 260, 1380}, "VSS"},
        {"Cont.drawing", {670, 1170, 830, 1330}, ""},
        {"Metal1.drawing", {670, 1120, 830, 1380}, "Y"},
    };
    return layout;
}

Stick inverter_stick() {
    Stick stick;
    stick.path = "unit.stick";
    stick.name = "tc_cell";
    stick.ports = {{"A", "input", "VDD"}, {"Y", "output", "VDD"}, {"VDD", "power", ""}, {"VSS", "ground", ""}, {"VDDH", "power", ""}};
    return stick;
}

// The text of one PIN block
std::string pin_block(const std::string& lef, const std::string& pin) {
    auto start = lef.find("  PIN " + pin + "\n");
    auto end = lef.find("  END " + pin + "\n");
    expect(start != std::string::npos && end != std::string::npos, "a PIN block for " + pin);
    return lef.substr(start, end - start);
}

const unit::Checks CHECKS{
    {"areas_of_inverter",
     [] {
         auto areas = antenna_areas(inverter());
         expect(areas["A"].gate == 130 * 500 && areas["A"].diffusion == 0, "A's gate of 65000 nm2 and no diffusion");
         expect(areas["Y"].diffusion == 470 * 500 && areas["Y"].gate == 0, "Y's diffusion of 235000 nm2 and no gate");
         expect(areas["VSS"].diffusion == 400 * 500, "VSS's diffusion of 200000 nm2");
     }},
    {"areas_gate_across_two_rows",
     [] {
         Layout layout = inverter();
         layout.shapes.push_back({"Activ.drawing", {0, 2400, 1000, 3950}, ""});
         layout.shapes.push_back({"GatPoly.drawing", {365, 2110, 565, 4130}, ""});
         expect(antenna_areas(layout)["A"].gate == 130 * 500 + 200 * 1550, "both rows' gates on A");
     }},
    {"areas_series_node_on_no_net",
     [] {
         Layout layout = inverter();
         layout.shapes[0].rect.x1 = 1310;
         layout.shapes.push_back({"GatPoly.drawing", {710, 820, 840, 1700}, ""});
         layout.shapes.push_back({"GatPoly.drawing", {665, 1700, 885, 2110}, ""});
         layout.shapes.push_back({"Cont.drawing", {695, 1800, 855, 1960}, ""});
         layout.shapes.push_back({"Metal1.drawing", {670, 1775, 1000, 1985}, "B"});
         layout.shapes[7].rect = {980, 1170, 1140, 1330};
         layout.shapes[8].rect = {980, 1120, 1140, 1380};
         auto areas = antenna_areas(layout);
         expect(areas["Y"].diffusion == 470 * 500, "Y's diffusion right of B's gate only, not " + std::to_string(areas["Y"].diffusion));
         expect(areas["B"].gate == 130 * 500, "B's own gate");
     }},
    {"areas_floating_gate",
     [] {
         Layout layout = inverter();
         layout.shapes.erase(layout.shapes.begin() + 3);
         expect_throw([&] { antenna_areas(layout); }, "tc_cell: the gate poly at (0.355, 0.82) um holds no contact");
     }},
    {"areas_gate_of_two_nets",
     [] {
         Layout layout = inverter();
         layout.shapes.push_back({"GatPoly.drawing", {355, 2110, 575, 2600}, ""});
         layout.shapes.push_back({"Cont.drawing", {385, 2300, 545, 2460}, ""});
         layout.shapes.push_back({"Metal1.drawing", {300, 2275, 630, 2485}, "B"});
         expect_throw([&] { antenna_areas(layout); }, "holds contacts of more than one net");
     }},
    {"areas_contact_without_net",
     [] {
         Layout layout = inverter();
         layout.shapes[8].net = "";
         expect_throw([&] { antenna_areas(layout); }, "the contact at (0.67, 1.17) um lies under no Metal1 of a net");
     }},
    {"areas_contact_under_two_nets",
     [] {
         Layout layout = inverter();
         layout.shapes.push_back({"Metal1.drawing", {700, 1200, 800, 1300}, "Z"});
         expect_throw([&] { antenna_areas(layout); }, "lies under Metal1 of more than one net");
     }},
    {"areas_shorted_diffusion",
     [] {
         Layout layout = inverter();
         layout.shapes.push_back({"Cont.drawing", {850, 1000, 990, 1140}, ""});
         layout.shapes.push_back({"Metal1.drawing", {850, 950, 990, 1140}, "Z"});
         expect_throw([&] { antenna_areas(layout); }, "the diffusion at (0.53, 1) um holds contacts of more than one net");
     }},
    {"area_number_rounds_down",
     [] {
         expect(area_number(96299) == "0.0962", "0.0962 just under 0.0963, not " + area_number(96299));
         expect(area_number(96300) == "0.0963", "0.0963 exactly");
         expect(area_number(2615000) == "2.615", "no trailing zero");
         expect(area_number(99) == "0", "0 under a step");
         expect(area_number(12000000000LL) == "12000", "a whole number past the range of int");
     }},
    {"pins_carry_their_areas",
     [] {
         std::string lef = cell_lef(inverter(), inverter_stick());
         expect(pin_block(lef, "A").find("    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.065 LAYER Metal1 ;\n    PORT\n") !=
                    std::string::npos,
                "A's gate area under OXIDE1 before its PORT");
         expect(pin_block(lef, "A").find("ANTENNADIFFAREA") == std::string::npos, "no diffusion area on A");
         expect(pin_block(lef, "Y").find("    USE SIGNAL ;\n    ANTENNADIFFAREA 0.235 LAYER Metal1 ;\n    PORT\n") != std::string::npos,
                "Y's diffusion area before its PORT");
         expect(pin_block(lef, "Y").find("ANTENNAGATEAREA") == std::string::npos, "no gate area on Y");
         expect(pin_block(lef, "VSS").find("ANTENNA") == std::string::npos, "no antenna data on a supply");
     }},
    {"pins_gate_and_diffusion_on_one_net",
     [] {
         Layout layout = inverter();
         layout.shapes[8].net = "A";
         layout.shapes.push_back({"Metal1.drawing", {630, 1380, 830, 1775}, "A"});
         std::string block = pin_block(cell_lef(layout, inverter_stick()), "A");
         expect(block.find("    ANTENNADIFFAREA 0.235 LAYER Metal1 ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.065 LAYER Metal1 ;\n") !=
                    std::string::npos,
                "the diffusion area first, then the gate area, as the kit writes a pin with both");
     }},
};

}  // namespace

int main(int argc, char** argv) { return unit::run("hasp-unit-lef", CHECKS, argc, argv); }
