#include "stick.hpp"

#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "template.hpp"

namespace hasp {

const Port* Stick::port(const std::string& net) const {
    for (const auto& one : ports)
        if (one.name == net) return &one;
    return nullptr;
}

const Function* Stick::function(const std::string& output) const {
    for (const auto& one : functions)
        if (one.output == output) return &one;
    return nullptr;
}

std::vector<std::string> Stick::inputs() const {
    std::vector<std::string> found;
    for (const auto& one : ports)
        if (one.use == "input") found.push_back(one.name);
    return found;
}

std::vector<std::string> Stick::outputs() const {
    std::vector<std::string> found;
    for (const auto& one : ports)
        if (one.use == "output") found.push_back(one.name);
    return found;
}

bool Stick::filler() const { return rows.empty() && ties.empty() && inputs().empty() && outputs().empty(); }

namespace {

// Far wider than any cell. The router's grid grows with the width, and 10^8 sites ran it out of memory.
const int MOST_SITES = 1000;

struct Reader {
    std::string path;
    int line = 0;

    [[noreturn]] void fail(const std::string& message) const {
        throw InputError(path + ":" + std::to_string(line) + ": " + message);
    }

    int integer(const std::string& word) const {
        try {
            size_t used = 0;
            int value = std::stoi(word, &used);
            if (used == word.size()) return value;
        } catch (const std::exception&) {
        }
        fail("expected a whole number, found '" + word + "'");
    }

    double real(const std::string& word) const {
        if (auto value = parse_number(word); value && *value > 0) return *value;
        fail("expected a positive number, found '" + word + "'");
    }

    // Rails and their neighbouring tracks hold no signal metal
    int track(const std::string& word) const {
        int value = integer(word);
        if (value < 2 || value > TRACKS - 2)
            fail("track " + word + " is outside tracks 2 to " + std::to_string(TRACKS - 2) + ", which the rails leave for signals");
        return value;
    }

