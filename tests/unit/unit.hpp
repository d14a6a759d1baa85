// Checks and the command line shared by the unit check programs
#pragma once

#include <functional>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>

namespace unit {

using Checks = std::map<std::string, std::function<void()>>;

inline void expect(bool condition, const std::string& what) {
    if (!condition) throw std::runtime_error("expected " + what);
}

// Runs body and expects it to throw with text in its message
inline void expect_throw(const std::function<void()>& body, const std::string& text) {
    try {
        body();
    } catch (const std::exception& error) {
        std::string message = error.what();
        if (message.find(text) == std::string::npos) throw std::runtime_error("message '" + message + "' lacks '" + text + "'");
        return;
    }
    throw std::runtime_error("expected a failure naming '" + text + "'");
}

// PROGRAM --list names every check, PROGRAM CHECK runs one
inline int run(const std::string& program, const Checks& checks, int argc, char** argv) {
    if (argc == 2 && std::string(argv[1]) == "--list") {
        for (const auto& [name, check] : checks) std::cout << name << "\n";
        return 0;
    }
    if (argc != 2 || !checks.count(argv[1])) {
        std::cerr << "usage: " << program << " --list | CHECK\n";
        return 2;
    }
    try {
        checks.at(argv[1])();
    } catch (const std::exception& error) {
        std::cerr << argv[1] << ": " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace unit
