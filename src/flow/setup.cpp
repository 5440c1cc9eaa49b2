#include "flow/setup.hpp"

#include <algorithm>
#include <array>
#include <fstream>
#include <numeric>
#include <set>
#include <sstream>

#include "config/error.hpp"
#include "config/files.hpp"
#include "deck/template.hpp"
#include "engine/journal.hpp"
#include "liberty/arc_deck.hpp"
#include "liberty/parser.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

namespace {

const liberty::Group& find_cell(const liberty::Group& library, const std::string& name, const std::string& path)
{
    for (const liberty::Group* cell : library.children("cell")) {
        if (!cell->names.empty() && cell->names.front() == name)
            return *cell;
    }
    throw InputError(path + ": the kit's Liberty holds no cell " + name);
}

// The kit's pin data of a cell, by pin name
std::map<std::string, liberty::PinInfo> pins_of(const liberty::Group& library, const std::string& cell,
                                                const std::string& path)
{
    std::map<std::string, liberty::PinInfo> pins;
    for (const auto& pin : liberty::read_pins(find_cell(library, cell, path)))
        pins[pin.name] = pin;
    return pins;
}

}  // namespace

// FILES

// Written beside and renamed, so that a reader such as signoff never sees half a file; an equal
// file is left as it is
std::string read_file(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_checked(const fs::path& path, const std::string& text)
{
    engine::journal().wrote(path.string());
    if (fs::exists(path) && read_file(path) == text)
        return;
    config::write_atomically(path, text);
}

// SET-UP

Setup prepare(const Options& options, std::ostream& out)
{
    Setup setup;
    setup.cells = config::read_cells(options.cells);
    setup.corners = config::read_corners(options.corners);
    setup.sample = config::read_sample(options.sample);
    const auto substitutions = netlist::read_substitutions(options.substitutions);

    std::set<std::string> needed;
    for (const auto& entry : setup.sample.arcs) {
        setup.cells.cell(entry.arc.cell);
        for (const auto& corner : entry.corners)
            setup.corners.corner(corner);
        needed.insert(entry.arc.cell);
    }
    for (const auto& logic : setup.sample.logic) {
        setup.cells.cell(logic.cell);
        for (const auto& corner : logic.corners)
            setup.corners.corner(corner);
        needed.insert(logic.cell);
    }
    for (const auto& entry : setup.sample.icem) {
        const config::Cell& cell = setup.cells.cell(entry.cell);
        for (const auto& corner : entry.corners)
            setup.corners.corner(corner);
        for (const auto& state : entry.states)
            cell.levels(state.mode);
        needed.insert(entry.cell);
    }
    for (const auto& entry : setup.sample.deembedding) {
        if (!entry.is_bank())
            continue;
        setup.cells.cell(entry.cell).levels(entry.mode);
        setup.corners.corner(entry.corner);
        needed.insert(entry.cell);
    }
    for (const auto& model : setup.sample.ibis) {
        setup.cells.cell(model.cell);
        for (const auto& corner : {model.typ, model.min, model.max})
            setup.corners.corner(corner);
        needed.insert(model.cell);
    }

    // Conventions and pin domains come from the first corner with a twin, which every corner shares
    std::string twin;
    for (const auto& corner : setup.corners.corners) {
        if (!corner.twin.empty()) {
            twin = corner.twin;
            break;
        }
    }
    if (twin.empty())
        throw InputError(setup.corners.path + ": no corner names a shipped Liberty twin");
    setup.kit_twin = twin;

    // Bins are the same in every process section, so the first corner's serves
    const auto bins = netlist::read_model_bins(setup.corners.model_file, setup.corners.corners.front().section);
    for (const auto& cell : setup.cells.cells) {
        if (!needed.count(cell.name))
            continue;
        std::string source = setup.cells.kit_spice;
        if (!cell.extracted.empty()) {
            source = cell.extracted;
            if (!fs::exists(source))
                throw InputError(at_line(setup.cells.path, cell.line) + "the extracted netlist " + source +
                                 " of " + cell.name + " is missing; make extract writes it");
        }
        const auto prepared = netlist::prepare(source, cell.name, substitutions, bins);
        const std::string path = fs::absolute(fs::path(options.build) / "netlist" / (cell.name + ".spice")).string();
        netlist::write_prepared(prepared, path);
        setup.netlists[cell.name] = path;
        setup.ports[cell.name] = prepared.ports;
        setup.nodes[cell.name] = netlist::internal_nodes(prepared.text, cell.name);
        for (const auto& line : prepared.applied)
            setup.substitutions_applied.push_back(cell.name + ": " + line);
        out << "netlist " << path << " (" << prepared.subckts.size() << " subcircuits, " << prepared.applied.size()
            << " substitutions, " << prepared.transistors_before << " transistors merged into "
            << prepared.transistors_after << ")\n";

        const std::string kit_path = setup.cells.kit_liberty(cell.name, twin);
        const liberty::Group library = liberty::parse_file(kit_path);
        setup.kit_paths[cell.name] = kit_path;
        setup.conventions[cell.name] = liberty::read_conventions(library);
        setup.kit_pins[cell.name] = pins_of(library, cell.name, kit_path);
    }

    // STATES
    for (const auto& entry : setup.sample.arcs)
        liberty::check_arc_state(setup.cells.cell(entry.arc.cell), entry, setup.kit_pins.at(entry.arc.cell),
                                 options.sample);

    setup.arc_template = deck::read_template((fs::path(options.decks) / "arc.sp").string());
    setup.enable_template = deck::read_template((fs::path(options.decks) / "enable.sp").string());
    setup.disable_template = deck::read_template((fs::path(options.decks) / "disable.sp").string());
    setup.pin_charge_template = deck::read_template((fs::path(options.decks) / "pin_charge.sp").string());
    return setup;
}

Setup prepare_ibis(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    if (setup.sample.ibis.empty())
        throw InputError(options.sample + ": no [[ibis]] entry");
    out << "cache " << engine::default_cache_path() << "\n";
    return setup;
}

std::map<std::string, liberty::PinInfo> kit_pins_at(const Setup& setup, const std::string& cell, const std::string& twin)
{
    if (twin == setup.kit_twin)
        return setup.kit_pins.at(cell);
    const std::string kit_path = setup.cells.kit_liberty(cell, twin);
    return pins_of(liberty::parse_file(kit_path), cell, kit_path);
}

deck::CellContext context_for(const Setup& setup, const Options&, const std::string& cell_name,
                              const std::string& corner_name)
{
    deck::CellContext context;
    context.cell = &setup.cells.cell(cell_name);
    context.corners = &setup.corners;
    context.corner = &setup.corners.corner(corner_name);
    context.netlist_path = setup.netlists.at(cell_name);
    context.ports = setup.ports.at(cell_name);
    context.nodes = setup.nodes.at(cell_name);
    context.cells_path = setup.cells.path;
    context.kit_liberty_path = setup.kit_paths.at(cell_name);
    context.conventions = setup.conventions.at(cell_name);
    context.pins = setup.kit_pins.at(cell_name);
    context.arc_template = setup.arc_template;
    context.enable_template = setup.enable_template;
    context.disable_template = setup.disable_template;
    return context;
}

ibis::IbisJob ibis_job(const Setup& setup, const Options& options, const config::SampleIbis& entry)
{
    std::array<deck::CellContext, 3> contexts;
    const std::array<std::string, 3> corners{entry.typ, entry.min, entry.max};
    for (int c = 0; c < 3; ++c)
        contexts[c] = context_for(setup, options, entry.cell, corners[c]);
    return ibis::make_job(entry, contexts);
}

// RUNS

std::vector<engine::Outcome> run_longest_first(const std::vector<deck::Deck>& decks, const Options& options,
                                               engine::Cache& cache, const std::string& heading, std::ostream& out)
{
    std::vector<std::size_t> order(decks.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_sort(order.begin(), order.end(),
                     [&](std::size_t a, std::size_t b) { return decks[a].cost_ns > decks[b].cost_ns; });
    deck::Plan plan;
    for (std::size_t k : order)
        plan.decks.push_back(decks[k]);
    deck::check_bound(plan, options.bound_ns);
    out << heading << ": " << plan.decks.size() << " decks, " << plan.total_ns() << " simulated ns\n";
    engine::journal().stage(heading);
    const auto ran = engine::run(plan.decks, cache, options.pool, out);
    std::vector<engine::Outcome> outcomes(decks.size());
    for (std::size_t k = 0; k < order.size(); ++k)
        outcomes[order[k]] = ran[k];
    return outcomes;
}

}  // namespace ixems::flow