    void expect(const std::vector<std::string>& words, size_t index, const std::string& keyword) const {
        if (words.size() <= index || words[index] != keyword)
            fail("expected '" + keyword + "' as word " + std::to_string(index + 1));
    }
};

}  // namespace

Stick read_stick(const std::string& path, Coord grid) {
    std::ifstream input(path);
    if (!input || std::filesystem::is_directory(path)) throw InputError(path + ": cannot read the file");
    Stick stick;
    stick.path = path;
    Reader reader{path};
    std::string text;
    std::map<std::string, int> port_lines;

    while (std::getline(input, text)) {
        ++reader.line;
        if (auto hash = text.find('#'); hash != std::string::npos) text.erase(hash);
        std::istringstream split(text);
        std::vector<std::string> words;
        for (std::string word; split >> word;) words.push_back(word);
        if (words.empty()) continue;
        const std::string& keyword = words[0];

        if (keyword == "cell") {
            if (words.size() != 2) reader.fail("cell takes one name");
            stick.name = words[1];
        } else if (keyword == "port") {
            static const std::set<std::string> uses{"input", "output", "power", "ground"};
            if (words.size() < 3 || !uses.count(words[2])) reader.fail("port takes a name and one of input, output, power, ground");
            bool signal = words[2] == "input" || words[2] == "output";
            if (signal && words.size() != 4) reader.fail("a signal port takes its supply: port NAME " + words[2] + " SUPPLY");
            if (!signal && words.size() != 3) reader.fail("a supply port takes no supply of its own");
            if (stick.port(words[1])) reader.fail("port " + words[1] + " is given twice");
            stick.ports.push_back({words[1], words[2], signal ? words[3] : ""});
            port_lines[words[1]] = reader.line;
        } else if (keyword == "function") {
            if (words.size() < 4 || words[2] != "=") reader.fail("function takes: OUTPUT = EXPRESSION");
            if (stick.function(words[1])) reader.fail("output " + words[1] + " has a function already");
            Function function{words[1], "", nullptr, reader.line};
            for (size_t i = 3; i < words.size(); ++i) function.text += (i > 3 ? " " : "") + words[i];
            try {
                function.expression = parse_expression(function.text);
            } catch (const InputError& error) {
                reader.fail(error.what());
            }
            stick.functions.push_back(function);
        } else if (keyword == "about") {
            if (words.size() < 2) reader.fail("about takes a line of text");
            if (!stick.about.empty()) reader.fail("about is given twice");
            auto start = text.find_first_not_of(" \t", text.find("about") + 5);
            stick.about = text.substr(start);
            while (!stick.about.empty() && std::isspace(static_cast<unsigned char>(stick.about.back()))) stick.about.pop_back();
        } else if (keyword == "note") {
            if (words.size() < 2) reader.fail("note takes a line of text");
            auto start = text.find_first_not_of(" \t", text.find("note") + 4);
            std::string note = text.substr(start);
            while (!note.empty() && std::isspace(static_cast<unsigned char>(note.back()))) note.pop_back();
            stick.notes.push_back(note);
        } else if (keyword == "sites") {
            if (words.size() != 2) reader.fail("sites takes one number");
            stick.sites = reader.integer(words[1]);
            if (stick.sites <= 0) reader.fail("sites must be positive");
            if (stick.sites > MOST_SITES) reader.fail("sites is " + words[1] + ", more than the " + std::to_string(MOST_SITES) + " a cell may have");
        } else if (keyword == "group") {
            if (words.size() != 2) reader.fail("group takes one name");
            for (const auto& group : stick.groups)
                if (group.name == words[1]) reader.fail("group " + words[1] + " is given twice");
            if (!stick.groups.empty() && stick.groups.front().name.empty())
                reader.fail("the rows above this line belong to no group");
            stick.groups.push_back({words[1], reader.line});
        } else if (keyword == "nrow" || keyword == "prow" || keyword == "irow") {
            DeviceRow row;
            row.kind = keyword[0];
            row.line = reader.line;
            size_t index = 1;
            if (words.size() < 2) reader.fail(keyword + " needs a device model");
            row.model = words[index++];
            static const std::map<std::string, std::pair<char, bool>> models{
                {"sg13_lv_nmos", {'n', false}}, {"sg13_hv_nmos", {'n', true}},
                {"sg13_lv_pmos", {'p', false}}, {"sg13_hv_pmos", {'p', true}}};
            auto model = models.find(row.model);
            if (model == models.end()) reader.fail("unknown device model '" + row.model + "'");
            row.thick = model->second.second;
            char type = model->second.first;
            if (row.kind == 'n' && type != 'n') reader.fail("nrow takes an NMOS model");
            if (row.kind == 'p' && type != 'p') reader.fail("prow takes a PMOS model");
            if (row.kind == 'i' && row.model != "sg13_hv_pmos") reader.fail("irow takes sg13_hv_pmos, the only device of the VDDH island");
            for (; index < words.size() && words[index] != ":"; ++index) {
                auto equals = words[index].find('=');
                if (equals == std::string::npos) reader.fail("expected key=value or ':', found '" + words[index] + "'");
                std::string key = words[index].substr(0, equals);
                if (key != "w" && key != "l") reader.fail("unknown device key '" + key + "'");
                double value = reader.real(words[index].substr(equals + 1));

                // Contacts are placed on the grid along the width, but a gate is centred on its
                // column, so half its length must lie on the grid too
                bool gate = key == "l";
                auto fault = length_fault(value, gate ? 2 * grid : grid, gate ? ", which a gate centred on its column needs" : "");
                if (fault) reader.fail(words[index] + " is " + *fault);
                (key == "w" ? row.width : row.length) = value;
            }
            if (index == words.size()) reader.fail("expected ':' before the diffusion and gate nets");
            row.tokens.assign(words.begin() + index + 1, words.end());
            if (row.tokens.size() < 3 || row.tokens.size() % 2 == 0)
                reader.fail("a row alternates diffusion and gate nets and starts and ends on diffusion");
            if (row.width <= 0 || row.length <= 0) reader.fail(keyword + " needs w= and l=");

            // Rows before any group line form the cell's only group
            if (stick.groups.empty()) stick.groups.push_back({"", 0});
            row.group = static_cast<int>(stick.groups.size()) - 1;
            Group& group = stick.groups.back();
            int& slot = row.lower() ? group.lower : group.upper;
            if (slot >= 0)
                reader.fail(std::string(row.lower() ? "a second row below the VDDH strip" : "a second row in the NWell band") +
                            (group.name.empty() ? "" : " in group " + group.name) + "; start a new group");
            slot = static_cast<int>(stick.rows.size());
            stick.rows.push_back(row);
        } else if (keyword == "contact") {
            reader.expect(words, 2, "track");
            if (words.size() != 4 && words.size() != 6) reader.fail("contact takes: NET track N [group NAME]");
            GateContact contact{words[1], reader.track(words[3]), -1, reader.line};
            if (words.size() == 6) {
                reader.expect(words, 4, "group");
                for (size_t g = 0; g < stick.groups.size(); ++g)
                    if (!stick.groups[g].name.empty() && stick.groups[g].name == words[5]) contact.group = static_cast<int>(g);
                if (contact.group < 0) reader.fail("no group " + words[5] + " above this line");
            }
            stick.contacts.push_back(contact);
        } else if (keyword == "pin") {
            reader.expect(words, 2, "track");
            reader.expect(words, 4, "columns");
            if (words.size() != 7) reader.fail("pin takes: NET track N columns FIRST LAST");
            PinBar pin{words[1], reader.track(words[3]), reader.integer(words[5]), reader.integer(words[6]), reader.line};
            if (pin.last_column <= pin.first_column) reader.fail("a pin bar spans at least two columns, left to right");
            stick.pins.push_back(pin);
        } else if (keyword == "isolation") {
            if (words.size() != 2) reader.fail("isolation takes the name of one input port");
            if (!stick.isolation.empty()) reader.fail("isolation is given twice");
            stick.isolation = words[1];
            stick.isolation_line = reader.line;
        } else if (keyword == "tie") {
            if (words.size() != 2 || (words[1] != "VDD" && words[1] != "VSS")) reader.fail("tie takes VDD or VSS");
            stick.ties.push_back(words[1]);
        } else {
            reader.fail("unknown keyword '" + keyword + "'");
        }
    }

    // Whole-file checks
    reader.line = 0;
    if (stick.name.empty()) throw InputError(path + ": no cell line");
    for (const char* supply : {"VDD", "VSS", "VDDH"})
        if (!stick.port(supply)) throw InputError(path + ": the cell has no port " + supply);
    for (const auto& group : stick.groups) {
        if (group.lower < 0 && group.upper < 0)
            throw InputError(path + ":" + std::to_string(group.line) + ": group " + group.name + " has no rows");
        if (group.lower >= 0 && group.upper >= 0 && stick.rows[group.lower].gates() != stick.rows[group.upper].gates())
            throw InputError(path + ":" + std::to_string(stick.rows[group.upper].line) +
                             ": the rows of a group must have the same number of gates");
    }
    for (const auto& pin : stick.pins) {
        const Port* port = stick.port(pin.net);
        if (!port || port->use == "power" || port->use == "ground")
            throw InputError(path + ":" + std::to_string(pin.line) + ": pin " + pin.net + " is not a signal port");
    }
    for (const auto& port : stick.ports) {
        if (port.supply.empty()) continue;
        const Port* supply = stick.port(port.supply);
        if (!supply || supply->use != "power")
            throw InputError(path + ":" + std::to_string(port_lines[port.name]) + ": supply " + port.supply + " of " + port.name +
                             " is not a power port");
    }
    for (const auto& function : stick.functions) {
        const Port* output = stick.port(function.output);
        if (!output || output->use != "output")
            throw InputError(path + ":" + std::to_string(function.line) + ": " + function.output + " is not an output port");
        std::vector<std::string> used;
        function.expression->inputs(used);
        for (const auto& name : used) {
            const Port* input = stick.port(name);
            if (!input || input->use != "input")
                throw InputError(path + ":" + std::to_string(function.line) + ": " + name + " is not an input port");
        }
    }
    if (!stick.isolation.empty()) {
        std::string at = path + ":" + std::to_string(stick.isolation_line) + ": ";
        const Port* enable = stick.port(stick.isolation);
        if (!enable || enable->use != "input") throw InputError(at + "isolation enable " + stick.isolation + " is not an input port");
        if (stick.inputs().size() < 2) throw InputError(at + "an isolation cell needs a data input besides its enable " + stick.isolation);
    }
    for (const auto& output : stick.outputs())
        if (!stick.function(output)) throw InputError(path + ":" + std::to_string(port_lines[output]) + ": output " + output + " has no function");
    for (const auto& port : stick.ports) {
        bool barred = false;
        for (const auto& pin : stick.pins) barred |= pin.net == port.name;
        if ((port.use == "input" || port.use == "output") && !barred)
            throw InputError(path + ": signal port " + port.name + " has no pin bar");
    }
    return stick;
}

}  // namespace hasp
