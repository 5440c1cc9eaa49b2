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

}  // namespace ixems::flow
