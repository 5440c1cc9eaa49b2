#include <gtest/gtest.h>

#include "support.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

#include <nlohmann/json.hpp>

#include "config/config.hpp"
#include "liberty/library.hpp"
#include "liberty/parser.hpp"
#include "netlist/netlist.hpp"

using namespace ixems;

using namespace ixems::test;

namespace {

const std::string kGolden = kSource + "/tests/cases/golden/";


}  // namespace

// A written library from fixed table values, byte for byte. The expected file was written by this
// test with IXEMS_WRITE_GOLDEN=1 before the writer and the flow were refactored.
TEST(FlowGolden, WrittenLibraryIsUnchanged)
{
    if (!std::getenv("PDK_ROOT"))
        GTEST_SKIP() << "PDK_ROOT is not set";
    const auto cells = config::read_cells(kSource + "/cells/pads.toml");
    const auto corners = config::read_corners(kSource + "/corners/sky130.toml");
    const nlohmann::json fixed = nlohmann::json::parse(read_text(kGolden + "tables.json"));
    const std::string cell_name = fixed.at("cell");
    const config::Cell& cell = cells.cell(cell_name);
    const config::Corner& corner = corners.corner(fixed.at("corner"));

    liberty::CellContext context;
    context.cell = &cell;
    context.corners = &corners;
    context.corner = &corner;
    context.cells_path = cells.path;
    context.kit_liberty_path = cells.kit_liberty(cell_name, corner.twin);
    const liberty::Group kit = liberty::parse_file(context.kit_liberty_path);
    context.conventions = liberty::read_conventions(kit);
    for (const liberty::Group* group : kit.children("cell"))
        if (group->names.front() == cell_name)
            for (const auto& pin : liberty::read_pins(*group))
                context.pins[pin.name] = pin;
    const auto bins = netlist::read_model_bins(corners.model_file, corner.section);
    const auto substitutions = netlist::read_substitutions(kSource + "/netlist/substitutions.toml");
    context.ports = netlist::prepare(cells.kit_spice, cell_name, substitutions, bins).ports;

    liberty::ArcSpec spec;
    spec.cell = cell_name;
    spec.input_pin = fixed.at("related_pin");
    spec.output_pin = fixed.at("pin");
    spec.timing_type = fixed.at("timing_type");
    spec.timing_sense = fixed.at("timing_sense");
    spec.when = fixed.at("when");
    liberty::ArcResult result;
    result.built = true;
    for (const auto& [table_class, data] : fixed.at("tables").items()) {
        liberty::Table table;
        table.index_1 = data.at("index_1").get<std::vector<double>>();
        table.index_2 = data.at("index_2").get<std::vector<double>>();
        table.values = data.at("values").get<std::vector<std::vector<double>>>();
        result.tables[table_class] = table;
        result.slews = table.index_1;
        result.loads = table.index_2;
    }

    liberty::CellModel model = liberty::cell_model(context, {{&spec, &result}});
    model.comments.push_back("netlist substitution: golden");
    const std::string written = liberty::write_library(cell_name + "_ixems_" + corner.name, context.conventions,
                                                       liberty::corner_info(corner, corners, cell), {model});
    if (std::getenv("IXEMS_WRITE_GOLDEN")) {
        std::ofstream(kGolden + "expected.lib", std::ios::binary) << written;
        GTEST_SKIP() << "wrote " << kGolden << "expected.lib";
    }
    const std::string expected = read_text(kGolden + "expected.lib");
    ASSERT_FALSE(expected.empty()) << kGolden << "expected.lib is missing";
    EXPECT_EQ(written, expected);
}
