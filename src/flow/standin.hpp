#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "check/figure.hpp"
#include "flow/characterise.hpp"

namespace ixems::flow {

// A node that must sit within limit_pct of the swing from its rail
check::Figure level_figure(const std::string& name, double volts, double swing, bool high, double limit_pct = 10.0);

deck::Deck standin_deck(const CellContext& context, const SampleLogic& logic, const std::string& template_text,
                        const std::string& deck_name);

std::vector<check::Figure> standin_checks(const Setup& setup, const Options& options, engine::Cache& cache,
                                          std::ostream& out);

}  // namespace ixems::flow
