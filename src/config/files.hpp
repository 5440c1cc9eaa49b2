#pragma once

#include <filesystem>
#include <string>

namespace ixems::config {

// Writes a partial file beside path and renames it into place, so that a reader never sees half a file;
// creates the folders on the way and throws InputError naming the path
void write_atomically(const std::filesystem::path& path, const std::string& text);

}  // namespace ixems::config
