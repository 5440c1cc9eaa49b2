#pragma once

#include <stdexcept>
#include <string>

namespace ixems {

// An input that cannot be used; the message starts with "file:line: " where known
class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

inline std::string at_line(const std::string& file, long line)
{
    return line > 0 ? file + ":" + std::to_string(line) + ": " : file + ": ";
}

}  // namespace ixems
