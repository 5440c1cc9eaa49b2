#pragma once

#include <string>
#include <vector>

#include "check/figure.hpp"
#include "icem/rlc_fit.hpp"

namespace ixems::check {

constexpr double kNetworkLimitPct = 5.0;   // R, L and C of a generated network
constexpr double kSupplyLimitPct = 10.0;   // the written model's Z against the transistor sweep, at every point
constexpr double kDeembedLimitPct = 5.0;   // the de-embedded Iint against the probe, of the probe's peak

// A figure that could not be measured, which fails with its reason
Figure unmeasured(const std::string& name, double limit, const std::string& reason, const Subject& subject = {});

// R, L and C of a generated network against its known values, in % of each (an L or C given as 0 is
// absent and has no figure); a fit that failed is one failing figure with its reason
std::vector<Figure> network_figures(const std::string& label, double r, double l, double c, const icem::RlcFit& fit);

// The worst complex and magnitude errors of a model's sweep against the reference, in %, each with its
// frequency; the phase difference there goes in the detail. Every swept point goes with them, of the
// table class given.
std::vector<Figure> model_figures(const std::string& label, const icem::Comparison& comparison,
                                  const std::string& table_class = "");

// The de-embedded current's worst error, given as a share of the probe's peak, in %; NaN fails. With the
// currents at each sample and their times in ns, every sample's error goes with it where all are finite.
Figure deembedding_figure(const std::string& label, double worst_share, const std::string& detail);
Figure deembedding_figure(const std::string& label, double worst_share, const std::string& detail,
                          const std::vector<double>& deembedded, const std::vector<double>& probe, double probe_peak,
                          const std::vector<double>& times_ns);

// The row of the pending list that names a left-out model: a row whose key starts with key_prefix and
// whose text holds the model's name; empty when there is none. A pending file that cannot be read throws.
std::string pending_row_naming(const std::string& pending_path, const std::string& key_prefix,
                               const std::string& model);

}  // namespace ixems::check
