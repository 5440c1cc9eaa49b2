#include "config/files.hpp"

#include <fstream>

#include "config/error.hpp"

namespace ixems::config {

void write_atomically(const std::filesystem::path& path, const std::string& text)
{
    std::error_code error;
    if (path.has_parent_path())
        std::filesystem::create_directories(path.parent_path(), error);
    const std::filesystem::path partial = path.string() + ".partial";
    std::ofstream file(partial);
    file << text;
    file.close();
    if (error || !file)
        throw InputError(path.string() + ": cannot be written");
    std::filesystem::rename(partial, path, error);
    if (error)
        throw InputError(path.string() + ": cannot be moved into place (" + error.message() + ")");
}

}  // namespace ixems::config
