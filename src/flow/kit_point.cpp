#include "flow/kit_point.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "check/figure.hpp"
#include "check/kit_median.hpp"
#include "check/liberty.hpp"
#include "config/error.hpp"
#include "engine/cache.hpp"
#include "flow/setup.hpp"
#include "liberty/kit.hpp"
#include "liberty/library.hpp"
#include "liberty/parser.hpp"
#include "liberty/points.hpp"

namespace fs = std::filesystem;

namespace ixems::flow {

using namespace ixems::liberty;

namespace {

constexpr double kKitPointLimitPct = 10.0;   // the specification's kit limit for extracted netlists

const SampleArc& arc_of(const Setup& setup, const config::SampleKitPoint& point)
{
    for (const auto& entry : setup.sample.arcs)
        if (entry.arc.cell == point.cell && entry.arc.name == point.arc &&
            std::find(entry.corners.begin(), entry.corners.end(), point.corner) != entry.corners.end())
            return entry;
    throw InputError("no [[arc]] " + point.arc + " of " + point.cell + " at " + point.corner);
}

// Builds and runs the decks of a set of points in one pool run
PointReading run_points(const CellContext& context, const ArcSpec& arc, const std::vector<Point>& points,
                        const std::string& tag, double bound_ns, const ArcDeckInput& input, engine::Cache& cache,
                        const engine::PoolOptions& pool, std::ostream& out, Tally& tally)
{
    const auto decks = point_decks(context, arc, points, tag, bound_ns, input, kPackNs);
    deck::Plan plan;
    std::vector<deck::Deck> list;
    for (const auto& d : decks) {
        plan.decks.push_back(d.deck);
        list.push_back(d.deck);
    }
    deck::check_bound(plan, bound_ns);
    const auto outcomes = engine::run(list, cache, pool, out);
    for (const auto& outcome : outcomes)
        (outcome.cached ? tally.cached : tally.simulated) += 1;
    return read_points(context, arc, decks, outcomes, input);
}

}  // namespace

int run_kit_points(const Options& options, std::ostream& out)
{
    Setup setup = prepare(options, out);
    if (setup.sample.kit_points.empty())
        throw InputError(options.sample + ": no [[kit_point]] entry");
    engine::Cache cache(engine::default_cache_path());

    std::vector<check::Figure> figures;
    std::size_t run = 0;
    for (const auto& point : setup.sample.kit_points) {
        if (!options.only_corner.empty() && point.corner != options.only_corner)
            continue;
        ++run;
        const SampleArc& entry = arc_of(setup, point);
        const config::Corner& corner = setup.corners.corner(point.corner);
        const std::string label = point.cell + "/" + point.corner + "/" + point.arc + "/" + point.table;
        std::ostringstream where;
        where << point.slew << " ns and the kit's " << point.kit_load << " pF";
        if (std::find(kTableClasses.begin(), kTableClasses.end(), point.table) == kTableClasses.end())
            throw InputError("[[kit_point]] at line " + std::to_string(point.line) + ": no table class " + point.table);
        if (corner.twin.empty())
            throw InputError("[[kit_point]] at line " + std::to_string(point.line) + ": the kit ships no Liberty at " +
                             point.corner);

        // THE KIT'S ENTRY
        const std::string kit_path = setup.cells.kit_liberty(point.cell, corner.twin);
        const liberty::Group kit_library = liberty::parse_file(kit_path);
        const auto kit = liberty::find_arc(kit_library, entry.arc.cell, entry.arc.output_pin, entry.arc.input_pin,
                                           entry.arc.timing_type, entry.arc.when);
        if (!kit || !kit->tables.count(point.table))
            throw InputError(kit_path + ": no " + point.table + " table of the arc from " + entry.arc.input_pin +
                             " to " + entry.arc.output_pin + " when " + entry.arc.when);
        const double kit_value = kit->tables.at(point.table).lookup(point.slew, point.kit_load);
        const double kit_pin = check::pin_capacitance(kit_library, entry.arc.cell, entry.arc.output_pin, kit_path);
        const double external = point.kit_load - kit_pin;
        if (!(external > 0))
            throw InputError("[[kit_point]] at line " + std::to_string(point.line) + ": the kit's " +
                             std::to_string(point.kit_load) + " pF is not above its pin capacitance");

        // ONE DIRECT RUN
        const CellContext context = context_for(setup, options, point.cell, point.corner);
        const ArcDeckInput input = recorded_input(record_path(options.build, point.corner), entry, point.corner);
        engine::PoolOptions pool = options.pool;
        Tally tally;
        const PointReading reading = run_points(context, entry.arc, {{point.slew, external}}, "kit", options.bound_ns,
                                                input, cache, pool, out, tally);
        double ours = NAN;
        auto found = reading.values.find({point.slew, external});
        if (found != reading.values.end() && found->second.count(point.table))
            ours = found->second.at(point.table);
        check::Figure figure = check::kit_point(ours, kit_value, kKitPointLimitPct, label, where.str());
        figure.detail += "; run at " + std::to_string(external) + " pF outside the pin (the kit's pin holds " +
                         std::to_string(kit_pin) + " pF)";
        for (const auto& failure : reading.failures)
            figure.detail += "; " + failure;
        figures.push_back(figure);
    }
    if (run == 0)
        throw InputError("no [[kit_point]] of " + options.sample + " at corner " + options.only_corner);
    const auto failures =
        check::report_figures(figures, (fs::path(options.build) / "check" / "kit_point.json").string(), "kit points", out);
    return failures == 0 ? 0 : 1;
}

}  // namespace ixems::flow
