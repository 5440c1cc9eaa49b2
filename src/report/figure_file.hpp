#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "report/histogram.hpp"

namespace ixems::report {

// Why a source has no points for a class, as a figure or a record gives it
struct Reason {
    std::string model, corner, item, table_class, series;   // an empty class or series stands for every one
    std::string text, source;
};

// One Liberty arc at one corner, from build/lib/CORNER/arcs.json
struct ArcRecord {
    std::string cell, corner, arc, source;
    bool built = false;
    std::string reason, left_out, held_back;
    std::vector<std::string> classes;
};

// Everything the report reads from the figure files and records of a build
struct Readings {
    std::vector<ErrorPoint> points;
    std::vector<Reason> reasons;
    std::vector<ArcRecord> arcs;
    std::vector<std::string> files;   // every file read, in the order read
};

// The whole text of a file that must hold something: a missing or empty file throws InputError naming it
std::string read_required(const std::string& path);
// The JSON of a file; an unparsed text throws InputError with the file's name and line
nlohmann::json parse_located(const std::string& text, const std::string& path);
// "PATH:LINE: " of the occurrence-th (from 0) line of a file that holds "key":, or of its end
std::string where_in(const std::string& text, const std::string& path, const std::string& key, std::size_t occurrence);

// A figure file (a list of figures, each with its optional subject and points); adds its points and the
// reasons of its figures without points. A point whose error or limit is not a finite number, or a field
// of the wrong kind, throws InputError with the file's name and line.
void read_figure_file(const std::string& path, Readings& readings);
// build/lib/CORNER/arcs.json: every arc's record, its refinement centres and the kit screen's points
void read_arcs_record(const std::string& path, Readings& readings);

}  // namespace ixems::report
