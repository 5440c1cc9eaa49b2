#pragma once

#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "liberty/arc_build.hpp"
#include "liberty/arc_deck.hpp"
#include "liberty/writer.hpp"

namespace ixems::liberty {

using BuiltArc = std::pair<const ArcSpec*, const ArcResult*>;

// One cell of a library: its pg pins, every signal pin with the kit's domains, and the arcs built
liberty::CellModel cell_model(const CellContext& context, const std::vector<BuiltArc>& arcs);

// Header conditions of one corner, with the extrapolation note outside the models' range
liberty::CornerInfo corner_info(const config::Corner& corner, const config::CornerFile& corners,
                                const config::Cell& cell);

// RECORD
// build/lib/CORNER/arcs.json, the record of every arc at one corner
std::string record_path(const std::string& build, const std::string& corner);
// build/lib/CORNER/pin_capacitance.json, each written pin's capacitance beside the kit's
std::string capacitance_record_path(const std::string& build, const std::string& corner);

// One entry of build/lib/CORNER/arcs.json
nlohmann::json record_of(const ArcResult& result);

// The side levels and pace that an arc's tables were run at, from build/lib/arcs.json, so that
// direct runs of the checks hold the same conditions
ArcDeckInput recorded_input(const std::string& record_path, const SampleArc& entry, const std::string& corner);

// Why the builder left an arc out for missing the kit's medians, from its record; empty when it did not
std::string recorded_kit_miss(const std::string& record_path, const SampleArc& entry, const std::string& corner);
// The reason a built arc was held back with its cell, or empty
std::string recorded_held_back(const std::string& record_path, const SampleArc& entry, const std::string& corner);
std::vector<Point> recorded_refinement(const std::string& record_path, const SampleArc& entry,
                                       const std::string& corner);
// The input transitions and loads that the arc's tables ended with
std::pair<std::vector<double>, std::vector<double>> recorded_grid(const std::string& record_path,
                                                                  const SampleArc& entry, const std::string& corner);

// FUNCTION ARC
// A library is written only with the arc of its cell's function, since a library without it is read
// with no message and times no path through the cell: the arc from the pin that the three-state
// output's function names, or else the first output whose function is one pin, to that output
struct FunctionArc {
    std::string input, output;
};
FunctionArc function_arc(const CellContext& context);
bool holds_function_arc(const FunctionArc& function, const std::vector<BuiltArc>& arcs);
// Empty where no arc is built or the built ones hold the function arc, else why the cell's library is
// held back at the context's corner
std::string held_back_reason(const CellContext& context, const std::vector<BuiltArc>& arcs);
// Where the arcs of a cell held back at a corner are written, for the checks alone
std::string held_library_path(const std::string& build, const std::string& corner, const std::string& cell);

}  // namespace ixems::liberty
