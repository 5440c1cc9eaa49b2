#pragma once

#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "check/figure.hpp"
#include "config/sample.hpp"
#include "deck/cell.hpp"
#include "icem/bank.hpp"
#include "icem/network.hpp"
#include "icem/rlc_fit.hpp"

namespace ixems::icem {

// SUPPLY PAIRS
// One supply pair of a cell at one corner and driver state
struct PairJob {
    const config::SampleIcem* entry = nullptr;
    std::string corner, supply, ground;
    const config::IcemState* state = nullptr;
    deck::CellContext context;
    std::map<std::string, int> levels;
    SweepSpan span;
    std::string model, label;
    // Results
    std::string problem;
    ZSweep sweep, fitted;
    RlcFit fit;
    Comparison comparison;
    std::vector<check::Figure> figures;
    bool written = false;
    std::string listed;          // the pending row that names a model left out
};

// The report's table class of a pair, such as "VDDIO/VSSIO, off", and the subject of its figures
std::string pair_class(const PairJob& job);
check::Subject pair_subject(const PairJob& job);
// The figure that requires a model that missed to stand on the pending list, with every swept point
check::Figure listed_figure(const PairJob& job, const std::string& pending_path);

// The pair's entry of build/icem/CELL.json, whose written models are in model_file
nlohmann::json job_json(const PairJob& job, const std::string& model_file);
std::string plot_of(const PairJob& job);   // Z(f) of the transistor sweep and of the written model, as SVG
// build/icem/STEM.md up to the de-embedding: the method, the generated networks' figures and each pair's model
std::string report_text(const std::vector<PairJob>& jobs, const std::vector<check::Figure>& network_figures,
                        const std::string& sample);

// DE-EMBEDDING
nlohmann::json fit_json(const RlcFit& fit);
// The figure of a de-embedded bank against its probe, its values added to the entry's document, its part
// of the report, and its plot, which is empty where the de-embedded current is not finite
struct DeembeddingReport {
    check::Figure figure;
    std::string report, plot;
};
DeembeddingReport deembedding_report(const std::string& label, const config::SampleDeembedding& entry,
                                     const RlcFit& z1_fit, const RlcFit& z2_fit, double rm, const nlohmann::json& runs,
                                     const BankDeembedding& result, nlohmann::json& document);

}  // namespace ixems::icem
