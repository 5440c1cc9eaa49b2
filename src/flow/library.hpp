#pragma once

#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "flow/arc.hpp"
#include "flow/build.hpp"
#include "liberty/writer.hpp"

namespace ixems::flow {

using BuiltArc = std::pair<const ArcSpec*, const ArcResult*>;

// One cell of a library: its pg pins, every signal pin with the kit's domains, and the arcs built
liberty::CellModel cell_model(const CellContext& context, const std::vector<BuiltArc>& arcs);

// Header conditions of one corner, with the extrapolation note outside the models' range
liberty::CornerInfo corner_info(const config::Corner& corner, const config::CornerFile& corners,
                                const config::Cell& cell);

// One entry of build/lib/CORNER/arcs.json
nlohmann::json record_of(const ArcResult& result);

// FUNCTION ARC
// A library is written only with the arc of its cell's function, since a library without it is read
// with no message and times no path through the cell: the arc from the pin that the three-state
// output's function names, or else the first output whose function is one pin, to that output
struct FunctionArc {
    std::string input, output;
};
FunctionArc function_arc(const CellContext& context);
bool holds_function_arc(const FunctionArc& function, const std::vector<BuiltArc>& arcs);
// Where the arcs of a cell held back at a corner are written, for the checks alone
std::string held_library_path(const std::string& build, const std::string& corner, const std::string& cell);

}  // namespace ixems::flow
