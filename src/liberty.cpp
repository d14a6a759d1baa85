#include "liberty.hpp"

#include <algorithm>
#include <cstdio>
#include <sstream>

#include "template.hpp"

namespace hasp {

namespace {

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string index_list(const std::vector<double>& values) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + number(value);
    return "\"" + text + "\"";
}

std::string when_text(const std::map<std::string, bool>& state) {
    std::string text;
    for (const auto& [name, high] : state) text += (text.empty() ? "" : " & ") + std::string(high ? "" : "!") + name;
    return text;
}

void table(std::ostringstream& out, const std::string& group, const std::string& template_name, const Table& values) {
    out << "        " << group << " (" << template_name << ") {\n";
    out << "          values ( \\\n";
    for (size_t i = 0; i < values.size(); ++i) {
        std::string row;
        for (double value : values[i]) row += (row.empty() ? "" : ", ") + number(value);
        out << "            \"" << row << "\"" << (i + 1 < values.size() ? ", \\\n" : " \\\n");
    }
    out << "          );\n        }\n";
}

// Inputs that reach an output on another supply
std::vector<std::string> shifted_inputs(const Stick& stick) {
    std::vector<std::string> found;
    for (const auto& function : stick.functions) {
        const Port* output = stick.port(function.output);
        std::vector<std::string> inputs;
        function.expression->inputs(inputs);
        for (const auto& input : inputs) {
            const Port* port = stick.port(input);
            if (output && port && port->supply != output->supply && std::find(found.begin(), found.end(), input) == found.end())
                found.push_back(input);
        }
    }
    return found;
}

}  // namespace

std::string level_shifter_type(const Stick& stick, const Corner& corner) {
    bool up = false, down = false;
    for (const auto& function : stick.functions) {
        const Port* output = stick.port(function.output);
        if (!output) throw InputError(stick.path + ":" + std::to_string(function.line) + ": no port " + function.output);
        std::vector<std::string> inputs;
        function.expression->inputs(inputs);
        for (const auto& input : inputs) {
            const Port* port = stick.port(input);
            if (!port) throw InputError(stick.path + ":" + std::to_string(function.line) + ": no port " + input);
            if (port->supply == output->supply) continue;
            double from = corner.supply(port->supply), to = corner.supply(output->supply);
            if (to == from)
                throw InputError(stick.name + ": " + input + " on " + port->supply + " and " + output->name + " on " + output->supply +
                                 " are both at " + number(to) + " V at corner " + corner.name + ", so the shift is neither LH nor HL");
            (to > from ? up : down) = true;
        }
    }
    return up && down ? "HL_LH" : up ? "LH" : down ? "HL" : "";
}

std::pair<double, double> supply_range(const std::vector<std::string>& supplies, const std::vector<Corner>& corners) {
    if (supplies.empty() || corners.empty()) throw InputError("a voltage range needs a supply and a corner");
    double least = corners.front().supply(supplies.front()), greatest = least;
    for (const auto& corner : corners)
        for (const auto& supply : supplies) {
            least = std::min(least, corner.supply(supply));
            greatest = std::max(greatest, corner.supply(supply));
        }
    return {least, greatest};
}

double worst_leakage(const std::vector<LeakageState>& states) {
    if (states.empty()) throw InputError("no leakage state was measured");
    double worst = states.front().power_pw;
    for (const auto& state : states) worst = std::max(worst, state.power_pw);
    return worst;
}

