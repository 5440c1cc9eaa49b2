#pragma once

#include <string>

#include <nlohmann/json.hpp>

#include "ibis/model.hpp"

namespace ixems::ibis {

// Reads what write_ibs writes, and IBIS 5.0 files of the same subset; keywords outside it are
// skipped. Throws InputError with "file:line: " on anything it cannot read. typ_only is set when
// every min and max value in the file is NA.
File read_ibs(const std::string& path);
File read_ibs_text(const std::string& text, const std::string& source);

// Every value of the file as JSON, NA as null; tables as rows of [x, typ, min, max]
nlohmann::json to_json(const File& file);

}  // namespace ixems::ibis
