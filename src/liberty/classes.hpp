#pragma once

#include <array>
#include <string>
#include <string_view>

namespace ixems::liberty {

// What a table holds or an index runs over. Internally ns, pF, mA and pJ (pF times V squared);
// a library may state other units in its header.
enum class Quantity { time, capacitance, current, energy };

struct Named {
    std::string_view name;   // the Liberty name
    Quantity quantity;
};

// The table classes of a timing arc, in the order a library lists them
inline constexpr std::array<Named, 4> kTimingClasses = {{
    {"cell_rise", Quantity::time},
    {"cell_fall", Quantity::time},
    {"rise_transition", Quantity::time},
    {"fall_transition", Quantity::time},
}};

// Axis variables of a table template
inline constexpr Named kInputNetTransition = {"input_net_transition", Quantity::time};
inline constexpr Named kTotalOutputNetCapacitance = {"total_output_net_capacitance", Quantity::capacitance};

// The timing class of that name, or nullptr
inline const Named* timing_class(std::string_view name)
{
    for (const Named& each : kTimingClasses)
        if (each.name == name)
            return &each;
    return nullptr;
}

}  // namespace ixems::liberty
