#pragma once

#include <gtest/gtest.h>

#include <unistd.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "config/error.hpp"

namespace ixems::test {

inline const std::string kSource = IXEMS_SOURCE_DIR;

// The message of the InputError that action throws; a test fails when none is thrown
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const InputError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no InputError thrown";
    return "";
}

inline bool has(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

inline std::string read_text(const std::filesystem::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The kit's shipped Liberty of gpiov2 at one of its twins, under $PDK_ROOT; empty when it is unset
inline std::string kit_gpiov2_liberty(const std::string& twin = "tt_tt_025C_1v80_3v30")
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        return "";
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_" + twin + ".lib";
}

// A new empty folder under the system's temporary folder, named by the process and the label;
// every folder made is removed when the test program ends
inline std::filesystem::path fresh_folder(const std::string& label)
{
    struct Made {
        std::vector<std::filesystem::path> folders;
        ~Made()
        {
            std::error_code ignored;
            for (const auto& folder : folders)
                std::filesystem::remove_all(folder, ignored);
        }
    };
    static Made made;
    const std::filesystem::path folder =
        std::filesystem::temp_directory_path() /
        ("ixems_" + std::to_string(getpid()) + "_" + label + "_" + std::to_string(made.folders.size()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    made.folders.push_back(folder);
    return folder;
}

}  // namespace ixems::test
