#pragma once

#include <string>

#include "ibis/model.hpp"

namespace ixems::ibis {

// The file as IBIS 5.0 text. Throws InputError for what IBIS cannot hold: a [File Name] that is
// not lower case ending in .ibs, a table over 100 rows, no value in a typ column, a line over 80
// characters. A typ_only file has NA in every min and max column, whatever the File holds there.
std::string write_ibs(const File& file);

// Writes the text to path
void save_ibs(const File& file, const std::string& path);

}  // namespace ixems::ibis