std::string write_liberty(const Corner& corner, const std::vector<Corner>& library_corners, const TableAxes& axes,
                          const std::vector<LibertyCell>& cells, const std::string& comment) {
    std::ostringstream out;
    std::string name = "hasp_" + corner.name;
    out << "/* " << comment << " */\n\n";
    out << "library (" << name << ") {\n";
    out << "  comment : \"HASP dual-supply boundary cells, corner " << corner.name << "\";\n";
    out << "  delay_model : table_lookup;\n";
    out << "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1uA\";\n";
    out << "  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, pf);\n  pulling_resistance_unit : \"1kohm\";\n";
    for (const char* edge : {"rise", "fall"}) {
        out << "  input_threshold_pct_" << edge << " : 50;\n";
        out << "  output_threshold_pct_" << edge << " : 50;\n";
        out << "  slew_lower_threshold_pct_" << edge << " : 20;\n";
        out << "  slew_upper_threshold_pct_" << edge << " : 80;\n";
    }
    out << "  slew_derate_from_library : 1;\n";
    out << "  default_max_transition : " << number(axes.slews_ns.back()) << ";\n";
    out << "  default_max_capacitance : " << number(axes.loads_pf.back()) << ";\n";
    out << "  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n  default_inout_pin_cap : 0;\n";
    out << "  default_cell_leakage_power : 0;\n  default_leakage_power_density : 0;\n";
    out << "  nom_process : 1;\n";
    out << "  nom_temperature : " << number(corner.temp) << ";\n";
    out << "  nom_voltage : " << number(corner.vdd) << ";\n";
    out << "  voltage_map (VDD, " << number(corner.supply("VDD")) << ");\n";
    out << "  voltage_map (VDDH, " << number(corner.supply("VDDH")) << ");\n";
    out << "  voltage_map (VSS, 0);\n";
    out << "  operating_conditions (" << corner.name << ") {\n";
    out << "    process : 1;\n    temperature : " << number(corner.temp) << ";\n    voltage : " << number(corner.vdd) << ";\n  }\n";
    out << "  default_operating_conditions : " << corner.name << ";\n";
    out << "  lu_table_template (delay_7x7) {\n";
    out << "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (" << index_list(axes.slews_ns) << ");\n    index_2 (" << index_list(axes.loads_pf) << ");\n  }\n";
    out << "  power_lut_template (energy_7x7) {\n";
    out << "    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (" << index_list(axes.slews_ns) << ");\n    index_2 (" << index_list(axes.loads_pf) << ");\n  }\n";

    for (const auto& cell : cells) {
        const Stick& stick = *cell.stick;
        const CellResult& result = cell.result;
        out << "\n  cell (" << stick.name << ") {\n";
        std::string shift = level_shifter_type(stick, corner);
        bool isolation = !stick.isolation.empty();
        out << "    area : " << number(cell.area_um2) << ";\n";
        out << "    cell_leakage_power : " << number(worst_leakage(result.leakage)) << ";\n";

        // Fills, level shifters and isolation cells are placed by name, so synthesis must never map logic onto them
        if (stick.filler() || !shift.empty() || isolation) out << "    dont_use : true;\n";
        if (stick.filler()) out << "    is_filler_cell : true;\n";
        // Leakage and internal power per supply that a device draws from
        std::vector<std::string> rails = drawn_supplies(stick);
        if (result.leakage.size() > 1 || rails.size() > 1)
            for (const auto& state : result.leakage)
                for (const auto& rail : rails) {
                    auto found = state.supply_pw.find(rail);
                    if (found == state.supply_pw.end()) throw InputError(stick.name + ": no leakage was measured on " + rail);
                    out << "    leakage_power () {\n";
                    if (result.leakage.size() > 1) out << "      when : \"" << when_text(state.inputs) << "\";\n";
                    out << "      related_pg_pin : " << rail << ";\n      value : " << number(found->second) << ";\n    }\n";
                }

        // Level shifters, with their supplies' ranges over every corner of the library
        std::vector<std::string> data_pins = shifted_inputs(stick);
        if (!shift.empty()) {
            std::vector<std::string> input_supplies, output_supplies;
            for (const auto& port : stick.ports) {
                if (port.use == "input" && std::find(data_pins.begin(), data_pins.end(), port.name) != data_pins.end())
                    input_supplies.push_back(port.supply);
                if (port.use == "output") output_supplies.push_back(port.supply);
            }
            auto input_range = supply_range(input_supplies, library_corners);
            auto output_range = supply_range(output_supplies, library_corners);
            out << "    is_level_shifter : true;\n";
            out << "    level_shifter_type : " << shift << ";\n";
            out << "    input_voltage_range (" << number(input_range.first) << ", " << number(input_range.second) << ");\n";
            out << "    output_voltage_range (" << number(output_range.first) << ", " << number(output_range.second) << ");\n";
        }

        // Isolation cells, whose inputs other than the enable are data pins
        if (isolation) out << "    is_isolation_cell : true;\n";

        for (const auto& port : stick.ports) {
            if (port.use != "power" && port.use != "ground") continue;
            out << "    pg_pin (" << port.name << ") {\n";
            out << "      pg_type : " << (port.use == "power" ? "primary_power" : "primary_ground") << ";\n";
            out << "      voltage_name : " << port.name << ";\n";
            if (!shift.empty() && port.name == MAIN_RAIL) out << "      std_cell_main_rail : true;\n";
            out << "    }\n";
        }
        const Port* ground = nullptr;
        for (const auto& port : stick.ports)
            if (port.use == "ground" && !ground) ground = &port;

        for (const auto& port : stick.ports) {
            if (port.use != "input" && port.use != "output") continue;
            out << "    pin (" << port.name << ") {\n";
            out << "      direction : " << port.use << ";\n";
            out << "      related_power_pin : " << port.supply << ";\n";
            if (ground) out << "      related_ground_pin : " << ground->name << ";\n";
            if (!shift.empty() && port.use == "input") {
                out << "      input_signal_level : " << port.supply << ";\n";
                if (std::find(data_pins.begin(), data_pins.end(), port.name) != data_pins.end())
                    out << "      level_shifter_data_pin : true;\n";
            }
            if (isolation && port.use == "input")
                out << (port.name == stick.isolation ? "      isolation_cell_enable_pin : true;\n" : "      isolation_cell_data_pin : true;\n");
            if (port.use == "input") {
                auto found = result.pins.find(port.name);
                if (found == result.pins.end()) throw InputError(stick.name + ": input " + port.name + " has no measured capacitance");
                const PinCapacitance& pin = found->second;
                out << "      capacitance : " << number((pin.rise + pin.fall) / 2) << ";\n";
                out << "      rise_capacitance : " << number(pin.rise) << ";\n";
                out << "      fall_capacitance : " << number(pin.fall) << ";\n";
                out << "      max_transition : " << number(axes.slews_ns.back()) << ";\n";
            } else {
                const Function* function = stick.function(port.name);
                if (!function) throw InputError(stick.name + ": output " + port.name + " has no function");
                out << "      function : \"" << liberty_text(*function->expression) << "\";\n";
                auto limit = cell.max_capacitance_pf.find(port.name);
                if (limit == cell.max_capacitance_pf.end()) throw InputError(stick.name + ": output " + port.name + " has no max_capacitance");
                out << "      max_capacitance : " << number(limit->second) << ";\n";
                std::vector<std::string> inputs;
                function->expression->inputs(inputs);
                for (const auto& input : inputs) {
                    const ArcTables* tables = nullptr;
                    const Arc* arc = nullptr;
                    for (size_t a = 0; a < result.arcs.size(); ++a)
                        if (result.arcs[a].input == input && result.arcs[a].output == port.name && a < result.tables.size()) {
                            tables = &result.tables[a];
                            arc = &result.arcs[a];
                        }
                    if (!tables) throw InputError(stick.name + ": no arc from " + input + " to " + port.name + " was characterised");
                    out << "      timing () {\n";
                    out << "        related_pin : \"" << input << "\";\n";
                    out << "        timing_sense : " << arc->sense << ";\n";
                    out << "        timing_type : combinational;\n";
                    table(out, "cell_rise", "delay_7x7", tables->cell_rise);
                    table(out, "rise_transition", "delay_7x7", tables->rise_transition);
                    table(out, "cell_fall", "delay_7x7", tables->cell_fall);
                    table(out, "fall_transition", "delay_7x7", tables->fall_transition);
                    out << "      }\n";
                    if (rails.empty()) throw InputError(stick.name + ": " + port.name + " has an arc but no device draws from a supply");
                    for (const auto& rail : rails) {
                        auto rise = tables->rise_energy_by_supply.find(rail), fall = tables->fall_energy_by_supply.find(rail);
                        if (rise == tables->rise_energy_by_supply.end() || fall == tables->fall_energy_by_supply.end())
                            throw InputError(stick.name + ": no energy from " + rail + " was measured for " + input + " to " + port.name);
                        out << "      internal_power () {\n";
                        out << "        related_pin : \"" << input << "\";\n";
                        out << "        related_pg_pin : " << rail << ";\n";
                        table(out, "rise_power", "energy_7x7", rise->second);
                        table(out, "fall_power", "energy_7x7", fall->second);
                        out << "      }\n";
                    }
                }
            }
            out << "    }\n";
        }
        out << "  }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace hasp
