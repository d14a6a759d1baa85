#include "describe.hpp"

#include <sstream>

#include "lef.hpp"

namespace hasp {

namespace {

std::string quoted(const std::string& text) {
    std::string out = "\"";
    for (char c : text) {
        if (c == '"' || c == '\\') out += '\\';
        // A tab or other control character would be invalid JSON; a space keeps the words apart
        out += static_cast<unsigned char>(c) < 0x20 ? ' ' : c;
    }
    return out + "\"";
}

}  // namespace

std::string describe_json(const Stick& stick, const Layout& layout) {
    std::ostringstream out;
    out << "{\n  \"cell\": " << quoted(stick.name) << ",\n";
    out << "  \"about\": " << quoted(stick.about) << ",\n";
    out << "  \"width_um\": " << lef_number(layout.width) << ",\n";
    out << "  \"height_um\": " << lef_number(layout.height) << ",\n";
    if (!stick.isolation.empty()) out << "  \"isolation_enable\": " << quoted(stick.isolation) << ",\n";
    out << "  \"notes\": [";
    for (size_t i = 0; i < stick.notes.size(); ++i) out << (i ? ", " : "") << quoted(stick.notes[i]);
    out << "],\n";
    out << "  \"ties\": [";
    for (size_t i = 0; i < stick.ties.size(); ++i) out << (i ? ", " : "") << quoted(stick.ties[i]);
    out << "],\n  \"ports\": [\n";
    for (size_t i = 0; i < stick.ports.size(); ++i) {
        const Port& port = stick.ports[i];
        out << "    {\"name\": " << quoted(port.name) << ", \"use\": " << quoted(port.use);
        if (!port.supply.empty()) out << ", \"supply\": " << quoted(port.supply);
        if (const Function* function = stick.function(port.name))
            out << ", \"function\": " << quoted(liberty_text(*function->expression));
        out << "}" << (i + 1 < stick.ports.size() ? "," : "") << "\n";
    }
    out << "  ]\n}\n";
    return out.str();
}

}  // namespace hasp
