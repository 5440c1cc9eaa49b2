#include "deck/latches.hpp"

#include <sstream>

#include "deck/template.hpp"

namespace ixems::deck {

std::string latch_node(const std::string& node) { return "v(xdut." + node + ")"; }

// Only what the measures read is kept: a meas over a plot of every node of the extraction took
// minutes each, so 400 of them held one sweep for over 25 minutes
std::string saved_latches(const std::vector<std::string>& nodes)
{
    std::string text;
    for (const auto& node : nodes)
        text += " " + latch_node(node);
    return text;
}

std::string saved_latches(const LatchLevels& latches)
{
    std::vector<std::string> nodes;
    for (const auto& [node, level] : latches)
        nodes.push_back(node);
    return saved_latches(nodes);
}

std::string nodeset_text(const LatchLevels& latches)
{
    if (latches.empty())
        return "";
    std::ostringstream text;
    text << ".nodeset";
    for (const auto& [node, level] : latches)
        text << " " << latch_node(node) << "=" << spice_number(level);
    return text.str() + "\n";
}

std::string latch_op_measures(const LatchLevels& latches, std::vector<std::string>& expects)
{
    std::ostringstream op;
    std::size_t k = 0;
    for (const auto& [node, level] : latches) {
        const std::string measure = "latch_" + std::to_string(k++) + "_op";
        op << "let " << measure << " = " << latch_node(node) << "\nprint " << measure << "\n";
        expects.push_back(measure);
    }
    return op.str();
}

}  // namespace ixems::deck
