#pragma once

#include <cstdlib>
#include <memory>
#include <string>
#include <vector>

#include "config/config.hpp"
#include "config/error.hpp"
#include "deck/cell.hpp"
#include "deck/template.hpp"
#include "liberty/kit.hpp"
#include "liberty/parser.hpp"
#include "netlist/netlist.hpp"
#include "support.hpp"

namespace ixems::test {

inline const std::string kCell = "sky130_fd_io__top_gpiov2";

// KIT CONTEXT
// CellContext points into the cell list and corner file, so the set-up is kept in place on the heap
struct KitSetup {
    config::CellList cells;
    config::CornerFile corners;
    deck::CellContext context;
};

inline std::unique_ptr<KitSetup> kit_setup(const std::string& corner, const std::vector<std::string>& ports,
                                    const std::string& netlist_path)
{
    auto setup = std::make_unique<KitSetup>();
    setup->cells = config::read_cells(kSource + "/cells/pads.toml");
    setup->corners = config::read_corners(kSource + "/corners/sky130.toml");

    deck::CellContext& context = setup->context;
    context.cell = &setup->cells.cell(kCell);
    context.corners = &setup->corners;
    context.corner = &setup->corners.corner(corner);
    context.cells_path = setup->cells.path;
    context.netlist_path = netlist_path;
    context.ports = ports;

    const std::string kit_path = setup->cells.kit_liberty(kCell, setup->corners.corner("tt").twin);
    const liberty::Group library = liberty::parse_file(kit_path);
    context.conventions = liberty::read_conventions(library);
    const liberty::Group* kit_cell = nullptr;
    for (const liberty::Group* group : library.children("cell"))
        if (group->name() == kCell)
            kit_cell = group;
    if (!kit_cell)
        throw InputError(kit_path + ": no cell " + kCell);
    for (const auto& pin : liberty::read_pins(*kit_cell))
        context.pins[pin.name] = pin;
    context.arc_template = deck::read_template(kSource + "/decks/arc.sp");
    context.enable_template = deck::read_template(kSource + "/decks/enable.sp");
    context.disable_template = deck::read_template(kSource + "/decks/disable.sp");
    return setup;
}

// The extraction that make extract wrote for the test build, or for the source tree's own
inline std::string extracted_netlist()
{
    const char* build = std::getenv("IXEMS_BUILD");
    return (build ? std::string(build) : kSource + "/build") + "/extracted/" + kCell + ".spice";
}

// The extraction prepared as ixems characterise prepares it, at the corner's own model section, into
// the set-up's netlist path, with its ports and nodes
inline void prepare_extraction(KitSetup& setup, const std::string& extracted)
{
    const auto substitutions = netlist::read_substitutions(kSource + "/netlist/substitutions.toml");
    const auto bins = netlist::read_model_bins(setup.corners.model_file, setup.context.corner->section);
    const auto prepared = netlist::prepare(extracted, kCell, substitutions, bins);
    netlist::write_prepared(prepared, setup.context.netlist_path);
    setup.context.ports = prepared.ports;
    setup.context.nodes = netlist::internal_nodes(prepared.text, kCell);
}

}  // namespace ixems::test
