// hasp-gds: write shapes listed as text into a GDS file, to test the writer
#include <fstream>
#include <iostream>
#include <sstream>

#include "gds.hpp"

using namespace hasp;

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: hasp-gds SHAPES.txt OUT.gds\n";
        return 2;
    }
    std::ifstream input(argv[1]);
    if (!input) {
        std::cerr << "hasp-gds: " << argv[1] << ": cannot read the file\n";
        return 1;
    }
    std::vector<GdsCell> cells;
    std::string text;
    for (int line = 1; std::getline(input, text); ++line) {
        std::istringstream split(text);
        std::string keyword;
        if (!(split >> keyword) || keyword[0] == '#') continue;
        bool good = true;
        if (keyword == "cell") {
            cells.push_back({});
            good = static_cast<bool>(split >> cells.back().name);
        } else if (cells.empty()) {
            good = false;
        } else if (keyword == "polygon") {
            GdsPolygon polygon;
            split >> polygon.layer >> polygon.datatype;
            std::vector<Coord> values;
            for (Coord value; split >> value;) values.push_back(value);
            for (size_t i = 0; i + 1 < values.size(); i += 2) polygon.points.push_back({values[i], values[i + 1]});
            good = split.eof() && values.size() % 2 == 0 && polygon.points.size() >= 3;
            cells.back().polygons.push_back(polygon);
        } else if (keyword == "text") {
            GdsText label;
            std::string extra;
            good = static_cast<bool>(split >> label.layer >> label.texttype >> label.x >> label.y >> label.text) && !(split >> extra);
            cells.back().texts.push_back(label);
        } else {
            good = false;
        }
        if (!good) {
            std::cerr << "hasp-gds: " << argv[1] << ":" << line << ": cannot read '" << text << "'\n";
            return 1;
        }
    }
    try {
        write_gds(argv[2], "hasp", cells);
    } catch (const std::exception& error) {
        std::cerr << "hasp-gds: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
