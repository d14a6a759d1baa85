// hasp-compile: stick diagram to GDS and LEF
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>

#include <boost/polygon/polygon.hpp>

#include "cell.hpp"
#include "describe.hpp"
#include "gds.hpp"
#include "lef.hpp"

namespace {

using namespace hasp;
namespace gtl = boost::polygon;

void usage() {
    std::cerr << "usage: hasp-compile [--template FILE] [--kit NAME] [--pdk-root DIR] [--gds FILE] [--lef FILE] [--describe FILE] STICK\n"
                 "       hasp-compile [--template FILE] --site-lef FILE\n";
}

void write_text(const std::string& path, const std::string& text) {
    if (auto folder = std::filesystem::path(path).parent_path(); !folder.empty()) {
        std::error_code error;
        std::filesystem::create_directories(folder, error);
        if (error) throw std::runtime_error(path + ": cannot make its folder (" + error.message() + ")");
    }
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out) throw std::runtime_error(path + ": cannot write");
}

GdsCell to_gds(const Layout& layout, const Kit& kit) {
    std::map<std::string, gtl::polygon_90_set_data<Coord>> layers;
    for (const auto& shape : layout.shapes) {
        const Rect& r = shape.rect;
        layers[shape.layer].insert(gtl::rectangle_data<Coord>(r.x0, r.y0, r.x1, r.y1));
    }
    GdsCell cell{layout.name, {}, {}};
    for (auto& [name, set] : layers) {
        auto [number, datatype] = kit.layer(name);
        std::vector<gtl::polygon_90_data<Coord>> polygons;
        set.get(polygons);
        for (const auto& polygon : polygons) {
            GdsPolygon out{number, datatype, {}};
            for (auto point = polygon.begin(); point != polygon.end(); ++point)
                out.points.push_back({gtl::x(*point), gtl::y(*point)});
            cell.polygons.push_back(out);
        }
    }
    for (const auto& label : layout.labels) {
        auto [number, texttype] = kit.layer(label.layer);
        cell.texts.push_back({number, texttype, label.x, label.y, label.text});
    }
    return cell;
}

}  // namespace

int main(int argc, char** argv) {
    std::string template_path = DEFAULT_TEMPLATE, kit_name = DEFAULT_KIT;
    std::string pdk_root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
    std::string gds_path, lef_path, site_path, describe_path, stick_path;
    std::map<std::string, std::string> outputs;  // option -> path
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) {
                usage();
                std::exit(2);
            }
            return argv[++i];
        };
        if (word == "--template") template_path = value();
        else if (word == "--kit") kit_name = value();
        else if (word == "--pdk-root") pdk_root = value();
        else if (word == "--gds") outputs[word] = gds_path = value();
        else if (word == "--lef") outputs[word] = lef_path = value();
        else if (word == "--site-lef") outputs[word] = site_path = value();
        else if (word == "--describe") outputs[word] = describe_path = value();
        else if (!word.empty() && word[0] != '-' && stick_path.empty()) stick_path = word;
        else {
            usage();
            return 2;
        }
    }
    if (stick_path.empty() && site_path.empty()) {
        usage();
        return 2;
    }
    for (const auto& [option, path] : outputs) {
        if (std::filesystem::is_directory(path)) {
            std::cerr << "hasp-compile: " << option << " '" << path << "' is a folder, not a file\n";
            return 1;
        }
    }

    // Every view is made before the first file is written, so that a cell that fails leaves none
    std::vector<std::pair<std::string, std::string>> files;  // path, contents
    std::vector<std::string> written;
    try {
        Kit kit = read_kit(pdk_root, kit_name);
        Template grid = read_template(template_path, kit.grid);
        if (!site_path.empty()) files.push_back({site_path, site_lef(grid)});
        if (!stick_path.empty()) {
            Stick stick = read_stick(stick_path, kit.grid);
            Layout layout = compile(stick, grid, kit);
            if (!gds_path.empty()) files.push_back({gds_path, gds_stream(layout.name, {to_gds(layout, kit)})});
            if (!lef_path.empty()) files.push_back({lef_path, cell_lef(layout, stick)});
            if (!describe_path.empty()) files.push_back({describe_path, describe_json(stick, layout)});
        }
        for (const auto& [path, contents] : files) {
            written.push_back(path);
            write_text(path, contents);
        }
    } catch (const std::exception& error) {
        std::cerr << "hasp-compile: " << error.what() << "\n";
        std::error_code ignored;
        for (const auto& path : written) std::filesystem::remove(path, ignored);
        return 1;
    }
    return 0;
}
